# the test writes the cell fixture into the output folder first
tile abut -name abut_fixture -cell fixture -columns 2 -rows 1
