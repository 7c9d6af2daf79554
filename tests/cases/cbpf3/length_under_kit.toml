# A signal length under the kit's least gate length.

[cbpf3]
wn = 0.3
wp = 0.6
length_signal = 0.12
length_control = 6
cf = 1.35e-12

[cbpf3.fingers]
gin = 4
g1 = 1
g2_1 = 6
g2_2 = 6
g2_3 = 6
cm1 = 13
cm2 = 10
cm3 = 13
gen1 = 11
gen2 = 10
gen3 = 11

[cbpf3.target]
fc = 2e6
bw = 1e6
