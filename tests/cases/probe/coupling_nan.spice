* extracted couplings of a stand-in block, with the coupling from out1n to out2p at nan
.subckt block inp inn out1p out1n out2p out2n vss
C0 out1p vss 10f
C1 out1n__3 vss 9f
C2 out1n vss 2.05f
C3 out1p__2 out2n 1.0f
C4 out1n out2p__1 nan
C5 out1p out1n 20f
C6 out1p__4 out1p 3f
C7 inp out2p 0.05f
C8 inn out2n 0.09f
C9 out2p vss 5f $ **FLOATING
C10 out2n vss 5f
.ends
