magic
tech sky130A
timestamp 0
<< metal1 >>
rect 0 0 90 10
<< labels >>
rlabel comment 4 4 6 6 0 lmt:class:pair
rlabel comment 9 4 11 6 0 lmt:dummy
<< end >>
