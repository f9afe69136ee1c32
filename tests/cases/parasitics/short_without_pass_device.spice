* Hand-written extraction: short.spice without its pass finger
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
Rw2 VDD_1V8 VDD_1V8__s 19.7
Rw3 VDD_1V2__d VDD_1V2 4.2
.ends sib_ldo
