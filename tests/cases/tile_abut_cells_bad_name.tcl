tile abut -name abut_bad -cell {diffpair 2pair} -columns 2 -rows 1
