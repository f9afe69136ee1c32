* rises from 1.2 V to 1.5 V as a first-order step with tau = 0.5 us from the code edge, so it stays within 1% of
* its change from tau ln(100) = 2.303 us after the edge, with no dip and no excursion past 1.5 V
* edge_at is set in front from benches.SETTINGS
.param tau=0.5e-6 start=1.2 end=1.5
* vmark puts a time point on the edge, which the behavioural source alone would not
vmark mark 0 pwl(0 0 {edge_at} 0 {edge_at + 1n} 1)
bwave vout 0 v = time < edge_at ? start : end - (end - start) * exp(-(time - edge_at) / tau)
