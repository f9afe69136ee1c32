* a 2/3 divider of three equal kit stripes with 10 pF on the tap, 1 pF from the supply to the output,
* the output joined to the tap by a 0 V source, and one small NMOS gate on the tap
.subckt sib_ldo VDD_1V8 VDD_1V2 LPI VSS
XRTOP VDD_1V8 REF_1V2 VSS sky130_fd_pr__res_high_po_0p35 l=20
XRLOW_1 REF_1V2 MID VSS sky130_fd_pr__res_high_po_0p35 l=20
XRLOW_0 MID VSS VSS sky130_fd_pr__res_high_po_0p35 l=20
CREF REF_1V2 VSS 10p
CSUPPLY VDD_1V8 VDD_1V2 1p
VJOIN VDD_1V2 REF_1V2 0
XGATE VSS REF_1V2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends sib_ldo
