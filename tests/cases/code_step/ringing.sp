* rises from 1.2 V to 1.5 V with tau = 50 ns and rings around 1.5 V with 5 mV amplitude at 1 MHz to the end of the
* run, outside the 3 mV band every half period, so it never settles and prints no figure
* edge_at is set in front from benches.SETTINGS
.param ring=5e-3
* vmark puts a time point on the edge, which the behavioural source alone would not
vmark mark 0 pwl(0 0 {edge_at} 0 {edge_at + 1n} 1)
bwave vout 0 v = time < edge_at ? 1.2 : 1.5 - 0.3 * exp(-(time - edge_at) / 50n) + ring * sin(2 * pi * 1e6 * (time - edge_at))
