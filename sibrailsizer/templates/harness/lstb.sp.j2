.param vac=1 iac=0
xdut vdd vout lpi 0 {{ cell }}
vsupply vdd 0 {vdd}
iload vout 0 {iload}
vprobe lpi vout dc 0 ac {vac}
iprobe 0 lpi dc 0 ac {iac}
