* two wires and a ground, with the capacitor from a to ground at -2.5f
.subckt three a b vss
X0 a b vss vss sg13_lv_nmos w=0.5u l=0.13u
Cw0 a b 1.0e-15
Cw1 a vss -2.5f
Cw2 b vss 1.25e-15
.ends three
