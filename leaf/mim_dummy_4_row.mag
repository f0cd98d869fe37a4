magic
tech sky130A
magscale 1 2
timestamp 1766534400
<< metal2 >>
rect 527 20 583 94
<< metal3 >>
rect 127 77 983 533
rect 522 19 675 77
<< via2 >>
rect 527 29 583 85
<< via3 >>
rect 605 25 669 89
<< mimcap >>
rect 155 105 955 505
<< mimcapcontact >>
rect 195 145 915 465
<< metal4 >>
rect 155 105 955 505
rect 600 20 674 105
<< properties >>
string FIXED_BBOX 0 0 1110 690
<< end >>
