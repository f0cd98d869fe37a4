tile pair -name centroid_off -leaf nfet_unit_w2_l05 -units 8 -pattern {AABBAABB AABBAABB}
