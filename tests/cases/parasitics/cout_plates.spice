* Hand-written extraction: one pass finger and C_out as two units, one of them stacked (its cap_mim_m3_2 has the
* VSS plate first). VDD_1V2 to the top plates tied: 2 + 4 || 4 = 4 Ohm, VSS to the bottom plates tied: 3 + 6 || 6
* = 6 Ohm. C_ref, between REF_1V2 and VSS, is no part of C_out.
.subckt sib_ldo VDD_1V8 VDD_1V2 LPI VSS
X0 VDD_1V2__d VGSO VDD_1V8__s VDD_1V8 sky130_fd_pr__pfet_01v8 w=4.14 l=0.155
X1 VDD_1V2__p_1 VSS__q_1 sky130_fd_pr__cap_mim_m3_1 w=29.55 l=29.55
X2 VSS__q_2 VDD_1V2__p_2 sky130_fd_pr__cap_mim_m3_2 w=29.55 l=29.55
X3 REF_1V2 VSS__q_1 sky130_fd_pr__cap_mim_m3_1 w=18.05 l=18.05
Rw0 VDD_1V8 VDD_1V8__s 10
Rw1 VDD_1V2__d VDD_1V2 5
Rw2 VDD_1V2 VDD_1V2__a 2
Rw3 VDD_1V2__a VDD_1V2__p_1 4
Rw4 VDD_1V2__a VDD_1V2__p_2 4
Rw5 VSS VSS__b 3
Rw6 VSS__b VSS__q_1 6
Rw7 VSS__b VSS__q_2 6
Cw0 VGSO VSS 10f
.ends sib_ldo
