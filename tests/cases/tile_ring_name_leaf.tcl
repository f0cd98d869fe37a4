tile ring -name ptap_strip -type p -cell nfet_unit_w2_l05
