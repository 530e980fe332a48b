# Two sampled rows, one per statistic, and one row without samples
[[spec]]
name = "offset"
figure = "offset.vos_mv"
max = 2
unit = "mV"
samples = 3
statistic = "sigma"

[[spec]]
name = "psrr_vdd_mismatch"
figure = "psrr.psrr_vdd_db"
min = 50
unit = "dB"
samples = 3

[[spec]]
name = "noise"
figure = "noise.vn_1mhz_nv"
max = 15
