* cap_mim_m3_2 with a different edge term on each side
.subckt  sky130_fd_pr__cap_mim_m3_2 c0 c1  mult=1
+ w=1 l=1
.param  wc = {w+sw_cap_mim_dw*1e6}
+ lc = {l+sw_cap_mim_m4_dw*1e6}
+ carea = {sw_cap_mim_ca*wc*lc}
c1 c0  c1 c = {carea}
.ends sky130_fd_pr__cap_mim_m3_2
