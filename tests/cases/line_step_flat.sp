* output that never moves, so it never leaves the band
vwave vout 0 dc 1.2
