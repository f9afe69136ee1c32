* 10 uA through r1 is the quiescent current, and the 200 uA load drops 0.2 V across r2
vsupply vdd 0 1.8
r1 vdd 0 180k
r2 vdd vout 1k
vsense vout load 0
iload load 0 200u
