xdut vdd vout vout code3 code2 code1 code0 0 {{ cell }}
vsupply vdd 0 dc {vdd} ac 1
iload vout 0 {iload}
{% include "harness/code.sp.j2" %}
