# A band just under twice the centre.

[cbpf3.target]
fc = 2e6
bw = 3.999e6
