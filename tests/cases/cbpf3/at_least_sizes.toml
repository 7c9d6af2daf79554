# Every size at its least: contacted fingers, the least gate length and the least MIM plate.

[cbpf3]
wn = 0.3
wp = 0.3
length_signal = 0.13
length_control = 0.13
cf = 1.264e-14

[cbpf3.fingers]
gin = 1
g1 = 1
g2_1 = 1
g2_2 = 1
g2_3 = 1
cm1 = 1
cm2 = 1
cm3 = 1
gen1 = 1
gen2 = 1
gen3 = 1

[cbpf3.target]
fc = 2e6
bw = 1e6
