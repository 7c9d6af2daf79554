# The fixed starting point of the block (0.5 um / 1 um unit finger at L = 0.13 um), kept as a
# test design so that model tests do not follow the sized design.

[gmc_biquad]
wn = 0.5
wp = 1.0
length_core = 0.13
length_control = 0.13
cf = 0.3e-12

[gmc_biquad.fingers]
gm1 = 1
gm3 = 2
gm4 = 2
cm1 = 2
cm2 = 2
gen1 = 2
gen2 = 2
