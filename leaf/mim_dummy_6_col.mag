magic
tech sky130A
magscale 1 2
timestamp 1766534400
<< metal2 >>
rect 222 95 278 169
<< metal3 >>
rect 22 152 478 1408
rect 217 94 370 152
<< via2 >>
rect 222 104 278 160
<< via3 >>
rect 300 100 364 164
<< mimcap >>
rect 50 180 450 1380
<< mimcapcontact >>
rect 90 220 410 1340
<< metal4 >>
rect 50 180 450 1380
rect 295 95 369 180
<< properties >>
string FIXED_BBOX 0 0 600 1560
<< end >>
