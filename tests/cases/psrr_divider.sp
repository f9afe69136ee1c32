* 2/3 divider from the supply, -3.52 dB at every frequency
.param rtop=1e3 rbottom=2e3
vsupply vdd 0 dc 1.8 ac 1
rtop vdd vout {rtop}
rbottom vout 0 {rbottom}
