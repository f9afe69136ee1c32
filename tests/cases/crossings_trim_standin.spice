* stand-in for sib_ldo_trim whose output is 1.2 V plus 20 mV for each code step set on CODE3 to CODE0
.subckt sib_ldo_trim VDD_1V8 VDD_1V2 SENSE CODE3 CODE2 CODE1 CODE0 VSS
bout VDD_1V2 VSS v = 1.2 + 0.02 * (8 * v(CODE3, VSS) + 4 * v(CODE2, VSS) + 2 * v(CODE1, VSS) + v(CODE0, VSS)) / v(VDD_1V8, VSS)
rsense SENSE VSS 1meg
rsupply VDD_1V8 VSS 60k
rcode3 CODE3 VSS 1meg
rcode2 CODE2 VSS 1meg
rcode1 CODE1 VSS 1meg
rcode0 CODE0 VSS 1meg
.ends sib_ldo_trim
