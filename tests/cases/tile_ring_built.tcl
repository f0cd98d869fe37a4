tile ring -name ring_built -type p -cell diffpair
