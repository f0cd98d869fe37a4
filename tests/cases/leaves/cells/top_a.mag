magic
tech sky130A
use a_leaf  a_leaf_0
transform 1 0 0 0 1 0
box 0 0 90 90
<< end >>
