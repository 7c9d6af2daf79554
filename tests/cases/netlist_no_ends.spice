* subcircuit left open
.subckt cut a b
R1 a b 1k
