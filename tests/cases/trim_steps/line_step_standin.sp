* stand-in for sib_ldo_trim: the output is (1.2 V + 20 mV per code) / 1.8 V of the supply behind a 1 us RC,
* with the code read from the code inputs as fractions of the supply
.param rfeed=1e3 cload=1e-9
.subckt sib_ldo_trim vdd_1v8 vdd_1v2 sense code3 code2 code1 code0 vss
btarget target vss v = v(vdd_1v8) * (1.2 + 0.02 * (8 * v(code3) + 4 * v(code2) + 2 * v(code1) + v(code0)) / v(vdd_1v8)) / 1.8
rfeed target vdd_1v2 {rfeed}
cload vdd_1v2 vss {cload}
rsense sense vss 1e9
.ends sib_ldo_trim
