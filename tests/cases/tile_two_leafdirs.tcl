# the test copies the leaves to a scratch folder and names it in TILE_LEAFDIR
tile pair -name pair_default -leaf nfet_unit_w2_l05 -units 4 -pattern {ABBA BAAB}
tile pair -name pair_copied -leaf nfet_unit_w2_l05 -units 4 -pattern {ABBA BAAB} -leafdir $env(TILE_LEAFDIR)
