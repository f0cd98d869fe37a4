magic
tech sky130A
magscale 1 2
timestamp 0
use child  child_0
timestamp 0
box 0 0 40 20
<< end >>
