xdut vdd vout vout code3 code2 code1 code0 0 {{ cell }}
vsupply vdd 0 {vdd}
vsense vout load 0
iload load 0 {iload}
{% include "harness/code.sp.j2" %}
