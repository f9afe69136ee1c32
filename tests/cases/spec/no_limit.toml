[[spec]]
name = "noise"
figure = "noise.vn_uv"
unit = "uV"
