* stand-in for sib_ldo: 1 kOhm from the supply and 2 kOhm to ground with 100 pF, 66.7 ns time constant
.subckt sib_ldo VDD_1V8 VDD_1V2 LPI VSS
rsupply VDD_1V8 VDD_1V2 1k
rground VDD_1V2 VSS 2k
cout VDD_1V2 VSS 100p
rlpi LPI VSS 1meg
.ends sib_ldo
