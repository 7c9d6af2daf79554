* two wires and a ground, the capacitor from a to ground empty: a 1 fF, b 2.25 fF, vss 1.25 fF
.subckt three a b vss
X0 a b vss vss sg13_lv_nmos w=0.5u l=0.13u
Cw0 a b 1.0e-15
Cw1 a vss 0
Cw2 b vss 1.25e-15
.ends three
