v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sib_ldo at no load. Vfb ties LPI to VDD_1V2 and is where a loop probe goes.} -420 -200 0 0 0.3 0.3 {}
C {sib_ldo.sym} 0 0 0 0 {name=x1}
C {lab_pin.sym} 0 -60 3 1 {name=p1 lab=VDD_1V8}
C {lab_pin.sym} 120 0 0 1 {name=p2 lab=VDD_1V2}
C {lab_pin.sym} -120 0 0 0 {name=p3 lab=LPI}
C {gnd.sym} 0 60 0 0 {name=l1 lab=GND}
C {vsource.sym} -340 0 0 0 {name=Vsupply value=1.8}
C {lab_pin.sym} -340 -30 0 0 {name=p4 lab=VDD_1V8}
C {gnd.sym} -340 30 0 0 {name=l2 lab=GND}
C {vsource.sym} 260 0 0 0 {name=Vfb value=0}
C {lab_pin.sym} 260 -30 0 0 {name=p5 lab=VDD_1V2}
C {lab_pin.sym} 260 30 0 0 {name=p6 lab=LPI}
C {isource.sym} 380 0 0 0 {name=Iload value=0}
C {lab_pin.sym} 380 -30 0 0 {name=p7 lab=VDD_1V2}
C {gnd.sym} 380 30 0 0 {name=l3 lab=GND}
C {code_shown.sym} -420 -160 0 0 {name=s1 only_toplevel=false value=".control
op
let vout = v(VDD_1V2)
print vout
.endc"}
