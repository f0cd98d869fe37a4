magic
tech sky130A
magscale 1 2
timestamp 1798096841
<< metal2 >>
rect 300 180 400 200
