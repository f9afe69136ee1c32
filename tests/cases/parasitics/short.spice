* A short RC extraction of sib_ldo with known capacitors, pieces of a net named NET__piece
* Hand-written, with one pass finger 19.7 Ohm from the VDD_1V8 port and 4.2 Ohm from the VDD_1V2 port
.subckt sib_ldo VDD_1V8 VDD_1V2 LPI VSS
Rw0 VGSO vgso__a_1 12.5
Rw1 VMIL vmil__a_2 3.1
Cw0 vgso__a_1 VSS 10f
Cw1 VGSO VSS__label3xt1 5e-15
Cw2 vgso__a_1 vmil__a_2 30f
Cw3 VGSO VMIL 40e-15
Cw4 VMIL VSS 2f
Cw5 VBP VGSO 4f
Cw6 VBP VDD_1V8 3f
Cw7 VS VSS 1.5f
Cw8 REF_1V2 VSS 20f
Cw9 VDD_1V2 VSS 400f
Cw10 VDD_1V2 LPI 6f
Cw11 vgso__a_1 vgso__a_2 1f
X0 VDD_1V2__d vgso VDD_1V8__s VDD_1V8__w sky130_fd_pr__pfet_01v8 w=4.14 l=0.155
Rw2 VDD_1V8 VDD_1V8__s 19.7
Rw3 VDD_1V2__d VDD_1V2 4.2
.ends sib_ldo
