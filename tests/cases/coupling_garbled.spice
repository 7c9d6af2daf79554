.subckt block out1p out1n vss
C0 out1p vss
.ends
