* stand-in for sib_ldo_trim: an RC fed from 1.2 V through SENSE, whose feed doubles when CODE3 is high
.param rfeed=1e3 cload=2e-8
.subckt sib_ldo_trim vdd_1v8 vdd_1v2 sense code3 code2 code1 code0 vss
vtop top vss dc 1.2
rfeed top middle {rfeed}
rmore middle sense {rfeed}
sshort middle sense vss code3 open
cload vdd_1v2 vss {cload}
.model open sw vt=-0.9 vh=0.01 ron=1e-3 roff=1e12
.ends sib_ldo_trim
