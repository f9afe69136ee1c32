* divider whose control lines ask for a node that does not exist, so ngspice prints an error line
vsupply vdd 0 1.8
rtop vdd vout 1k
rbottom vout 0 2k
.control
op
let vout_v = v(nonode)
print vout_v
.endc
.end
