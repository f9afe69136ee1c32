* stand-in for sib_ldo_trim: as ldo_rc.spice, and CODE0 switches a further 2 kOhm to ground on
.subckt sib_ldo_trim VDD_1V8 VDD_1V2 SENSE CODE3 CODE2 CODE1 CODE0 VSS
rsupply VDD_1V8 VDD_1V2 1k
rground VDD_1V2 VSS 2k
cout VDD_1V2 VSS 100p
rsense SENSE VSS 1meg
sbit VDD_1V2 bit CODE0 VSS switch
rbit bit VSS 2k
rcode3 CODE3 VSS 1meg
rcode2 CODE2 VSS 1meg
rcode1 CODE1 VSS 1meg
.model switch sw vt=0.9 vh=0 ron=1e-3 roff=1e12
.ends sib_ldo_trim
