source tiles/diffpair.tcl
