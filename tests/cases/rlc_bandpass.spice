* second-order bandpass at 100.23 MHz as a stand-in for gmc_biquad: the drop across R of a series RLC driven by
* the inverted differential input, as the block inverts, so fc = 1 / (2 pi sqrt(L C)) and Q = sqrt(L / C) / R;
* the test sets R for Q = 10 or -10
.subckt gmc_biquad inp inn out1p out1n out2p out2n vddc vddq vss
Edrive drive vss inn inp 1
L1 drive mid 1u
C1 mid out1p 2.521417731195149p
R1 out1p vss {629.76366333860994 / rlc_q}
Rn out1n vss 1
Rl out2p vss 1
Rm out2n vss 1
Rc vddc vss 10k
Rq vddq vss 10k
.ends
