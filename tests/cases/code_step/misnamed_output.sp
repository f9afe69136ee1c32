* the step of exponential.sp on a node named out, so the bench finds no v(vout)
* edge_at is set in front from benches.SETTINGS
.param tau=0.5e-6
vmark mark 0 pwl(0 0 {edge_at} 0 {edge_at + 1n} 1)
bwave out 0 v = time < edge_at ? 1.2 : 1.5 - 0.3 * exp(-(time - edge_at) / tau)
