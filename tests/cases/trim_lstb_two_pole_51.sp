* two-pole loop broken at SENSE, phase margin just above 50 degrees
.param vac=1 iac=0
.param a0=1000 rd=1e5 cd=1.6e-9 rout=1e4 cout=2e-11 rin=1e5
rin sense 0 {rin}
egain drive 0 sense 0 {-a0}
rd drive pole {rd}
cd pole 0 {cd}
ebuffer buffered 0 pole 0 1
rout buffered vout {rout}
cout vout 0 {cout}
vprobe sense vout dc 0 ac {vac}
iprobe 0 sense dc 0 ac {iac}
