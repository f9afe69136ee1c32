v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sib_ldo_trim at no load, with the trim code set by the parameter code. Vsense ties SENSE to VDD_1V2.} -560 -240 0 0 0.3 0.3 {}
C {sib_ldo_trim.sym} 0 0 0 0 {name=x1}
C {lab_pin.sym} 0 -100 3 1 {name=p1 lab=VDD_1V8}
C {lab_pin.sym} 120 0 0 1 {name=p2 lab=VDD_1V2}
C {lab_pin.sym} -120 -40 0 0 {name=p3 lab=SENSE}
C {lab_pin.sym} -120 -20 0 0 {name=p4 lab=CODE3}
C {lab_pin.sym} -120 0 0 0 {name=p5 lab=CODE2}
C {lab_pin.sym} -120 20 0 0 {name=p6 lab=CODE1}
C {lab_pin.sym} -120 40 0 0 {name=p7 lab=CODE0}
C {gnd.sym} 0 100 0 0 {name=l1 lab=GND}
C {vsource.sym} -480 0 0 0 {name=Vsupply value=1.8}
C {lab_pin.sym} -480 -30 0 0 {name=p8 lab=VDD_1V8}
C {gnd.sym} -480 30 0 0 {name=l2 lab=GND}
C {vsource.sym} 260 0 0 0 {name=Vsense value=0}
C {lab_pin.sym} 260 -30 0 0 {name=p9 lab=VDD_1V2}
C {lab_pin.sym} 260 30 0 0 {name=p10 lab=SENSE}
C {isource.sym} 380 0 0 0 {name=Iload value=0}
C {lab_pin.sym} 380 -30 0 0 {name=p11 lab=VDD_1V2}
C {gnd.sym} 380 30 0 0 {name=l3 lab=GND}
C {vsource.sym} -400 200 0 0 {name=Vcode3 value='bit(3)'}
C {lab_pin.sym} -400 170 0 0 {name=p12 lab=CODE3}
C {gnd.sym} -400 230 0 0 {name=l4 lab=GND}
C {vsource.sym} -280 200 0 0 {name=Vcode2 value='bit(2)'}
C {lab_pin.sym} -280 170 0 0 {name=p13 lab=CODE2}
C {gnd.sym} -280 230 0 0 {name=l5 lab=GND}
C {vsource.sym} -160 200 0 0 {name=Vcode1 value='bit(1)'}
C {lab_pin.sym} -160 170 0 0 {name=p14 lab=CODE1}
C {gnd.sym} -160 230 0 0 {name=l6 lab=GND}
C {vsource.sym} -40 200 0 0 {name=Vcode0 value='bit(0)'}
C {lab_pin.sym} -40 170 0 0 {name=p15 lab=CODE0}
C {gnd.sym} -40 230 0 0 {name=l7 lab=GND}
C {code_shown.sym} -560 -200 0 0 {name=s1 only_toplevel=false value=".param code=0
.func bit(n) '1.8*(floor(code/2**n)-2*floor(code/2**(n+1)))'
.control
op
let vout = v(VDD_1V2)
print vout
.endc"}
