tile abut -name abut_short -cell diffpair -columns 2 -rows
