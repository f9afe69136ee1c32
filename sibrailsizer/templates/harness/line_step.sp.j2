xdut vdd vout vout 0 {{ cell }}
vsupply vdd step {vdd}
vstep step 0 pwl(0 0 {{ edge_at }} 0 {{ edge_at + edge }} {{ -drop }})
iload vout 0 {iload}
