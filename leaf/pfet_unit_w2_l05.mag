magic
tech sky130A
magscale 1 2
timestamp 1766534400
<< pmos >>
rect 40 0 140 400
<< pdiff >>
rect -25 0 40 13
rect -25 387 40 400
rect -25 13 -17 387
rect 17 13 40 387
rect 140 0 205 13
rect 140 387 205 400
rect 140 13 163 387
rect 197 13 205 387
<< pdiffc >>
rect -17 13 17 387
rect 163 13 197 387
<< poly >>
rect 40 -26 140 0
rect 40 400 140 448
rect 40 448 73 482
rect 107 448 140 482
rect 40 482 140 500
<< polycont >>
rect 73 448 107 482
<< locali >>
rect -17 -5 17 13
rect -17 387 17 405
rect 163 -5 197 13
rect 163 387 197 405
rect 57 443 123 448
rect 57 482 123 487
rect 57 448 73 482
rect 107 448 123 482
<< viali >>
rect -17 13 17 387
rect 163 13 197 387
rect 73 448 107 482
<< metal1 >>
rect -26 1 26 399
rect 154 1 206 399
rect 64 420 116 568
<< properties >>
string FIXED_BBOX 0 -60 180 600
<< end >>
