magic
tech sky130A
magscale 1 2
timestamp 1766534400
<< nmos >>
rect 40 0 140 400
<< ndiff >>
rect -25 0 40 13
rect -25 387 40 400
rect -25 13 -17 387
rect 17 13 40 387
rect 140 0 205 13
rect 140 387 205 400
rect 140 13 163 387
rect 197 13 205 387
<< ndiffc >>
rect -17 13 17 387
rect 163 13 197 387
<< poly >>
rect 40 -26 140 0
rect 40 400 140 438
rect 40 438 73 472
rect 107 438 140 472
rect 40 472 140 490
<< polycont >>
rect 73 438 107 472
<< locali >>
rect -17 -5 17 13
rect -17 387 17 405
rect 163 -5 197 13
rect 163 387 197 405
rect 57 433 123 438
rect 57 472 123 477
rect 57 438 73 472
rect 107 438 123 472
<< viali >>
rect -17 13 17 387
rect 163 13 197 387
rect 73 438 107 472
<< metal1 >>
rect -26 1 26 399
rect 154 1 206 399
rect 64 420 116 568
<< properties >>
string FIXED_BBOX 0 -60 180 600
<< end >>
