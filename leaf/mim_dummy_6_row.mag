magic
tech sky130A
magscale 1 2
timestamp 1766534400
<< metal2 >>
rect 722 25 778 99
<< metal3 >>
rect 122 82 1378 538
rect 717 24 870 82
<< via2 >>
rect 722 34 778 90
<< via3 >>
rect 800 30 864 94
<< mimcap >>
rect 150 110 1350 510
<< mimcapcontact >>
rect 190 150 1310 470
<< metal4 >>
rect 150 110 1350 510
rect 795 25 869 110
<< properties >>
string FIXED_BBOX 0 0 1500 690
<< end >>
