* divider that prints its output and writes no waveform
vsupply vdd 0 1.8
rtop vdd vout 1k
rbottom vout 0 2k
.control
op
let vout_v = v(vout)
print vout_v
.endc
.end
