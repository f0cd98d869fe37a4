tile abut -name abut_one -cell diffpair -columns 1 -rows 1
