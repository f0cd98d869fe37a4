tile ring -name ring_unit -type p -cell nfet_unit_w2_l05
