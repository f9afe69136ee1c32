* falls from 1.5 V to 1.2 V: first 2 mV up above the start, then 30 mV below 1.2 V, then back up to 1.51 V, 10 mV
* above its start, before it settles at 1.2 V; the dip is only the 2 mV before the output crosses the middle of its
* change (1.35 V), and the rebound shows in high_v (1.51 V) and in the settling time (from 1.51 V at 300 ns to
* 1.2 V at 600 ns, outside the 3 mV band until 600 ns - 300 ns * 3 / 310)
* edge_at is set in front from benches.SETTINGS
.param dip=2e-3 past=30e-3 rebound=1.51
vwave vout 0 pwl(0 1.5 {edge_at} 1.5 {edge_at + 20n} {1.5 + dip} {edge_at + 100n} {1.2 - past}
+ {edge_at + 300n} {rebound} {edge_at + 600n} 1.2)
