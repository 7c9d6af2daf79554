# A unit finger of 0.7/1.4 um, which no fit of the project holds: every command that reads a fit must refuse it.

[gmc_biquad]
wn = 0.7
wp = 1.4
length_core = 0.25
length_control = 0.25
cf = 0.478e-12

[gmc_biquad.fingers]
gm1 = 1
gm3 = 9
gm4 = 9
cm1 = 6
cm2 = 6
gen1 = 7
gen2 = 6

[gmc_biquad.target]
fc = 1e+08
q = 10
