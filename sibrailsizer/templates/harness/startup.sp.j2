xdut vdd vout vout 0 {{ cell }}
vsupply vdd 0 pwl(0 0 {{ ramp }} {vdd})
iload vout 0 {iload}
