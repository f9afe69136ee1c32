* pieces.spice with Rw3 from TAP_1 to SENSE, which no wiring can be
.subckt cell SENSE VSS
X0 TAP_1__a SENSE VSS sky130_fd_pr__res_high_po_1p41 l=4.62
X1 VBP LPI__g VS VSS sky130_fd_pr__nfet_01v8 w=1 l=1
X2 LPI__s CODE3 TAP_1__b VDD_1V8 sky130_fd_pr__pfet_01v8_lvt w=1.66 l=0.545
X3 TAP_1__c CODE3 LPI__t VDD_1V8 sky130_fd_pr__pfet_01v8_lvt w=1.66 l=0.545
X4 LPI__f SENSE sky130_fd_pr__cap_mim_m3_1 w=8 l=8
Rw0 LPI__g LPI__s 100
Rw1 LPI__s LPI__t 50
Rw2 LPI__g LPI__f 300
Rw3 TAP_1__a SENSE 20
Rw4 TAP_1__b TAP_1__c 30
C0 LPI__g LPI__s 1f
C1 LPI__g SENSE 3f
C2 LPI__s SENSE 4f
C3 TAP_1__a LPI__t 2f
C4 TAP_1__b CODE3 1f
C5 CODE3 VDD_1V8 9f
.ends cell
