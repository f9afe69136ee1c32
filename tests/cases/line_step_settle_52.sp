* output falls by 100 mV and leaves the 1 mV band for the last time 5.2 us after the edge
* edge_at is set in front from benches.SETTINGS
vwave vout 0 pwl(0 1.2 {edge_at} 1.2 {edge_at + 0.1u} 1.08 {edge_at + 5u} 1.098 {edge_at + 5.4u} 1.1)
