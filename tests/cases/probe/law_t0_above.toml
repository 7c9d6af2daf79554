# The committed design with its law's highest tuning temperature moved just above 125 C.

[gmc_biquad]
wn = 0.3
wp = 0.6
length_core = 0.25
length_control = 0.25
cf = 4.78e-13

[gmc_biquad.fingers]
gm1 = 1
gm3 = 9
gm4 = 9
cm1 = 6
cm2 = 6
gen1 = 7
gen2 = 6

[gmc_biquad.target]
# the centre frequency in Hz and the Q that every command reads
fc = 1e+08
q = 10

[gmc_biquad.hold]
# knob temperature law, chosen by rubiq hold: at each tuning temperature t0 (C) and process, the
# tool's tuned codes, kc and kq in V/C, and fc (Hz) and 1/Q per code of VDDC and of VDDQ
entries = [
  {t0 = -40, process = "ff_bcs", code_c = 72, code_q = 66, kc = -3.5336e-04, kq = -3.2091e-04, fc_per_code = [7.90650e+05, 4.94810e+03], inverse_q_per_code = [9.06362e-03, -9.32868e-03]},
  {t0 = -40, process = "fs_typ", code_c = 140, code_q = 133, kc = -2.1104e-04, kq = -1.8756e-04, fc_per_code = [7.29862e+05, 1.10110e+04], inverse_q_per_code = [8.24035e-03, -8.52266e-03]},
  {t0 = -40, process = "tt_typ", code_c = 146, code_q = 139, kc = -2.3140e-04, kq = -2.1011e-04, fc_per_code = [7.23672e+05, 6.39804e+03], inverse_q_per_code = [8.28055e-03, -8.55670e-03]},
  {t0 = -40, process = "sf_typ", code_c = 150, code_q = 143, kc = -2.4584e-04, kq = -2.2630e-04, fc_per_code = [7.29440e+05, 5.32998e+03], inverse_q_per_code = [8.38653e-03, -8.66536e-03]},
  {t0 = -40, process = "ss_wcs", code_c = 217, code_q = 208, kc = -7.4246e-05, kq = -7.0728e-05, fc_per_code = [6.57502e+05, 3.21945e+03], inverse_q_per_code = [7.49538e-03, -7.82402e-03]},
  {t0 = -15, process = "ff_bcs", code_c = 68, code_q = 63, kc = -3.5918e-04, kq = -3.1685e-04, fc_per_code = [7.48610e+05, 1.07474e+04], inverse_q_per_code = [8.54254e-03, -8.68329e-03]},
  {t0 = -15, process = "fs_typ", code_c = 138, code_q = 131, kc = -2.1144e-04, kq = -1.8068e-04, fc_per_code = [6.79118e+05, 8.37449e+03], inverse_q_per_code = [7.61417e-03, -7.78138e-03]},
  {t0 = -15, process = "tt_typ", code_c = 143, code_q = 136, kc = -2.3444e-04, kq = -2.0706e-04, fc_per_code = [6.82405e+05, 9.16490e+03], inverse_q_per_code = [7.71774e-03, -7.95731e-03]},
  {t0 = -15, process = "sf_typ", code_c = 147, code_q = 140, kc = -2.4874e-04, kq = -2.2307e-04, fc_per_code = [6.77220e+05, 3.97248e+03], inverse_q_per_code = [7.83470e-03, -8.08838e-03]},
  {t0 = -15, process = "ss_wcs", code_c = 216, code_q = 207, kc = -7.5249e-05, kq = -6.4816e-05, fc_per_code = [6.24109e+05, 6.22189e+03], inverse_q_per_code = [7.04898e-03, -7.34196e-03]},
  {t0 = 10, process = "ff_bcs", code_c = 63, code_q = 58, kc = -3.6077e-04, kq = -3.0337e-04, fc_per_code = [7.15917e+05, 6.69904e+03], inverse_q_per_code = [8.21954e-03, -8.33421e-03]},
  {t0 = 10, process = "fs_typ", code_c = 135, code_q = 129, kc = -2.1031e-04, kq = -1.5779e-04, fc_per_code = [6.36332e+05, 1.12511e+04], inverse_q_per_code = [7.15610e-03, -7.24103e-03]},
  {t0 = 10, process = "tt_typ", code_c = 140, code_q = 134, kc = -2.3250e-04, kq = -1.8534e-04, fc_per_code = [6.36763e+05, 7.24103e+03], inverse_q_per_code = [7.33493e-03, -7.48835e-03]},
  {t0 = 10, process = "sf_typ", code_c = 143, code_q = 136, kc = -2.5056e-04, kq = -2.1129e-04, fc_per_code = [6.34568e+05, 4.86274e+03], inverse_q_per_code = [7.34931e-03, -7.61573e-03]},
  {t0 = 10, process = "ss_wcs", code_c = 215, code_q = 207, kc = -7.3124e-05, kq = -4.0876e-05, fc_per_code = [5.78116e+05, 5.31665e+03], inverse_q_per_code = [6.61965e-03, -6.76152e-03]},
  {t0 = 35, process = "ff_bcs", code_c = 59, code_q = 55, kc = -3.5564e-04, kq = -2.7376e-04, fc_per_code = [6.57269e+05, 4.35880e+03], inverse_q_per_code = [7.68985e-03, -7.76896e-03]},
  {t0 = 35, process = "fs_typ", code_c = 132, code_q = 127, kc = -2.0420e-04, kq = -1.2872e-04, fc_per_code = [5.85678e+05, 8.75938e+03], inverse_q_per_code = [6.74757e-03, -6.80321e-03]},
  {t0 = 35, process = "tt_typ", code_c = 137, code_q = 131, kc = -2.2306e-04, kq = -1.6013e-04, fc_per_code = [6.00433e+05, 5.67778e+03], inverse_q_per_code = [6.89551e-03, -6.98108e-03]},
  {t0 = 35, process = "sf_typ", code_c = 140, code_q = 134, kc = -2.4242e-04, kq = -1.8431e-04, fc_per_code = [5.96978e+05, 2.04877e+03], inverse_q_per_code = [7.03506e-03, -7.17431e-03]},
  {t0 = 35, process = "ss_wcs", code_c = 214, code_q = 206, kc = -6.0537e-05, kq = -1.1954e-05, fc_per_code = [5.39824e+05, 4.54247e+03], inverse_q_per_code = [6.18838e-03, -6.28009e-03]},
  {t0 = 60, process = "ff_bcs", code_c = 54, code_q = 52, kc = -3.5002e-04, kq = -2.3702e-04, fc_per_code = [6.18052e+05, 5.22570e+03], inverse_q_per_code = [7.35993e-03, -7.33852e-03]},
  {t0 = 60, process = "fs_typ", code_c = 130, code_q = 126, kc = -1.8365e-04, kq = -8.1649e-05, fc_per_code = [5.50018e+05, 9.57615e+03], inverse_q_per_code = [6.35162e-03, -6.39565e-03]},
  {t0 = 60, process = "tt_typ", code_c = 134, code_q = 129, kc = -2.1096e-04, kq = -1.2438e-04, fc_per_code = [5.52702e+05, 3.24549e+03], inverse_q_per_code = [6.49861e-03, -6.55079e-03]},
  {t0 = 60, process = "sf_typ", code_c = 137, code_q = 132, kc = -2.2613e-04, kq = -1.4695e-04, fc_per_code = [5.61741e+05, 1.61891e+03], inverse_q_per_code = [6.67373e-03, -6.74297e-03]},
  {t0 = 60, process = "ss_wcs", code_c = 213, code_q = 206, kc = -3.9456e-05, kq = 3.0965e-05, fc_per_code = [5.04762e+05, 3.69866e+03], inverse_q_per_code = [5.86461e-03, -5.91185e-03]},
  {t0 = 85, process = "ff_bcs", code_c = 50, code_q = 49, kc = -3.3020e-04, kq = -1.8515e-04, fc_per_code = [5.75209e+05, 1.42888e+02], inverse_q_per_code = [6.97460e-03, -6.85958e-03]},
  {t0 = 85, process = "fs_typ", code_c = 128, code_q = 125, kc = -1.6041e-04, kq = -2.7853e-05, fc_per_code = [5.09122e+05, 6.10042e+03], inverse_q_per_code = [5.99917e-03, -6.00457e-03]},
  {t0 = 85, process = "tt_typ", code_c = 132, code_q = 129, kc = -1.8551e-04, kq = -6.6268e-05, fc_per_code = [5.16220e+05, 5.28579e+03], inverse_q_per_code = [6.15128e-03, -6.18251e-03]},
  {t0 = 85, process = "sf_typ", code_c = 135, code_q = 131, kc = -2.0324e-04, kq = -9.8641e-05, fc_per_code = [5.19500e+05, -8.28853e+02], inverse_q_per_code = [6.27613e-03, -6.32340e-03]},
  {t0 = 85, process = "ss_wcs", code_c = 213, code_q = 207, kc = -8.8609e-06, kq = 8.5067e-05, fc_per_code = [4.67003e+05, 1.45082e+03], inverse_q_per_code = [5.53706e-03, -5.58342e-03]},
  {t0 = 110, process = "ff_bcs", code_c = 46, code_q = 47, kc = -3.1697e-04, kq = -1.3829e-04, fc_per_code = [5.29188e+05, -2.26463e+03], inverse_q_per_code = [6.59268e-03, -6.44206e-03]},
  {t0 = 110, process = "fs_typ", code_c = 126, code_q = 125, kc = -1.3720e-04, kq = 2.3860e-05, fc_per_code = [4.79322e+05, 1.22284e+03], inverse_q_per_code = [5.80932e-03, -5.70069e-03]},
  {t0 = 110, process = "tt_typ", code_c = 130, code_q = 128, kc = -1.6241e-04, kq = -2.0376e-05, fc_per_code = [4.78359e+05, 1.98236e+03], inverse_q_per_code = [5.78513e-03, -5.80730e-03]},
  {t0 = 110, process = "sf_typ", code_c = 132, code_q = 129, kc = -1.8934e-04, kq = -6.4267e-05, fc_per_code = [4.78155e+05, -3.34912e+03], inverse_q_per_code = [5.90219e-03, -5.92648e-03]},
  {t0 = 110, process = "ss_wcs", code_c = 213, code_q = 208, kc = 1.6773e-05, kq = 1.2986e-04, fc_per_code = [4.33258e+05, -7.41389e+02], inverse_q_per_code = [5.24101e-03, -5.24192e-03]},
  {t0 = 125.5, process = "ff_bcs", code_c = 44, code_q = 47, kc = -3.0921e-04, kq = -1.0707e-04, fc_per_code = [5.17869e+05, -4.11146e+03], inverse_q_per_code = [6.51400e-03, -6.26812e-03]},
  {t0 = 125.5, process = "fs_typ", code_c = 125, code_q = 126, kc = -1.2591e-04, kq = 5.7024e-05, fc_per_code = [4.56273e+05, 6.73648e+02], inverse_q_per_code = [5.65015e-03, -5.47696e-03]},
  {t0 = 125.5, process = "tt_typ", code_c = 128, code_q = 128, kc = -1.5831e-04, kq = 3.1676e-06, fc_per_code = [4.61563e+05, -9.43927e+02], inverse_q_per_code = [5.72403e-03, -5.60100e-03]},
  {t0 = 125.5, process = "sf_typ", code_c = 131, code_q = 130, kc = -1.7917e-04, kq = -3.4575e-05, fc_per_code = [4.62199e+05, -5.63887e+03], inverse_q_per_code = [5.82063e-03, -5.77407e-03]},
  {t0 = 125.5, process = "ss_wcs", code_c = 213, code_q = 209, kc = 3.1355e-05, kq = 1.5890e-04, fc_per_code = [4.14154e+05, -1.69276e+03], inverse_q_per_code = [5.03600e-03, -4.99025e-03]},
]
