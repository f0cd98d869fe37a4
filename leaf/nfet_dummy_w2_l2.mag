magic
tech sky130A
magscale 1 2
timestamp 1766534400
<< nmos >>
rect 40 0 440 400
<< ndiff >>
rect -25 0 40 13
rect -25 387 40 400
rect -25 13 -17 387
rect 17 13 40 387
rect 440 0 505 13
rect 440 387 505 400
rect 440 13 463 387
rect 497 13 505 387
<< ndiffc >>
rect -17 13 17 387
rect 463 13 497 387
<< poly >>
rect 40 -26 440 0
rect 40 400 440 438
rect 40 438 223 472
rect 257 438 440 472
rect 40 472 440 490
<< polycont >>
rect 223 438 257 472
<< locali >>
rect -17 -5 17 13
rect 463 -5 497 13
rect 463 387 497 405
rect -17 387 17 433
rect -17 433 273 438
rect -17 472 273 477
rect -17 438 223 472
rect 257 438 273 472
<< viali >>
rect -17 13 17 387
rect 463 13 497 387
<< metal1 >>
rect -26 1 26 399
rect 454 1 506 399
<< properties >>
string FIXED_BBOX 0 -60 480 600
<< end >>
