# the test writes the cells into the output folder first
tile abut -name abut_cells -cell {narrow taller} -columns 2 -rows 2
