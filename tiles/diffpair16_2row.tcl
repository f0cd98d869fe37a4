tile pair -name diffpair16_2row -leaf nfet_unit_w2_l05 -units 16 -pattern {ABBAABBAABBAABBA BAABBAABBAABBAAB}
