tile abut -name abut_self -cell {diffpair abut_self} -columns 2 -rows 1
