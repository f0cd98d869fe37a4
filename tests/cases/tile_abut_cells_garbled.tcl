tile abut -name abut_garbled -cell "{diffpair pdiffpair" -columns 2 -rows 1
