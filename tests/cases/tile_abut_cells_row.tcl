# the test writes the cells into the output folder first
tile abut -name abut_cells -cell {short tall} -columns 2 -rows 1
tile abut -name abut_cells_back -cell {tall short} -columns 2 -rows 1
