* Stand-in for the biquad: memoryless polynomial y = a1 x + a3 x^3 + a5 x^5 of the differential input at node 1
.subckt gmc_biquad inp inn out1p out1n out2p out2n vddc vddq vss
Bx x 0 V = v(inp) - v(inn)
By y 0 V = {a1} * v(x) + {a3} * v(x) * v(x) * v(x) + {a5} * v(x) * v(x) * v(x) * v(x) * v(x)
B1p out1p 0 V = 0.6 + v(y) / 2
B1n out1n 0 V = 0.6 - v(y) / 2
R2p out2p 0 1k
R2n out2n 0 1k
Rx x 0 1k
Ry y 0 1k
.ends
