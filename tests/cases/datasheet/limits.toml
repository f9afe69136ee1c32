# Datasheet test case: three corners and one row of each kind (at least, at most, a window, a negative limit,
# a 3 sigma statistic, a cell figure and the trim linearity rows).
kind = "analog"
kit = "sky130"

[[corner]]
name = "tt_27"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss_125"
process = "ss"
vdd = 1.8
temp = 125
res = "high"
cap = "high"

[[corner]]
name = "ff_m40"
process = "ff"
vdd = 1.8
temp = -40
res = "low"
cap = "low"

[[spec]]
name = "phase_margin"
figure = "lstb.pm_deg"
min = 50
unit = "deg"
about = "Loop phase margin"
at = {iload = ["0", "200u"]}

[[spec]]
name = "vout"
figure = "dc.vout"
min = 1.17
max = 1.23
unit = "V"
about = "Output voltage"
at = {iload = ["0", "200u"]}

[[spec]]
name = "vout_mc"
figure = "dc.vout"
min = 1.17
max = 1.23
unit = "V"
about = "Output voltage, mean +/- 3 sigma of 3 mismatch samples"
samples = 3
statistic = "3sigma"
at = {iload = ["0", "200u"]}

[[spec]]
name = "noise"
figure = "noise.vn_uv"
max = 80
unit = "uV"
about = "Integrated output noise"
at = {iload = ["0", "200u"]}

[[spec]]
name = "psrr_1mhz"
figure = "psrr.psrr_1mhz_db"
max = -20
unit = "dB"
about = "Supply rejection at 1 MHz"
stretch = true
at = {iload = ["0", "200u"]}

[[spec]]
name = "area"
figure = "sib_ldo.area_um2"
max = 20000
unit = "um2"
about = "Cell area"
stretch = true

[[spec]]
name = "trim_vout_high"
figure = "trim_dc.vout"
cell = "sib_ldo_trim"
min = 1.45
max = 1.55
unit = "V"
about = "Output voltage at code 15"
at = {iload = ["0", "200u"], code = 15}

[[spec]]
name = "trim_monotonic"
figure = "trim_linearity.monotonic"
cell = "sib_ldo_trim"
min = 1
about = "1 when the output rises with every code step"
stretch = true

[[spec]]
name = "trim_dnl"
figure = "trim_linearity.dnl_lsb"
cell = "sib_ldo_trim"
max = 0.5
unit = "LSB"
about = "Largest absolute differential nonlinearity over the 16 codes"
stretch = true
