tile abut -name abut_nn -cell pdiffpair -columns 2 -rows 1
