tile abut -name abut_orphan -cell absent_pair -columns 2 -rows 2
