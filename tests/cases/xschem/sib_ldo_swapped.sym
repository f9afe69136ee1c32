* Test case for tests/test_xschem.py: the sib_ldo symbol with two pins swapped, VDD_1V2 numbered 3 and LPI 2
v {xschem version=3.4.7 file_version=1.2
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
spice_primitive=true
}
V {}
S {}
E {}
L 4 0 -60 0 -40 {}
L 4 100 0 120 0 {}
L 4 -120 0 -100 0 {}
L 4 0 40 0 60 {}
B 5 -2.5 -62.5 2.5 -57.5 {name=VDD_1V8 dir=inout sim_pinnumber=1}
B 5 117.5 -2.5 122.5 2.5 {name=VDD_1V2 dir=out sim_pinnumber=3}
B 5 -122.5 -2.5 -117.5 2.5 {name=LPI dir=in sim_pinnumber=2}
B 5 -2.5 57.5 2.5 62.5 {name=VSS dir=inout sim_pinnumber=4}
P 4 5 -100 -40 100 -40 100 40 -100 40 -100 -40 {}
T {VDD_1V8} 0 -35 0 0 0.2 0.2 {hcenter=true}
T {VDD_1V2} 95 -4 0 1 0.2 0.2 {}
T {LPI} -95 -4 0 0 0.2 0.2 {}
T {VSS} 0 23 0 0 0.2 0.2 {hcenter=true}
T {@name} -100 -56 0 0 0.2 0.2 {}
T {@symname} -100 44 0 0 0.2 0.2 {}
