# A target whose centre is text, not a number.

[cbpf3.target]
fc = "2 MHz"
bw = 1e6
