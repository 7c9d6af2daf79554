kind = "analog"
kit = "ihp-sg13g2"

[[spec]]
name = "power"
figure = "tune.power_mw"
max = 0.25
