magic
tech sky130A
use top_a  top_a_0
transform 1 0 0 0 1 0
box 0 0 90 90
use b_leaf  b_leaf_0
transform 1 0 0 0 1 0
box 0 0 90 90
<< end >>
