# C_out with cap_mim_m3_2 stacked over its units
name = "sib_ldo"
kit = "sky130A"
ladder = {units = 9, tap = 6}
ladder_unit = {device = "res_high_po_0p35", stripes = 2, width = 0.35, length = 20.4}
tail = {device = "res_high_po_0p35", stripes = 3, width = 0.35, length = 8.5}
pair = {device = "nfet_01v8", width = 7.8, length = 2.0, fingers = 2}
mirror = {device = "pfet_01v8", width = 16.1, length = 1.12, fingers = 4}
pass_device = {device = "pfet_01v8", width = 40.0, length = 0.22, fingers = 8}
c_ref = {device = "cap_mim_m3_1", units = 2, width = 20.0, length = 20.0}
c_out = {device = "cap_mim_m3_1", units = 9, width = 22.57, length = 22.57, stacked = true}
