tile pair -name pair8 -leaf nfet_unit_w2_l05 -units 8 -pattern {ABBAABBA BAABBAAB}
