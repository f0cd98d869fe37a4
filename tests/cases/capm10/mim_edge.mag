magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect 300 901 500 1000
<< poly >>
rect 40 300 100 500
<< locali >>
rect 300 40 500 100
<< metal1 >>
rect 901 300 960 500
<< metal3 >>
rect 72 72 928 928
<< mimcap >>
rect 100 100 900 900
<< mimcapcontact >>
rect 140 140 860 860
<< metal4 >>
rect 100 100 900 900
<< end >>
