tile abut -name abut_self -cell abut_self -columns 2 -rows 2
