* as band_101.sp with the shelf 2.97 mV (0.99% of the change) short of 1.5 V, inside the band: the ramp to the
* shelf enters the band for good at 1 us * 297 / 297.03 = 0.9999 us after the edge
* edge_at is set in front from benches.SETTINGS
.param shelf=0.99e-2
vwave vout 0 pwl(0 1.2 {edge_at} 1.2 {edge_at + 1u} {1.5 - 0.3 * shelf} {edge_at + 3u} {1.5 - 0.3 * shelf}
+ {edge_at + 3.01u} 1.5)
