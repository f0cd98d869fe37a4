# the test writes the cells into the output folder first
tile abut -name abut_cells -cell {narrow narrow wide wide} -columns 2 -rows 2
tile abut -name abut_cells_back -cell {wide wide narrow narrow} -columns 2 -rows 2
tile abut -name abut_cells_rows -cell {narrow wide tall tall} -columns 2 -rows 2
