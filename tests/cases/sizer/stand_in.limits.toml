# The locked rows of tia_ota, with the area row on the stand-in's own figure.
kind = "analog"

[[spec]]
name = "a0"
figure = "loopgain.a0_db"
min = 55
unit = "dB"

[[spec]]
name = "gbw"
figure = "loopgain.gbw_mhz"
min = 100
unit = "MHz"

[[spec]]
name = "pm"
figure = "loopgain.pm_deg"
min = 55
unit = "deg"

[[spec]]
name = "noise"
figure = "noise.vn_1mhz_nv"
max = 15
unit = "nV/rtHz"

[[spec]]
name = "idd"
figure = "dc.idd_ma"
max = 1.5
unit = "mA"

[[spec]]
name = "area"
figure = "stand_in.area_um2"
max = 10000
unit = "um2"

[[spec]]
name = "cmfb_stable"
figure = "cmfb.pm_deg"
min = 0
unit = "deg"

[[spec]]
name = "thd"
figure = "tia.thd_db"
max = -50
unit = "dB"
stretch = true

[[spec]]
name = "cmfb_pm"
figure = "cmfb.pm_deg"
min = 50
unit = "deg"
stretch = true

[[spec]]
name = "area_small"
figure = "stand_in.area_um2"
max = 6000
unit = "um2"
stretch = true
