xdut vdd vout vout code3 code2 code1 code0 0 {{ cell }}
vsupply vdd 0 {vdd}
* the select voltage is the code; each bit is its binary digit at 0 V or vdd
vselect select 0 0
bcode3 code3 0 v={vdd}*(floor(v(select)/8+0.01)-2*floor(v(select)/16+0.01))
bcode2 code2 0 v={vdd}*(floor(v(select)/4+0.01)-2*floor(v(select)/8+0.01))
bcode1 code1 0 v={vdd}*(floor(v(select)/2+0.01)-2*floor(v(select)/4+0.01))
bcode0 code0 0 v={vdd}*(floor(v(select)+0.01)-2*floor(v(select)/2+0.01))
