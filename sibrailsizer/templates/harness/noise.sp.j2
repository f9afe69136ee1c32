xdut vdd vout vout 0 {{ cell }}
vsupply vdd 0 dc {vdd} ac 1
iload vout 0 {iload}
