kind = "analog"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.32
temp = 27
params = {vknob_min = 0.8, fc_target = 100e6, q_target = 10, knob_step = 2e-3}
