# A band exactly twice the centre, whose lower edge reaches 0 Hz.

[cbpf3.target]
fc = 2e6
bw = 4e6
