* the same RC fed from a source that is not called vsupply
.param rload=1e4 cload=1.6e-9 rfeed=1e7
vinput vdd 0 dc 1.8 ac 1
rfeed vdd vout {rfeed}
rload vout 0 {rload}
cload vout 0 {cload}
