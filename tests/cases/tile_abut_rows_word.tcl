tile abut -name abut_word -cell diffpair -columns 2 -rows two
