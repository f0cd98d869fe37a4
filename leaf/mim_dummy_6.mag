magic
tech sky130A
magscale 1 2
timestamp 1766534400
<< metal2 >>
rect 722 95 778 169
<< metal3 >>
rect 122 152 1378 1408
rect 717 94 870 152
<< via2 >>
rect 722 104 778 160
<< via3 >>
rect 800 100 864 164
<< mimcap >>
rect 150 180 1350 1380
<< mimcapcontact >>
rect 190 220 1310 1340
<< metal4 >>
rect 150 180 1350 1380
rect 795 95 869 180
<< properties >>
string FIXED_BBOX 0 0 1500 1560
<< end >>
