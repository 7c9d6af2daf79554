+ w=1u
.subckt cut a b
R1 a b 1k
.ends
