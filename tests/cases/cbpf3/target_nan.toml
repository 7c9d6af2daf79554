# A target whose centre is not a number.

[cbpf3.target]
fc = nan
bw = 1e6
