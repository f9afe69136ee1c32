op
let vout = v(vout)
let iq_ua = (-i(vsupply) - i(vsense)) * 1e6
print vout iq_ua
