magic
tech sky130A
magscale 1 2
timestamp 1798096841
<< checkpaint >>
rect -8 -8 108 68
<< metal2 >>
rect 0 0 60 20
rect 40 0 100 20
rect 80 20 100 60
<< via2 >>
rect 80 30 90 60
rect 90 30 100 60
<< labels >>
rlabel metal2 0 0 60 20 0 na
port 1 nsew signal bidirectional
<< end >>
