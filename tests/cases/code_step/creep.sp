* rises from 1.2 V to 1.5 V in 100 ns and then creeps on by 1 mV per us to the end of the run, so it is outside 1%
* of its change for more than the last 5 us and never settles
* edge_at is set in front from benches.SETTINGS
vwave vout 0 pwl(0 1.2 {edge_at} 1.2 {edge_at + 100n} 1.5 {edge_at + 100u} 1.5999)
