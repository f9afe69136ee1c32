* output still rising by 18 mV/us at the end of the run, so it never settles
vwave vout 0 pwl(0 0 100u 1.8)
