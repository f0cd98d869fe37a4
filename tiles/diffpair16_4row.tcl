tile pair -name diffpair16_4row -leaf nfet_unit_w2_l05 -units 16 -pattern {ABBAABBA BAABBAAB ABBAABBA BAABBAAB}
