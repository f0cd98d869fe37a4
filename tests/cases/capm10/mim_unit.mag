magic
tech sky130A
magscale 1 2
timestamp 0
<< metal3 >>
rect 72 72 928 928
<< mimcap >>
rect 100 100 900 900
<< mimcapcontact >>
rect 140 140 860 860
<< metal4 >>
rect 100 100 900 900
<< end >>
