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

VDDC and VDDQ come from regulators with a step of knob_step = 2 mV, counted
in codes from vknob_min = 0.8 V. Code 260 is the 1.32 V ceiling.
``rubiq.tuning.tune`` first finds the continuous VDDC for fc and VDDQ for Q
inside the window [vknob_min, vdd] of the corner, by Newton steps on
(log fc, 1/Q) with alternating bisections where Newton would leave the window.
It then moves both knobs to codes as the tune bench does: the VDDC code
nearest fc, then the VDDQ code nearest Q at that VDDC, and both once more.
Each step takes the nearer of the two codes around the continuous root, or
the window edge where the root lies outside. A knob that runs out is reported
as not reached. ``rubiq predict`` prints the codes beside the volts.

Rules
-----

``rubiq check`` and ``rubiq size`` hold these rules at every corner of the
specification (tt, ss_cold, ff_hot, ss_hot), at the skewed sf and fs corners
(design review R12) and at the crossing corners of signoff/crossings.toml
(ss_cold_bcs, ff_hot_wcs, ff_cold):

=================  ===============================================================
rule               limit
=================  ===============================================================
fc_window          tuned VDDC at least 50 mV inside the knob window
q_window           tuned VDDQ at least 50 mV inside the knob window
vddc_spread        4 sigma of the tuned VDDC from finger mismatch under 50 mV
vddq_spread        4 sigma of the tuned VDDQ from finger mismatch under 50 mV
q_on_grid          Q between 8 and 12 at the tuned knob codes
t1_positive        T1 > 0 at the tuned point
t2_positive        T2 > 0 at the tuned point
a_cm_tuned         A_cm = gm3 gm4 / (G_cm1 G_cm2) at most 0.5 at the tuned point
a_cm_any_vddq      A_cm < 1 for VDDQ from 0 V to the ceiling in 0.1 V steps
power              at most 0.8 mW at the tuned supplies
gain               peak gain 0 to +2 dB at the tuned codes
cf_over_parasitic  Cf at least five times the device and wiring capacitance of a node
stable_at_floor    damping positive with VDDQ at the floor and VDDC at its fc point
=================  ===============================================================

The crossing ff_hot_floor holds both knobs at the 0.8 V floor, a window of one
point where nothing can be tuned. There the tool holds only t1_positive,
t2_positive, a positive damping and A_cm < 1 at that point.

``rubiq check`` prints "unstable" for every corner where no VDDQ in the
window damps the biquad, and for every corner where T1 or T2 is negative at
the tuned point (design review R24). A biquad whose node 1 is regenerative
on its own can tune to a damped response and still oscillate at power-up.

The mismatch spread takes the fitted gm sigma of one finger with every kit
term on, n independent fingers for each half and the average of the two
halves. The VDDQ spread is the sigma of T1 + T2 from the CM and GEN pairs over
its slope against VDDQ, and the VDDC spread is the sigma of sqrt(gm3 gm4) over
the slope of log fc against VDDC.

Search
------

``make size`` first fits every candidate unit finger at every fitted corner
(``rubiq fit --widths 0.3 0.4 0.5 --lengths 0.13 0.18 0.25``), then runs
``rubiq size``. The search variables and their ranges are:

=====================  ==============================================================
variable               range
=====================  ==============================================================
unit finger            0.3, 0.4 and 0.5 um NMOS, the PMOS twice as wide
core length            0.13, 0.18 and 0.25 um
control length         0.13, 0.18 and 0.25 um
gm1                    1 and 2 fingers
gm3 = gm4              every count whose peak gain, near Q gm1/gm3, lies in 0 to 2 dB
CM pairs               equal, from 0.7 gm3 to gm3 + 4 fingers
GEN pairs              from the CM count less 1 to the CM count plus 4, gen1 one above
                       gen2 or equal
Cf                     0.1 to 4 pF
=====================  ==============================================================

For each candidate the tool centres Cf so that the tuned VDDC leaves equal
room at the top of the window above the slowest corner and at the bottom
below the fastest, picks the GEN counts that centre VDDQ with both nodes
damped, centres Cf again, and then holds the candidate against every rule at
every corner. The area is that of the block drawn by ``rubiq layout``.

Candidates run in order of the least area each could reach (the least GEN
count and the least Cf of the search), and the search stops once that floor
lies above the least area already met, because no later candidate can be
smaller. The least-area candidate that meets every rule is written to
design/gmc_biquad.toml. ``rubiq size`` then prints every search variable of
the chosen design that sits on an edge of its range.

A target that no candidate can meet ends with every rule that failed, the
number of candidates it failed, and the best figure any candidate reached at
its worst corner. The design file is then left as it was.

The length matters most for the window. At L = 0.13 um the slow-cold inverter
at 1.27 V gives only 1.17 times the gm of the fast-hot inverter at 0.85 V,
while the cap corners alone take 1.2, so the VDDC window cannot cover the
corners. At 0.18 um the ratio is 1.41 and at 0.25 um it is 1.58
(single-finger ngspice operating points).

Power at ss_hot
---------------

At ss, 125 C and wcs caps the slow devices need VDDC near 1.2 V and draw more
current hot than cold. The block sized before that corner was a rule (0.5/1 um
finger, L = 0.25 um, gm3 = gm4 = 8, 3500 um2) is predicted at 1.093 mW there
and measured 1.094 mW (design review R17). Cf already sat on its floor at
ff_hot, and with gm1 at one finger the gain rule fixes gm3 = gm4 at 8 to 10
fingers, so power falls only if every finger carries less current.

Each lever was tried with the search above over every fitted corner, with
``rubiq size --fit build/rubiq/fit_size --jobs 7`` and the options named:

=============================================  ===========================================
lever                                          result at ss_hot
=============================================  ===========================================
previous design (``rubiq predict --design``    1.093 mW
with its sizes)
0.5/1 um finger, L 0.13 to 0.25 um for both    no candidate meets every rule; power fails
groups (``--widths 0.5 --gm1 1``)              206 of 216, and the lowest power at the
                                               worst corner of any candidate is 0.639 mW,
                                               from one that fails other rules
0.4/0.8 um finger (``--widths 0.4 --gm1 1``)   no candidate meets every rule; power fails
                                               165 of 216, lowest 0.502 mW, from one that
                                               fails other rules
0.3/0.6 um finger, with the 0.18 um lengths    meets every rule: 0.691 mW predicted
(the whole search)
gm1 of two fingers (the whole search)          none of the 108 two-finger candidates
                                               evaluated met every rule, and the rest lay
                                               above the chosen area
=============================================  ===========================================

The 0.3/0.6 um finger with the 0.18 um candidates meets the tool's 0.8 mW
with 0.11 mW to spare, so two levers were not needed and were not tried: a
gm1 finger narrower or longer than the unit, and a Cf floor re-derived from
the measured model error. The planning factor of five stays.

Result
------

``make size JOBS=7`` on this machine fitted three widths and three lengths at
the ten corners in 239 s and searched 2106 candidates in 32 min of wall time
(188 CPU-min on seven workers). It evaluated 756 of them, of which four met
every rule, and left out 1350 whose least area lay above the chosen one. On
two workers the search takes about 95 min, which is why it stays outside CI.
It chose:

=====================  =====================
parameter              value
=====================  =====================
unit finger            0.3 um NMOS, 0.6 um PMOS
core length            0.18 um
control length         0.18 um
gm1                    1 finger
gm3, gm4               9 fingers each
cm1, cm2               8 fingers each
gen1, gen2             9 fingers each
Cf                     0.5432 pF
laid-out area          2824 um2
=====================  =====================

The unit finger sits on the lower edge of its range, which is the least
contacted width of the kit (0.3 um), and gm1 on its lower edge of one finger.
No other variable sits on an edge.

``make predict`` on that design:

=============  =============  =============  =========  ======  =======  =====  ========  ==========  =========
corner         VDDC (code)    VDDQ (code)    fc         Q       gain     power  noise     dQ/dVDDQ    Q 8 to 12
=============  =============  =============  =========  ======  =======  =====  ========  ==========  =========
tt             1.082 (141)    1.070 (135)    99.821     10.530  1.39     0.419  484.0     0.681       3.5
ss_cold        1.258 (229)    1.240 (220)    100.265    9.530   0.53     0.471  432.7     0.610       3.2
ff_hot         0.862 (31)     0.860 (30)     99.835     9.528   0.51     0.370  622.8     0.509       3.8
ss_hot         1.194 (197)    1.182 (191)    100.234    9.685   0.66     0.691  575.4     0.422       4.7
sf             1.088 (144)    1.074 (137)    100.208    9.618   0.61     0.420  505.6     0.572       3.4
fs             1.076 (138)    1.064 (132)    100.153    10.244  1.15     0.417  490.8     0.630       3.5
ss_cold_bcs    1.212 (206)    1.196 (198)    99.660     9.614   0.61     0.333  465.1     0.713       2.7
ff_hot_wcs     0.924 (62)     0.924 (62)     99.910     10.167  1.07     0.530  559.4     0.494       4.3
ff_cold        0.970 (85)     0.958 (79)     100.022    9.763   0.74     0.273  456.2     0.738       2.7
=============  =============  =============  =========  ======  =======  =====  ========  ==========  =========

Supplies are in V, fc in MHz, gain in dB, power in mW, noise in uV at the
input, dQ/dVDDQ per mV, and the last column is the VDDQ span that holds Q
between 8 and 12, in knob steps. At ff_hot_floor (both knobs at 0.8 V) the
tool gives T1 = 27.3 uS, T2 = 24.0 uS and A_cm = 0.24, so the block is damped
there. ``rubiq check`` found every rule met. The tightest are the Cf ratio
at ff_cold (5.09 against 5) and ff_hot (5.12), and the windows at ss_cold and
ff_hot, which hold 12 mV of VDDC and 10 to 30 mV of VDDQ beyond their 50 mV
margins. The common-mode loop gain is 0.24 to 0.27 at the tuned points and
at most 0.50, with VDDQ = 0 V.

The Q knob is steep at these sizes. One 2 mV code moves Q by 0.42 to 0.74, and
Q stays between 8 and 12 over only 2.7 to 4.7 codes, fewer than the five that
the plan expects. The 0.3 um finger at L = 0.18 um needs a larger share of
GEN conductance for the same A_cm, and its gm follows the supply more
steeply. Tuning on the grid leaves Q within about half a code of 10 (9.45 to
10.53 at the four locked corners). The budget that the hold after tuning
needs is not a sizing rule yet.

Q error budget, in percent of Q, from ``make predict``:

=========  ======  ======  ===========  ============  ==================
corner     fit_gm  fit_go  capacitance  excess_phase  excess_phase_term
=========  ======  ======  ===========  ============  ==================
tt         0.84    0.10    0.24         0.04          3.6
ss_cold    1.20    0.14    0.20         0.03          3.0
ff_hot     0.54    0.04    0.24         0.04          3.5
ss_hot     0.58    0.06    0.20         0.03          3.1
=========  ======  ======  ===========  ============  ==================

fit_gm and fit_go are the worst gaps between table lookup and a direct
ngspice run within 50 mV of the tuned supplies, applied to the GEN gm and to
every output conductance. capacitance takes the wiring estimate half as large
again and the device capacitance 5% larger. The excess-phase term itself moves
Q by about 3%, and the model holds it, so its budget share is 1% of the term,
the accuracy of the fitted capacitances.

Against the extracted netlist
-----------------------------

The bench ``model`` (``rubiq bench model``) sets the knob codes that ``rubiq
predict`` gave for the corner on the extracted block and measures fc and signed
Q from an AC run from 40 to 250 MHz in 25 kHz steps. ``signoff run
signoff/gmc_biquad.toml`` gave:

=========  ==========  ======  ============  ===========
corner     fc          Q       fc_error_pct  q_error_pct
=========  ==========  ======  ============  ===========
tt         99.250      10.456  0.572         0.706
ss_cold    99.750      9.445   0.513         0.890
ff_hot     99.175      9.459   0.661         0.718
ss_hot     99.625      9.622   0.608         0.645
=========  ==========  ======  ============  ===========

The fc error grew from 0.05% at the previous sizes to about 0.6%, because the
wiring estimate scales the first layout by block width, while the narrower
finger changed the row heights.
