* falls from 1.5 V to 1.2 V: first 5 mV up above the start, then 8 mV below 1.2 V, back at
* the final value 400 ns after the edge; it leaves the 3 mV band for the last time on the way back, at
* 200 ns + 200 ns * (8 - 3) / 8 after the edge
* edge_at is set in front from benches.SETTINGS
.param start=1.5 end=1.2 dip=5e-3 past=8e-3
vwave vout 0 pwl(0 {start} {edge_at} {start} {edge_at + 20n} {start + dip} {edge_at + 200n} {end - past}
+ {edge_at + 400n} {end})
