xdut vdd vout vout code3 code2 code1 code0 0 {{ cell }}
vsupply vdd 0 {vdd}
iload vout 0 {iload}
* each code input moves from its bit of code_from to its bit of code_to at 0 V or vdd, all four in the same edge
{%- for bit in (3, 2, 1, 0) %}
{%- set weight = 2 ** bit %}
vcode{{ bit }} code{{ bit }} 0 pwl(0 {vdd*(floor(code_from/{{ weight }})-2*floor(code_from/{{ 2 * weight }}))} {{ "%g"|format(edge_at) }} {vdd*(floor(code_from/{{ weight }})-2*floor(code_from/{{ 2 * weight }}))} {{ "%g"|format(edge_at + edge) }} {vdd*(floor(code_to/{{ weight }})-2*floor(code_to/{{ 2 * weight }}))})
{%- endfor %}
