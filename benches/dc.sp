* sib_ldo dc operating point: output voltage and quiescent current
.param vdd={vdd}
.param iload={iload}

xdut vdd vout vout 0 sib_ldo
vsupply vdd 0 {vdd}
iload vout 0 {iload}

.control
op
let vout = v(vout)
let iq_ua = (-i(vsupply) - {iload}) * 1e6
print vout iq_ua
.endc
.end
