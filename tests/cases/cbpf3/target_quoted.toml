# A target whose bandwidth is a number in quotes.

[cbpf3.target]
fc = 2e6
bw = "1e6"
