[[spec]]
name = "offset"
figure = "offset.vos_mv"
max = 2
samples = 1
statistic = "sigma"
