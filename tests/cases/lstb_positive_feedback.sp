* two-pole loop with its sign flipped into positive feedback
.param vac=1 iac=0
.param a0=1000 rd=1e5 cd=1.6e-9 rout=1e4 cout=2e-11 rin=1e5
rin lpi 0 {rin}
egain drive 0 lpi 0 {a0}
rd drive pole {rd}
cd pole 0 {cd}
ebuffer buffered 0 pole 0 1
rout buffered vout {rout}
cout vout 0 {cout}
vprobe lpi vout dc 0 ac {vac}
iprobe 0 lpi dc 0 ac {iac}
