magic
tech sky130A
magscale 1 2
timestamp 0
<< mimcap >>
rect 100 100 900 900
<< labels >>
rlabel poly 400 400 460 460 0 gate
flabel metal1 s 200 200 300 300 0 FreeSans 80 0 0 0 net
<< end >>
