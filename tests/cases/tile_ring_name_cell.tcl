tile ring -name ring_self -type p -cell ring_self
