Biquad model and sizing
=======================

The sizing tool holds the whole biquad as two half-circuit nodes. At each
corner it solves both node common modes from the fitted large-signal currents,
builds the conductance matrix G and capacitance matrix C of the two nodes
(doc/model.rst), and takes the centre frequency, Q and gain from the response
of that model, measured as the benches measure the extracted block: the peak
of the magnitude, and Q signed by the slope of the unwrapped phase at the peak.
The gate-drain terms of gm3 and gm4 in C carry the excess phase of the
transconductors, so the planning form 1/Q_H = 1/Q - 2 w0/wB is held by the
model and not added to it.

Node capacitance is 2 Cf scaled by the corner's cap setting (cap_carea 0.9,
1.0 and 1.1 times 1.5 fF/um2, the 40 aF/um edge term unscaled), the fitted
device capacitances at each inverter's bias, and a wiring estimate. The
estimate scales the wiring of the first extracted layout (``signoff run`` on
the fixed starting point, 52.8 um wide) with the block width: 10.5 fF of p-n
coupling and 12.1 fF to the rest for each node.

Tuning
------

``rubiq.tuning.tune`` finds VDDC for fc and VDDQ for Q inside the knob window
[vknob_min, vdd] of the corner, by Newton steps on (log fc, 1/Q) with
alternating bisections where Newton would leave the window. A knob that runs
out is reported as not reached.

Rules
-----

``rubiq check`` and ``rubiq size`` hold these rules at every corner of the
specification and at the skewed sf and fs corners (design review R12):

=================  ===============================================================
rule               limit
=================  ===============================================================
fc_window          tuned VDDC at least 50 mV inside the knob window
q_window           tuned VDDQ at least 50 mV inside the knob window
vddc_spread        4 sigma of the tuned VDDC from finger mismatch under 50 mV
vddq_spread        4 sigma of the tuned VDDQ from finger mismatch under 50 mV
t1_positive        T1 > 0 at the tuned point
t2_positive        T2 > 0 at the tuned point
a_cm_tuned         A_cm = gm3 gm4 / (G_cm1 G_cm2) at most 0.5 at the tuned point
a_cm_any_vddq      A_cm < 1 for VDDQ from 0 V to the ceiling in 0.1 V steps
power              at most 0.8 mW at the tuned supplies
gain               peak gain 0 to +2 dB
cf_over_parasitic  Cf at least five times the device and wiring capacitance of a node
stable_at_floor    damping positive with VDDQ at the floor and VDDC at its fc point
=================  ===============================================================

The mismatch spread takes the fitted gm sigma of one finger with every kit
term on, n independent fingers for each half and the average of the two
halves. The VDDQ spread is the sigma of T1 + T2 from the CM and GEN pairs over
its slope against VDDQ, and the VDDC spread is the sigma of sqrt(gm3 gm4) over
the slope of log fc against VDDC.

Search
------

``rubiq size`` (``make size``) first fits every candidate length. The peak
gain is close to Q gm1/gm3, so the gain band fixes gm3 = gm4 at 8 to 10 unit
fingers for gm1 = 1. For each core length (0.18, 0.25 um), control length
(0.13, 0.18, 0.25 um), gm3 and CM count from 0.7 gm3 to gm3 + 2, the tool
centres Cf so that the slow-cold and fast-hot corners sit equally far inside
the VDDC window, picks the GEN counts that centre VDDQ with both nodes damped,
centres Cf again, and then holds the candidate against every rule at every
corner. The area is that of the block drawn by ``rubiq layout``. The
least-area candidate that meets every rule is written to
design/gmc_biquad.toml. A target that no candidate can meet ends with the
rule that failed, and the design file is left as it was.

The length matters most. At L = 0.13 um the slow-cold inverter at 1.27 V
gives only 1.17 times the gm of the fast-hot inverter at 0.85 V, while the cap
corners alone take 1.2, so the VDDC window cannot cover the corners. At
0.18 um the ratio is 1.41 and at 0.25 um it is 1.58 (single-finger ngspice
operating points).

Result
------

``make size`` on this machine (fit of three lengths in 78 s on five workers,
108 candidates, 30 of which met every rule) chose:

=====================  =====================
parameter              value
=====================  =====================
unit finger            0.5 um NMOS, 1 um PMOS
core length            0.25 um
control length         0.25 um
gm1                    1 finger
gm3, gm4               8 fingers each
cm1, cm2               6 fingers each
gen1, gen2             6 fingers each
Cf                     0.7525 pF
laid-out area          3500 um2
=====================  =====================

``make predict`` on that design:

=========  =======  =======  =========  ======  ===========  =====  ==========  ================
corner     VDDC     VDDQ     fc         Q       gain         power  noise       sigma VDDC/VDDQ
=========  =======  =======  =========  ======  ===========  =====  ==========  ================
tt         1.0743   1.0979   99.999     9.978   1.90 dB      0.597  356.9 uV    1.78 / 3.65 mV
ss_cold    1.2230   1.2370   99.999     9.977   1.91 dB      0.646  302.1 uV    2.38 / 4.87 mV
ff_hot     0.8968   0.9413   99.999     9.978   1.91 dB      0.578  438.6 uV    1.27 / 2.52 mV
sf         1.0789   1.1010   99.999     9.978   1.91 dB      0.598  356.7 uV    1.72 / 3.48 mV
fs         1.0679   1.0925   99.999     9.978   1.90 dB      0.593  356.8 uV    1.76 / 3.75 mV
=========  =======  =======  =========  ======  ===========  =====  ==========  ================

Supplies are in V, fc in MHz and power in mW. ``rubiq check`` found every
rule met. The tightest are the Cf ratio at ff_hot (5.04 against 5) and the
VDDC window, which holds 47 mV beyond its 50 mV margin at both ss_cold
(1.223 V) and ff_hot (0.897 V). The common-mode loop gain is 0.34 to 0.39 at the tuned
points and at most 0.71, with VDDQ = 0 V.

The Q knob is steep. dQ/dVDDQ is 330 to 410 per volt, and Q stays between 8
and 12 over 10.4 mV of VDDQ at ss_cold and 12.8 mV at ff_hot, so the VDDQ
regulator needs a step of a few millivolts at most.

Q error budget, in percent of Q, from ``make predict``:

=========  ======  ======  ===========  ============  ==================
corner     fit_gm  fit_go  capacitance  excess_phase  excess_phase_term
=========  ======  ======  ===========  ============  ==================
tt         0.53    0.06    0.42         0.06          6.3
ss_cold    0.80    0.08    0.38         0.06          5.9
ff_hot     0.52    0.01    0.47         0.07          6.9
=========  ======  ======  ===========  ============  ==================

fit_gm and fit_go are the worst gaps between table lookup and a direct
ngspice run within 50 mV of the tuned supplies, applied to the GEN gm and to
every output conductance. capacitance takes the wiring estimate half as large
again and the device capacitance 5% larger. The excess-phase term itself moves
Q by about 6%, and the model holds it, so its budget share is 1% of the term,
the accuracy of the fitted capacitances.

Against the extracted netlist
-----------------------------

The bench ``model`` (``rubiq bench model``) sets the supplies that ``rubiq
predict`` gave for the corner on the extracted block and measures fc and signed
Q from an AC run from 40 to 250 MHz in 25 kHz steps. ``signoff run
signoff/gmc_biquad.toml`` gave:

=========  ==========  ======  ============  ===========
corner     fc          Q       fc_error_pct  q_error_pct
=========  ==========  ======  ============  ===========
tt         100.050     9.884   0.051         0.943
ss_cold    100.050     9.868   0.051         1.096
ff_hot     100.025     9.872   0.026         1.066
=========  ==========  ======  ============  ===========

The extracted wiring of the sized block (``rubiq wiring`` on that netlist)
is 37.3, 43.3, 39.1 and 38.7 fF on out1p, out1n, out2p and out2n.
