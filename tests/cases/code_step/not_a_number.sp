* a waveform with no number in it after the edge: the square root of a negative voltage
* edge_at is set in front from benches.SETTINGS
vmark mark 0 pwl(0 0 {edge_at} 0 {edge_at + 1n} 1)
bwave vout 0 v = time < edge_at ? 1.2 : sqrt(-1.5 * time / edge_at)
