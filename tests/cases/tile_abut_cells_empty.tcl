tile abut -name abut_empty -cell {} -columns 2 -rows 1
