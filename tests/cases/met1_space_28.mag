magic
tech sky130A
magscale 1 2
timestamp 1766534400
<< metal1 >>
rect 0 0 52 200
rect 80 0 132 200
<< end >>
