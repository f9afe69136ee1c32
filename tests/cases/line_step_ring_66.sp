* settles as in line_step_settle_48.sp, then rings 0.66 mV peak to peak from 15 to 20 us after the edge
* edge_at is set in front from benches.SETTINGS
.param ring=0.66e-3
vwave vout 0 pwl(0 1.2 {edge_at} 1.2 {edge_at + 0.1u} 1.08 {edge_at + 4.6u} 1.098 {edge_at + 5u} 1.1
+ {edge_at + 15u} 1.1
+ {edge_at + 15.25u} {1.1 + ring / 2}
+ {edge_at + 15.75u} {1.1 - ring / 2}
+ {edge_at + 16.25u} {1.1 + ring / 2}
+ {edge_at + 16.75u} {1.1 - ring / 2}
+ {edge_at + 17.25u} {1.1 + ring / 2}
+ {edge_at + 17.75u} {1.1 - ring / 2}
+ {edge_at + 18.25u} {1.1 + ring / 2}
+ {edge_at + 18.75u} {1.1 - ring / 2}
+ {edge_at + 19.25u} {1.1 + ring / 2}
+ {edge_at + 19.75u} {1.1 - ring / 2}
+ {edge_at + 20u} 1.1)
