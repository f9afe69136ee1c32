* loop with a resonant peak back above 0 dB, least margin at the last crossing
.param vac=1 iac=0
.param a0=1000 rd=1e5 cd=1.6e-9 rb=9e3 rs=2e3 l=1.2e-2 cn=5.3e-11 rg=1e3 rout=1e4 cout=1e-12 rin=1e5
rin lpi 0 {rin}
egain drive 0 lpi 0 {-a0}
rd drive pole {rd}
cd pole 0 {cd}
ebuffer buffered 0 pole 0 1
rb buffered peak {rb}
rs buffered tank {rs}
l tank middle {l}
cn middle peak {cn}
rg peak 0 {rg}
eoutput output 0 peak 0 1
rout output vout {rout}
cout vout 0 {cout}
vprobe lpi vout dc 0 ac {vac}
iprobe 0 lpi dc 0 ac {iac}
