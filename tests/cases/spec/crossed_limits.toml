[[spec]]
name = "vout"
figure = "dc.vout"
min = 1.23
max = 1.17
