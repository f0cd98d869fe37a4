tile abut -name abut_again -cell diffpair -columns 2 -rows 2 -columns 3
