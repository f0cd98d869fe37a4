# the test writes the cell narrow into the output folder first
tile abut -name abut_cells -cell {narrow absent_pair} -columns 2 -rows 1
