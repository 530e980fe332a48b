[[spec]]
name = "a0"
figure = "loopgain.a0_db
min = 55
