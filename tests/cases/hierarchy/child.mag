magic
tech sky130A
timestamp 0
<< metal1 >>
rect 0 0 20 10
use grandchild  grandchild_0
timestamp 0
transform 1 0 5 0 1 0
box 0 0 4 4
<< labels >>
rlabel comment 9 4 11 6 0 lmt:class:pair
rlabel metal1 0 0 2 2 0 da
<< properties >>
string FIXED_BBOX 0 0 20 10
<< end >>
