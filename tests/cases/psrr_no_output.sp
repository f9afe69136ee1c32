* the same divider with its output node not called vout
.param rtop=1e3 rbottom=2e3
vsupply vdd 0 dc 1.8 ac 1
rtop vdd out {rtop}
rbottom out 0 {rbottom}
