xdut vdd vout vout code3 code2 code1 code0 0 {{ cell }}
vsupply vdd step {vdd}
vstep step 0 pwl(0 0 {{ edge_at }} 0 {{ edge_at + edge }} {{ -drop }})
iload vout 0 {iload}
* the code inputs follow the stepped supply, as a driver on VDD_1V8 would
ecode3 code3 0 vdd 0 {floor(code/8)-2*floor(code/16)}
ecode2 code2 0 vdd 0 {floor(code/4)-2*floor(code/8)}
ecode1 code1 0 vdd 0 {floor(code/2)-2*floor(code/4)}
ecode0 code0 0 vdd 0 {code-2*floor(code/2)}
