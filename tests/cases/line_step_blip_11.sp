* settles as in line_step_settle_48.sp, then leaves the 1 mV band by 1.1 mV from 10 to 10.2 us after the edge
* edge_at is set in front from benches.SETTINGS
.param blip=1.1e-3
vwave vout 0 pwl(0 1.2 {edge_at} 1.2 {edge_at + 0.1u} 1.08 {edge_at + 4.6u} 1.098 {edge_at + 5u} 1.1
+ {edge_at + 10u} 1.1 {edge_at + 10.1u} {1.1 - blip} {edge_at + 10.2u} 1.1)
