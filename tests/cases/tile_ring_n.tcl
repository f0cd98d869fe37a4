tile ring -name ring_n -type n -cell nfet_unit_w2_l05
