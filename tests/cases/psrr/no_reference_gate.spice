* a ladder without the pair: no NMOS gate on REF_1V2
.subckt sib_ldo VDD_1V8 VDD_1V2 LPI VSS
XRTOP VDD_1V8 REF_1V2 VSS sky130_fd_pr__res_high_po_0p35 l=20
XRLOW REF_1V2 VSS VSS sky130_fd_pr__res_high_po_0p35 l=40
XGATE VSS LPI VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends sib_ldo
