* stand-in for sib_ldo as ldo_rc.spice with 2 nF, a 1.33 us time constant that has not settled 10 us after an edge
.subckt sib_ldo VDD_1V8 VDD_1V2 LPI VSS
rsupply VDD_1V8 VDD_1V2 1k
rground VDD_1V2 VSS 2k
cout VDD_1V2 VSS 2n
rlpi LPI VSS 1meg
.ends sib_ldo
