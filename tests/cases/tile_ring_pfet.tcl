tile ring -name ring_pfet -type n -cell pfet_unit_w2_l05
