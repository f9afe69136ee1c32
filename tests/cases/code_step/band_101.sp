* rises from 1.2 V to 1.5 V, so the band is 3 mV, and waits on a shelf 3.03 mV (1.01% of the change) short of
* 1.5 V from 1 us to 3 us after the edge: it leaves the band for the last time 3 us after the edge
* edge_at is set in front from benches.SETTINGS
.param shelf=1.01e-2
vwave vout 0 pwl(0 1.2 {edge_at} 1.2 {edge_at + 1u} {1.5 - 0.3 * shelf} {edge_at + 3u} {1.5 - 0.3 * shelf}
+ {edge_at + 3.01u} 1.5)
