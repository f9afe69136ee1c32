* stand-in for sib_ldo whose output is 2/3 of the supply
.subckt sib_ldo VDD_1V8 VDD_1V2 LPI VSS
eout VDD_1V2 VSS VDD_1V8 VSS 0.6666667
rlpi LPI VSS 1meg
rsupply VDD_1V8 VSS 60k
.ends sib_ldo
