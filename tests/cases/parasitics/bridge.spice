* Hand-written extraction: two pass fingers behind a bridge on VDD_1V8 and a mesh on VDD_1V2, neither of which
* reduces to series and parallel pieces, for the comparison with ngspice
.subckt sib_ldo VDD_1V8 VDD_1V2 LPI VSS
X0 VDD_1V2__d_1 vgso__g_1 VDD_1V8__s_1 VDD_1V8__w sky130_fd_pr__pfet_01v8 w=4.14 l=0.155
X1 VDD_1V8__s_2 vgso__g_2 VDD_1V2__d_2 VDD_1V8__w sky130_fd_pr__pfet_01v8 w=4.14 l=0.155
Rw0 VDD_1V8 VDD_1V8__a 10
Rw1 VDD_1V8 VDD_1V8__b 20
Rw2 VDD_1V8__a VDD_1V8__b 30
Rw3 VDD_1V8__a VDD_1V8__s_1 40
Rw4 VDD_1V8__b VDD_1V8__s_2 50
Rw5 VDD_1V8__w VDD_1V8__b 800
Rw6 VDD_1V2__d_1 VDD_1V2__c 1.1
Rw7 VDD_1V2__d_2 VDD_1V2__e 2.3
Rw8 VDD_1V2__c VDD_1V2__e 0.7
Rw9 VDD_1V2__c VDD_1V2__f 4.2
Rw10 VDD_1V2__e VDD_1V2__g 1.9
Rw11 VDD_1V2__f VDD_1V2__g 3.3
Rw12 VDD_1V2__f VDD_1V2 0.45
Rw13 VDD_1V2__g VDD_1V2 2.6
Rw14 VDD_1V2__d_1 VDD_1V2__g 9.1
Rw15 vgso vgso__g_1 12.5
Rw16 vgso vgso__g_2 7
Cw0 VDD_1V2 VSS 400f
.ends sib_ldo
