* an instance continued on a second line, which the split does not read
.subckt sib_ldo VDD_1V8 VDD_1V2 LPI VSS
XRTOP VDD_1V8 REF_1V2 VSS
+ sky130_fd_pr__res_high_po_0p35 l=20
XRLOW REF_1V2 VSS VSS sky130_fd_pr__res_high_po_0p35 l=40
.ends sib_ldo
