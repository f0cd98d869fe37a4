magic
tech sky130A
magscale 1 2
timestamp 1766534400
<< metal1 >>
rect 0 0 52
<< end >>
