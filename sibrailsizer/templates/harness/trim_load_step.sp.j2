xdut vdd vout vout code3 code2 code1 code0 0 {{ cell }}
vsupply vdd 0 {vdd}
iload vout 0 pwl(0 0 {{ rise_at }} 0 {{ rise_at + edge }} {{ load }} {{ fall_at }} {{ load }} {{ fall_at + edge }} 0)
{% include "harness/code.sp.j2" %}
