.param vac=1 iac=0
xdut vdd vout sense code3 code2 code1 code0 0 {{ cell }}
vsupply vdd 0 {vdd}
iload vout 0 {iload}
vprobe sense vout dc 0 ac {vac}
iprobe 0 sense dc 0 ac {iac}
{% include "harness/code.sp.j2" %}
