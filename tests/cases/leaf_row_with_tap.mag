magic
tech sky130A
magscale 1 2
timestamp 1766534400
use nfet_dummy_w2_l05 dummy_left leaf
timestamp 1766534400
transform 1 0 0 0 1 0
box -26 -26 206 500
use nfet_unit_w2_l05 unit_a leaf
timestamp 1766534400
transform 1 0 180 0 1 0
box -26 -26 206 500
use nfet_unit_w2_l05 unit_b leaf
timestamp 1766534400
transform 1 0 360 0 1 0
box -26 -26 206 500
use nfet_dummy_w2_l05 dummy_right leaf
timestamp 1766534400
transform 1 0 540 0 1 0
box -26 -26 206 500
use ptap_strip tap leaf
array 0 9 90 0 0 90
timestamp 1766534400
transform 1 0 -90 0 1 -400
box 0 0 90 90
<< end >>
