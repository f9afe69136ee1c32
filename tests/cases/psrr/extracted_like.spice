* extraction-style names: the top stripe reaches the supply through a wire, and a PMOS source sits on the supply
.subckt sib_ldo VDD_1V8 VDD_1V2 LPI VSS
X14 VDD_1V8__label0xt32 net_115 VSS__label3xt26 sky130_fd_pr__res_high_po_0p35 l=59.98
X15 net_115 ref_1v2__a_19t2 VSS__label3xt26 sky130_fd_pr__res_high_po_0p35 l=59.98
X16 ref_1v2__a_19t2 VSS VSS sky130_fd_pr__res_high_po_0p35 l=59.98
X2 VDD_1V8__label0xt3 vgso__a_21t11 VDD_1V2 VDD_1V8__label0xt2 sky130_fd_pr__pfet_01v8 w=7.415 l=0.165
X39 vgso__a_21t4 ref_1v2 vs__a_18t1 VSS sky130_fd_pr__nfet_01v8 w=4.57 l=1.205
X48 vs__a_18t0 ref_1v2__a_19t4 vgso__a_21t5 VSS sky130_fd_pr__nfet_01v8 w=4.57 l=1.205
Rw75 VDD_1V8 VDD_1V8__label0xt32 34.6808
Rw1142 ref_1v2 ref_1v2__a_19t2 857.237
Rw1143 ref_1v2 ref_1v2__a_19t4 1031.53
Cw199 VSS ref_1v2__a_19t2 2.63175e-14
X31 vmil vgso__a_21t6 sky130_fd_pr__cap_mim_m3_1 l=29.345 w=29.345
.ends sib_ldo
