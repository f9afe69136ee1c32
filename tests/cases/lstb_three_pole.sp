* three-pole loop, the phase crosses -180 degrees for a gain margin
.param vac=1 iac=0
.param a0=1000 rd=1e5 cd=1.6e-9 rp=1e4 cp=2e-12 rout=1e4 cout=1e-11 rin=1e5
rin lpi 0 {rin}
egain drive 0 lpi 0 {-a0}
rd drive pole {rd}
cd pole 0 {cd}
ebuffer buffered 0 pole 0 1
rp buffered second {rp}
cp second 0 {cp}
eoutput output 0 second 0 1
rout output vout {rout}
cout vout 0 {cout}
vprobe lpi vout dc 0 ac {vac}
iprobe 0 lpi dc 0 ac {iac}
