magic
tech sky130A
magscale 1 2
timestamp 0
<< metal1 >>
rect 0 0 8 8
<< labels >>
rlabel comment 3 3 5 5 0 lmt:class:pair
<< end >>
