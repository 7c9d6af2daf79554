# A target without a band.

[cbpf3.target]
fc = 2e6
bw = 0
