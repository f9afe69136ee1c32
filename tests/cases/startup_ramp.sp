* output ramps from 0 V at 2 us to 1.2 V at 12 us, so it comes within 30 mV of 1.2 V at 11.75 us
.param begin=2e-6 end=12e-6 top=1.2
vwave vout 0 pwl(0 0 {begin} 0 {end} {top})
