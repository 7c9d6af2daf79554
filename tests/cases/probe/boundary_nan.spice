* extracted wiring of gmc_biquad with the capacitance on out1n at nan
.subckt gmc_biquad inp inn out1p out1n out2p out2n vddc vddq vss
C0 out1p vss 2f
C1 out1n vss nan
C2 out1p out2n 0.5f
.ends
