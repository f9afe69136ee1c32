* sib_ldo dc operating point: output voltage and quiescent current

xdut vdd vout vout 0 sib_ldo
vsupply vdd 0 {vdd}
vsense vout load 0
iload load 0 {iload}

.control
op
let vout = v(vout)
let iq_ua = (-i(vsupply) - i(vsense)) * 1e6
print vout iq_ua
.endc
.end
