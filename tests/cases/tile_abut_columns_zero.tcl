tile abut -name abut_zero -cell diffpair -columns 0 -rows 2
