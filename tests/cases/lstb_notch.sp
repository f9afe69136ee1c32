* loop with a notch that dips through 0 dB, least margin at the first crossing
.param vac=1 iac=0
.param a0=1000 rd=1e5 cd=1.6e-9 rs=8e3 rn=800 l=2.5e-3 cn=1e-9 rp=1e4 cp=3e-11 rout=1e4 cout=5e-12 rin=1e5
rin lpi 0 {rin}
egain drive 0 lpi 0 {-a0}
rd drive pole {rd}
cd pole 0 {cd}
ebuffer buffered 0 pole 0 1
rs buffered notch {rs}
rn notch tank {rn}
l tank middle {l}
cn middle 0 {cn}
enotch notched 0 notch 0 1
rp notched second {rp}
cp second 0 {cp}
eoutput output 0 second 0 1
rout output vout {rout}
cout vout 0 {cout}
vprobe lpi vout dc 0 ac {vac}
iprobe 0 lpi dc 0 ac {iac}
