magic
tech sky130A
magscale 1 2
timestamp 1766534400
<< metal2 >>
rect 217 100 273 174
<< metal3 >>
rect 17 157 473 1013
rect 212 99 365 157
<< via2 >>
rect 217 109 273 165
<< via3 >>
rect 295 105 359 169
<< mimcap >>
rect 45 185 445 985
<< mimcapcontact >>
rect 85 225 405 945
<< metal4 >>
rect 45 185 445 985
rect 290 100 364 185
<< properties >>
string FIXED_BBOX 0 0 600 1170
<< end >>
