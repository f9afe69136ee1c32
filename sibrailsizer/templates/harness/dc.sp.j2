xdut vdd vout vout 0 {{ cell }}
vsupply vdd 0 {vdd}
vsense vout load 0
iload load 0 {iload}
