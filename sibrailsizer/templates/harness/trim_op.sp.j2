xdut vdd vout vout codes codes codes codes 0 {{ cell }}
vsupply vdd 0 {vdd}
iload vout 0 {iload}
* one source for all four code inputs, so a sweep of it gives codes 0 and 15
vcode codes 0 {code*vdd/15}
