# A design whose fingers are one number, not a table.

[cbpf3]
wn = 0.3
wp = 0.6
length_signal = 4
length_control = 6
cf = 1.35e-12
fingers = 4

[cbpf3.target]
fc = 2e6
bw = 1e6
