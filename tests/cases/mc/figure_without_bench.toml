[[spec]]
name = "offset"
figure = "vos_mv"
max = 2
samples = 30
statistic = "sigma"
