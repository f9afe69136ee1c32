[[spec]]
name = "noise"
figure = "noise.vn_uv"
max = "eighty"
