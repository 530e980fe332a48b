[[spec]]
name = "offset"
figure = "offset.vos_mv"
max = 2
samples = 30
statistic = "median"
