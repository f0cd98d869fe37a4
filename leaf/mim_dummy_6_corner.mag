magic
tech sky130A
magscale 1 2
timestamp 1766534400
<< metal2 >>
rect 222 25 278 99
<< metal3 >>
rect 22 82 478 538
rect 217 24 370 82
<< via2 >>
rect 222 34 278 90
<< via3 >>
rect 300 30 364 94
<< mimcap >>
rect 50 110 450 510
<< mimcapcontact >>
rect 90 150 410 470
<< metal4 >>
rect 50 110 450 510
rect 295 25 369 110
<< properties >>
string FIXED_BBOX 0 0 600 690
<< end >>
