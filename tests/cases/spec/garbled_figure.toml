[[spec]]
name = "noise"
figure = "vn_uv"
max = 80
