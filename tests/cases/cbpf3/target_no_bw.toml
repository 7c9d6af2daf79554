# A target without its bandwidth.

[cbpf3.target]
fc = 2e6
