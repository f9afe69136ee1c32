xdut vdd vout vout 0 {{ cell }}
vsupply vdd 0 {vdd}
iload vout 0 pwl(0 0 {{ rise_at }} 0 {{ rise_at + edge }} {{ load }} {{ fall_at }} {{ load }} {{ fall_at + edge }} 0)
