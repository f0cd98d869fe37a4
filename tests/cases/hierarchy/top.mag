magic
tech sky130A
magscale 1 2
timestamp 0
<< metal1 >>
rect 0 0 10 10
use child  child_0
timestamp 0
transform 1 0 100 0 1 200
box 0 0 40 20
use child  child_1
timestamp 0
transform 0 -1 500 1 0 0
box 0 0 40 20
<< labels >>
rlabel comment 1 1 3 3 0 lmt:ring:p
<< end >>
