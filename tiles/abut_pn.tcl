tile abut -name abut_pn -cell {diffpair pdiffpair} -columns 2 -rows 1
