tile abut -name abut_three -cell {diffpair diffpair diffpair} -columns 2 -rows 2
