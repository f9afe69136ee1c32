* Hand-written extraction: two_fingers.spice without VDD_1V2 among the subcircuit's ports
.subckt sib_ldo VDD_1V8 LPI VSS
X0 VDD_1V2__d_1 vgso__g_1 VDD_1V8__s_1 VDD_1V8__w sky130_fd_pr__pfet_01v8 ad=0.6 pd=4.43 as=0.6 ps=4.43 w=4.14 l=0.155
X1 VDD_1V8__s_2 vgso VDD_1V2__d_2 VDD_1V8__w sky130_fd_pr__pfet_01v8 ad=0.6 pd=4.43 as=0.6 ps=4.43 w=4.14 l=0.155
* none of these is a pass finger: the mirror's output, a low-Vt pfet and an nfet
X2 vgso__m vbp VDD_1V8__a VDD_1V8__w sky130_fd_pr__pfet_01v8 ad=0.34 pd=2.61 as=0.34 ps=2.61 w=2.32 l=1.12
X3 VDD_1V8__a vgso__g_1 VDD_1V2__e VDD_1V8__w sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
X4 VDD_1V2__e vgso__g_2 VDD_1V8__a VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
Rw0 VDD_1V8 VDD_1V8__a 10
Rw1 VDD_1V8__a VDD_1V8 40
Rw2 VDD_1V8__a VDD_1V8__s_1 30
Rw3 VDD_1V8__a VDD_1V8__s_2 60
Rw4 VDD_1V8__s_1 VDD_1V8__s_2 100
Rw5 VDD_1V8__a VDD_1V8__w 500
Rw6 VDD_1V2__d_1 VDD_1V2__c 6
Rw7 VDD_1V2__c VDD_1V2__d_2 3
Rw8 VDD_1V2__c VDD_1V2 2
Rw9 VDD_1V2__c VDD_1V2__e 1.5
Rw10 VDD_1V2__e VDD_1V2 500m
Rw11 vgso vgso__g_1 12.5
Rw12 vgso vgso__g_2 7
Cw0 VDD_1V2 VSS 400f
Cw1 vgso__g_1 VDD_1V8__s_1 2f
.ends sib_ldo
