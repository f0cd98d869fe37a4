magic
tech sky130A
magscale 1 2
timestamp 1766534400
<< metal2 >>
rect 527 100 583 174
<< metal3 >>
rect 127 157 983 1013
rect 522 99 675 157
<< via2 >>
rect 527 109 583 165
<< via3 >>
rect 605 105 669 169
<< mimcap >>
rect 155 185 955 985
<< mimcapcontact >>
rect 195 225 915 945
<< metal4 >>
rect 155 185 955 985
rect 600 100 674 185
<< properties >>
string FIXED_BBOX 0 0 1110 1170
<< end >>
