tile abut -name abut_built -cell diffpair -columns 2 -rows 1
