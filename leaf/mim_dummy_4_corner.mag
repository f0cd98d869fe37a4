magic
tech sky130A
magscale 1 2
timestamp 1766534400
<< metal2 >>
rect 217 20 273 94
<< metal3 >>
rect 17 77 473 533
rect 212 19 365 77
<< via2 >>
rect 217 29 273 85
<< via3 >>
rect 295 25 359 89
<< mimcap >>
rect 45 105 445 505
<< mimcapcontact >>
rect 85 145 405 465
<< metal4 >>
rect 45 105 445 505
rect 290 20 364 105
<< properties >>
string FIXED_BBOX 0 0 600 690
<< end >>
