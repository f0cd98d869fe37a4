magic
tech sky130A
magscale 1 2
timestamp 1766534400
<< metal1 >>
rect 0 0 52 200
rect 79 0 131 200
<< end >>
