magic
tech sky130A
magscale 1 2
timestamp 0
<< poly >>
rect 1400 -100 1460 1100
use mim_unit mim_unit_0
timestamp 0
transform 1 0 1000 0 1 0
box 72 72 928 928
<< end >>
