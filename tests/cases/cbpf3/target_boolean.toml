# A target whose bandwidth is a boolean.

[cbpf3.target]
fc = 2e6
bw = true
