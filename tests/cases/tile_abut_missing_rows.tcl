tile abut -name abut_flat -cell diffpair -columns 2
