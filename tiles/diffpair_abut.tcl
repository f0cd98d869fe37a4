tile abut -name diffpair_abut -cell diffpair -columns 2 -rows 2
