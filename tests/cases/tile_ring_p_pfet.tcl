tile ring -name ring_wrong -type p -cell pfet_unit_w2_l05
