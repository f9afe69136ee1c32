* load step into a capacitor fed from the supply through a resistor, 20 us time constant
* rise_at, edge, load and fall_at are set in front from benches.SETTINGS
.param rfeed=1e3 cload=2e-8
vsupply vdd 0 dc 1.2
rfeed vdd vout {rfeed}
cload vout 0 {cload}
iload vout 0 pwl(0 0 {rise_at} 0 {rise_at + edge} {load} {fall_at} {load} {fall_at + edge} 0)
