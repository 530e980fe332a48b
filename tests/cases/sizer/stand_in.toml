# The stand-in's configuration: its project rows, one on a predicted figure.
include = "tests/cases/sizer/stand_in.limits.toml"

[[spec]]
name = "loopgain_sweep"
figure = "loopgain.sweep_ratio"
min = 10

[[spec]]
name = "cm_return"
figure = "cmfb.cm_return"
max = 0.5
