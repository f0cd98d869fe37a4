tile abut -name abut_five -cell {diffpair diffpair diffpair diffpair diffpair} -columns 2 -rows 2
