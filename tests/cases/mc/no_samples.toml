[[spec]]
name = "noise"
figure = "noise.vn_1mhz_nv"
max = 15
