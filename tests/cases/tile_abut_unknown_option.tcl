tile abut -name abut_odd -cell diffpair -columns 2 -rows 2 -pattern {ABBA BAAB}
