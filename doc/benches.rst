Tuning and power-up benches
===========================

The block is tuned per die at power-up, so every corner and every mismatch
sample is tuned by the bench before it is judged. Both benches are plain
ngspice decks on the extracted block and share one testbench,
benches/tuning.inc.

=========================  ==========================================================
part                       description
=========================  ==========================================================
supplies                   VDDC and VDDQ from ideal sources set on the knob grid; a
                           0 V source in series with the block's VDDC measures its
                           current apart from the testbench
input common mode          a self-biased replica of one core finger on VDDC
                           (build/netlist/testbench.spice, written from the design
                           file by ``rubiq netlist``), so it follows the tuned supply
input                      0.5 V AC on each input in antiphase; a 20 mV differential
                           kick of 5 ns at 300 ns for the transients
tuning                     knob codes from vknob_min in steps of knob_step (2 mV,
                           codes 0 to 260); four passes: the VDDC code on fc with
                           VDDQ on the same code, the VDDQ code on Q, the VDDC code
                           on fc, the VDDQ code on Q
measurement                an operating point, the response at 100 kHz, then AC from
                           30 to 300 MHz at 400 points a decade; fc is the geometric
                           mean of the -3 dB points and the magnitude of Q is fc
                           over their distance
sign of Q                  the continuous phase (cph) at 0.5% either side of fc; a
                           rising phase is a right-half-plane pole pair and makes Q
                           negative ("Analysis and Design of Inverter-Type Gm-C
                           Bandpass Filter", section 3.2)
=========================  ==========================================================

Each pass bisects the codes of one knob with the other held. It then takes the
nearer of the two codes around the target (by |fc - 100 MHz| or |Q - 10|), or
the code at the window edge where the target lies outside the window. The
bench prints the codes as vddc_code and vddq_code beside the volts, and
q_tuned and fc_reach are judged at the codes the search ends on. On a
behavioural stand-in with the measured steepness (tests/test_benches.py) the
search ends on the nearest code, takes the last code of the window and the
floor where the root lies just beyond them, and ends outside Q 8 to 12 where
one code moves 1/Q by more than the whole band.

The printed figures are checked on a stand-in whose answers are known in
closed form. Node 2 of that block is lossless and node 1 holds all the
damping, so node 1 is an exact second-order bandpass (fc = gm / 2 pi C,
Q = gm / 2 T). The committed benches/tune.sp runs with the stand-in as its
testbench, set so that the VDDC window cannot reach 100 MHz. At 90 MHz on the
top code it printed fc_error_pct 9.9996 and at 106 MHz on code 0 it printed
6.0, which shows the error is taken against the target and not the measured
fc (11.1 and 5.66). tuning.inc read Q 2.9994 against 2.9995 by hand with the
Q knob at the ceiling, and -3.9992 against -3.9993 at the floor. The model
bench takes both errors against the prediction and keeps the sign of Q: a
block at Q -10 against a prediction of 10 reads q_error_pct 200. The
power-up measurement reports the worse supply order, with either order the
worse one, on a stand-in whose ringing, drift and held output are 1.6 times
larger after one order than after the other.

A node latched at DC and a real right-half-plane pole both read as a heavily
damped filter in the AC magnitude, with a small positive Q from the phase
slope (design review R26). The bench therefore also counts Q as negative where
the operating point holds either node more than 100 mV off balance, or where
the response at 100 kHz does not invert. The constant term of the
characteristic polynomial, T1 T2 + gm3 gm4, is then negative, and the block
latches at power-up.

A filter with no stable setting in the window drives the VDDQ search to the
floor, where the last VDDC pass puts fc on target. The bench then reports that
setting with its negative Q, and the power-up bench runs its transients there,
so an unstable block is judged and never voided.

The power-up part, benches/powerup.inc, ramps both supplies from 0 V in
100 ns, once with VDDC first and VDDQ 50 ns later and once the other way round,
and runs each transient to 1 us. ringing_mv is the largest differential
peak-to-peak at either node between 0.8 and 1 us over both orders, and
cm_shift_mv the largest distance of a node common mode at 1 us from its value
in the operating point at the tuned supplies. latch_mv is the largest
differential output held at either node at 1 us, because a block whose node
latches rings no longer (design review R14). The project's own rows no_latch
and no_latch_mc hold it under 100 mV at every corner and sample.
tests/test_benches.py runs that measurement on stand-in sources with known
ringing, drift and held output on both sides of the limits. A block that
settles well rings at a few nanovolts, so the three figures are listed in the
bench's as_printed and signoff judges them as printed (design review R25).

Where the response has no -3 dB band inside the sweep (real poles, or a
strongly negative damping), fc is taken at the magnitude peak and Q from the
phase slope alone, Q = -(fc / 2) dphi/df, and the measures flo and fhi are
listed as may_fail.

Results
-------

``signoff run signoff/gmc_biquad.toml`` on the sized design (0.3/0.6 um finger
at L = 0.25 um), extracted with wire resistance, gave:

=========  =============  =============  ========  ======  =======  ========  ===========  ===========
corner     VDDC (code)    VDDQ (code)    fc error  Q       power    gain      ringing      CM shift
=========  =============  =============  ========  ======  =======  ========  ===========  ===========
tt         1.076 (138)    1.066 (133)    0.208%    10.236  0.370    1.17 dB   2.0e-6 mV    0.0004 mV
ss_cold    1.234 (217)    1.218 (209)    0.247%    10.078  0.402    1.04 dB   1.6e-6 mV    1e-13 mV
ff_hot     0.888 (44)     0.894 (47)     0.209%    9.744   0.355    0.74 dB   1.3e-6 mV    0.0003 mV
ss_hot     1.230 (215)    1.224 (212)    0.051%    9.937   0.671    0.91 dB   1.4e-6 mV    0.0005 mV
=========  =============  =============  ========  ======  =======  ========  ===========  ===========

Supplies are in V and power in mW. The bench ends on the tool's codes at
ff_hot, one VDDQ code above them at tt and ss_cold, and two VDDC and three
VDDQ codes above them at ss_hot (doc/sizing.rst). Q lies within half a code
of 10, which at these sizes is 0.1 to 0.3 of Q.

Over the 30 mismatch samples at tt of the same run every sample tuned to Q
between 9.66 and 10.33 and settled, with ringing under 3.5e-6 mV, a
common-mode shift under 0.0005 mV and a held differential output of 1.4 to
17.0 mV. The tuned VDDC ranged from 1.070 to 1.084 V (sigma 2.7 mV) and VDDQ
from 1.058 to 1.078 V (sigma 4.9 mV). The tool now predicts sigmas of 2.8 and
6.3 mV, and 60 samples of the same bench gave 2.7 and 5.9 mV (doc/sizing.rst).
Four sigma of the measured spread is 11 and 20 mV, inside the 50 mV margins.

Hold after tuning
-----------------

The block is tuned once at a die temperature T0, and the tuning controller
then moves both knobs with the die temperature by the law of
design/gmc_biquad.toml, rounded to the nearest code:

    VDDC(T) = VDDC(T0) + kc (T - T0),   VDDQ(T) = VDDQ(T0) + kq (T - T0)

kc and kq are piecewise linear in the VDDC code tuned at T0, the same for
every die (design review R15). **The tuning controller must retune once the die
temperature has moved by hold_c = 25 C since the last tuning.** The law holds
Q only over that range; over the whole temperature range it does not (below).

``rubiq hold --write`` chose the law from the model with the fits between the
corners (doc/sizing.rst):

=============  ========  ========  ========
VDDC code      44        138       215
=============  ========  ========  ========
kc, mV/C       -0.306    -0.227    -0.053
kq, mV/C       -0.106    -0.169    -0.008
=============  ========  ========  ========

straight between the nodes and flat beyond them. The nodes are the codes that
the tool tunes to at ff_hot, tt and, for both slow corners, their mean.

The bench ``hold`` (``rubiq bench hold``, run by signoff at the four locked
corners without mismatch samples) does this at each corner:

* It tunes the extracted block at the corner temperature with
  benches/tuning.inc, as the tune bench does, and reads that temperature back
  from the deck with ``temper``.
* It lists the temperatures where the law moves either knob by one code
  inside T0 +- hold_c (clamped to -40 C to 125 C), and measures the AC response
  at both ends and on both sides of every code step (design review R16): one
  deck, the models re-run at each temperature with ``option temp``, 50 to
  200 MHz at 500 points a decade. Q is signed by the phase slope at the peak,
  as in the model bench, and a node held more than 100 mV off balance makes Q
  negative, as in the tune bench.
* It runs the kicked transient of the power-up bench (20 mV for 5 ns at
  300 ns, 1 us) from the held operating point at both ends and at the point
  whose 1/Q lies farthest from 1/10, and takes the differential peak-to-peak
  from 0.8 to 1 us.
* It prints hold.q_min, hold.q_max, hold.fc_error_pct and hold.ringing_mv, and
  each point's temperature, knob voltages, fc and Q.

The search of the points is tested on a stand-in sawtooth whose peak lies
between two of five evenly spaced temperatures (tests/test_hold.py).

``.ci/run`` on a clean clone of the previous revision (commit 3fe782b, the
same law, AC at 1000 points a decade; at 500 points a decade a run at tt of
this revision read Q 9.56 to 10.84):

=========  ============  ===========  ============  ======  ==============  ==============  =========  ==========
corner     T0, range C   codes C/Q    kc, kq mV/C   points  Q bench         Q tool          fc error   ringing
=========  ============  ===========  ============  ======  ==============  ==============  =========  ==========
tt         27, 2 to 52   138 / 133    -0.23, -0.17  22      9.58 to 10.89   9.34 to 10.56   0.47%      5.6e-6 mV
ss_cold    -40, to -15   217 / 209    -0.05, -0.01  4       9.99 to 10.80   9.78 to 10.52   0.47%      4.8e-6 mV
ff_hot     125, 100 to   44 / 47      -0.31, -0.11  12      9.26 to 10.42   9.59 to 10.76   0.47%      9.4e-7 mV
ss_hot     125, 100 to   215 / 212    -0.05, -0.01  4       9.90 to 10.63   9.86 to 10.48   0.69%      3.5e-6 mV
=========  ============  ===========  ============  ======  ==============  ==============  =========  ==========

Q tool is the band that ``rubiq hold`` predicts at the same law, from the
codes the tool tunes to (tt and ss_cold one VDDQ code lower, ss_hot two VDDC
and three VDDQ codes lower than the bench). Every hold row is met, with Q at
least 1.1 inside 8 to 12.

At one point the tool's dQ/dT with both knobs held was compared with ngspice
(tests/test_hold.py: tt, the tool's tuned codes, schematic netlist without
wiring, 25 C and 29 C): -0.0158 per C from the model against -0.0166 per C
from ngspice.

Over the whole range
^^^^^^^^^^^^^^^^^^^^

The same bench, from the same tuning, takes the block over the whole -40 C
to 125 C range on the law, as if the controller never retuned, with the same
points and kicks, and prints those figures with the prefix wide_ for the
project's stretch rows q_wide_low, q_wide_high and no_oscillation_wide. The ff case that oscillated before the
law (tuned at 125 C, Q -256 at 27 C with the supplies held, design review
R32) is now damped over the whole range. From the CI run of the previous
revision, where a bench of its own (hold_wide) measured the whole range at
1000 points a decade:

=========  ======  ================  ===============  =========  ==========  ==========================
corner     points  Q bench           Q tool           fc error   ringing     lowest Q, highest Q (tool)
=========  ======  ================  ===============  =========  ==========  ==========================
tt         68      8.62 to 10.89     8.59 to 10.53    1.15%      8.0e-7 mV   117.5 C, 32.5 C
ss_cold    12      8.99 to 11.13     8.97 to 10.89    0.70%      1.6e-6 mV   125 C, 17.5 C
ff_hot     70      5.34 to 10.42     5.83 to 10.41    2.73%      9.4e-7 mV   -40 C, 110 C
ss_hot     12      9.90 to 12.70     9.86 to 12.06    1.62%      3.4e-5 mV   125 C, 40 C
=========  ======  ================  ===============  =========  ==========  ==========================

Q tool is what ``rubiq hold`` prints for the datasheet. Every kick settles,
but Q leaves 8 to 12 at ff_hot when cold and at ss_hot, so the stretch rows
q_wide_low and q_wide_high miss and the controller must retune within
hold_c. The ringing figures are listed in the bench's as_printed, as
the startup bench's are.

Noise
-----

The noise bench (``rubiq bench noise``) tunes the extracted block with
benches/tuning.inc, as the tune bench does, and then runs AC and .noise from
the differential input to v(out1p, out1n) at 201 points over fc +- 0.75 fc/Q
around the tuned fc. The in-band input-referred noise is the output noise
density divided by the squared gain at each frequency, integrated between the
-3 dB points of that gain. A node-1 source is then referred by 1/gm1 at every
frequency, as in the derivation of "Analysis and Design of Inverter-Type Gm-C
Bandpass Filter", section 3.3, and the tool integrates the same way
(doc/sizing.rst). model_error_pct is the distance of the tool's figure, taken
with the corner's fit and the wiring estimate at the supplies the bench tuned
to, from the bench figure, as a share of the bench figure. On a behavioural
stand-in with two noisy resistors the bench deck read 20.58 uVrms, the hand
value (tests/test_noise.py).

=========  ==========  ======  =====  ===============  ==========  ===========
corner     codes C/Q   fc      Q      band, MHz        noise, uV   model error
=========  ==========  ======  =====  ===============  ==========  ===========
tt         138 / 133   99.79   10.25  95.04 to 104.78  460.5       3.30%
ss_cold    217 / 209   99.75   10.09  94.93 to 104.82  394.6       3.67%
ff_hot     44 / 47     99.79   9.75   94.80 to 105.03  579.3       2.57%
ss_hot     215 / 212   100.05  9.95   95.15 to 105.20  536.1       3.13%
=========  ==========  ======  =====  ===============  ==========  ===========

The noise row (500 uVrms, a stretch row) misses at ff_hot and ss_hot, and
noise_model (10%) is met at every corner. The tool reads 2.6 to 3.7% low on
the extracted block, because the wire resistance lowers Q by about 4% and
widens the band, and because the wire resistors add noise of their own
(60 uVrms of the 460 at tt in one .noise run with each element's
contribution). The noise and model error columns are those of the CI run of
commit 06264d9 (``signoff run signoff/gmc_biquad.toml``), and the codes,
band and Q come from runs of the bench on the same extracted netlist. One run
takes about 24 s of CPU, nearly all of it the tuning.

Two-tone IIP3
-------------

The IIP3 bench (``rubiq bench iip3``) tunes the extracted block as the tune
bench does, then drives two equal tones at 98.33 and 101.67 MHz (fc - BW/6
and fc + BW/6 of the 100 MHz target) around the replica's input common mode,
at 10 mV and then 20 mV differential peak per tone. The IM3 products fall on
95 and 105 MHz, at the band edges. Each transient runs at a fixed 0.3 ns step,
settles for 400 ns (12 time constants) and is sampled over the next 600 ns.
Every tone and every odd-order product lies on a 1.667 MHz bin, so the
rectangular window has no leakage, and the samples are taken as written,
because linear interpolation over uneven steps raised the floor from -163 to
-149 dBV. The worse tone and the worse product at each drive are extrapolated
with slopes of 1 and 3 dB/dB to iip3_dbv. A run fails, and prints no figure,
if either product rises more than 0.5 dB/dB away from 3, stands less than
20 dB above the largest empty bin around the band, or has a sample off the
fixed grid.

The Newton tolerance must be tight (reltol 1e-5, with trtol 1000 so that the
step is never cut). At reltol 1e-4 the IM3 of a cubic stand-in at -80 dBc
read 0.3 dB low, while the empty bins showed nothing. Cubic stand-ins with an
IIP3 of 0 and -10.79 dBV read -0.011 and -10.754 dBV (tests/test_iip3.py).

=========  ==========  ==========  ==========  =======================  ========
corner     codes C/Q   IIP3, dBV   slope       worst IM3, 10 / 20 mV    floor
=========  ==========  ==========  ==========  =======================  ========
tt         138 / 133   -6.59       2.976       -106.4 / -88.4 dBV       -162 dBV
ss_cold    217 / 209   -5.48       2.983       -108.7 / -90.8 dBV       -164 dBV
ff_hot     44 / 47     -8.51       2.959       -102.9 / -85.1 dBV       -166 dBV
ss_hot     215 / 212   -4.84       2.973       -109.9 / -92.0 dBV       -166 dBV
=========  ==========  ==========  ==========  =======================  ========

The iip3 row (-10 dBV, a stretch row) is met at every corner. With half the
step and 600 ns of settling, tt read -6.44 dBV, so the bench's step reads
about 0.15 dB low, because trapezoidal integration pulls the filter's fc down
by about 0.3%. The IIP3 column is that of the CI run of commit 06264d9, and
the slopes and levels come from runs of the bench on the same extracted
netlist. One run takes about 60 s of CPU, 25 s of it the tuning.

Run time
--------

``.ci/run`` on a clean clone of commit 06264d9, held to two cores with taskset
and started with an empty HOME, took 47 min 26 s of wall time and 79 min of
CPU time and ended SIGNOFF PASS: the fit of 31 corners 177 s, pytest 67 s,
the specification rows 1819 s and the faults 770 s. The commit before it,
without the noise and IIP3 benches, took 43 min 37 s with the specification
rows at 1632 s, so the two benches add about 3 min on two cores (24 and 60 s
of CPU a corner). The mismatch sweep over supply added about 2 s to each
corner's fit.

Each extracted block carries wire resistance, and one AC point of it costs
about 4 ms, so the tuning search runs its AC from 30 to 300 MHz (with one
point at 100 kHz for the sign) instead of 100 kHz to 5 GHz. One tuning run
takes about 25 s of CPU, a startup run about 65 s (34 of them in CI), and a
hold run, whose whole range shares the tuning, points and kicks of the hold
range, about 200 s at tt.

Every ngspice run is held to one thread (``set num_threads=1`` in its
.spiceinit, and in the [spice] init of the signoff configurations). The
kit's ngspice is built with OpenMP and starts two threads otherwise, and on
two shared cores the fit's DC sweep then took 8 min instead of 1 s.

Planted faults
--------------

Both faults apply tests/faults/wide_gain_boost.patch to a copy of the
project. It widens the node-1 GEN pair from 7 to 44 fingers, the next whole
number above 1.2 times 36.28 fingers, the width at which the damping of the
biquad changes sign at tt with VDDQ at the 0.8 V floor and VDDC at its fc
point (``rubiq gen1-limit tt``, which solves the GEN count and the fc point
together because the wider pair loads node 1). No VDDQ in the window damps
that block at tt.

The plan planted 1.3 times the boundary. At the sizes of the previous
revision that pair made node 1 a latch: the transient held 820 to 1010 mV at
tt, ff_hot and ss_hot without ringing, so no_oscillation could not catch it
(design review R26). A schematic-level power-up transient at tt with the
node-1 GEN count swapped into the xschem netlist rang for 56 to 72 fingers
(0.96 to 1.24 times that boundary, 58.17) and latched at 76 (1.31 times). The factor is therefore 1.2, which
breaks the stability condition and oscillates, as the fault is meant to.

======================================  ==========================================  =============================
fault                                   build and check                             caught by
======================================  ==========================================  =============================
wide_gain_boost_oscillates              ``make schematic layout netlist``, which    the no_oscillation row
                                        never re-runs ``rubiq size``
wide_gain_boost_flagged                 ``rubiq check design/gmc_biquad.toml``      exit 1 and "unstable"
======================================  ==========================================  =============================

In the fault run of ``signoff run signoff/gmc_biquad.toml`` the startup bench
gave:

=========  =======  =======  ========  ==========  ==========
corner     VDDC     VDDQ     Q         ringing     held
=========  =======  =======  ========  ==========  ==========
tt         1.158    0.800    -35.2     1166 mV     566 mV
ss_cold    1.278    0.958    +10.58    1565 mV     754 mV
ff_hot     1.316    0.800    -1.16     1020 mV     461 mV
ss_hot     1.320    0.812    +10.22    1.4e-5 mV   1.4 mV
=========  =======  =======  ========  ==========  ==========

At ss_cold the faulted block tunes to Q = +10.6 and still oscillates at
power-up, because node 1 is regenerative on its own (T1 < 0), which ``rubiq
check`` names (design review R24). At ss_hot it tunes with VDDC at the 1.32 V
ceiling and settles. no_oscillation fails at three of the four corners.

tests/test_faults.py applies the patch to a copy, rebuilds it with the fault
build, extracts the block with ``signoff extract`` and finds 2 x 44 finger
devices of 0.3 um NMOS and 0.6 um PMOS in the node-1 GEN pair. It also checks
that the width stated in the patch is what ``rubiq gen1-limit tt`` prints, and
that ``rubiq check`` on the faulted design names ss_cold as regenerative.

Crossings
---------

The tune and startup benches were run once outside CI at the crossings that
the ranges of the specification allow, with ``signoff sim
signoff/crossings.toml tune --samples 0`` and the same for startup.
signoff/crossings.toml holds the crossing corners beside the locked ones, and
``rubiq check`` holds every sizing rule at them too. Slow and hot (ss_hot) is
now a locked corner.

============  =========  ======  ====  =============  =============  =======  ======  =======  ==========
crossing      process    temp    cap   VDDC (code)    VDDQ (code)    fc err   Q       power    start-up
============  =========  ======  ====  =============  =============  =======  ======  =======  ==========
ss_cold_bcs   ss         -40 C   bcs   1.186 (193)    1.170 (185)    0.304%   9.571   0.288    settles
ff_hot_wcs    ff         125 C   wcs   0.962 (81)     0.972 (86)     0.151%   9.948   0.516    settles
ff_cold       ff         -40 C   bcs   0.944 (72)     0.934 (67)     0.366%   10.122  0.228    settles
ff_hot_floor  ff         125 C   bcs   0.800 (0)      0.800 (0)      21.8%    8.538   0.214    settles
============  =========  ======  ====  =============  =============  =======  ======  =======  ==========

Supplies are in V and power in mW, from the runs of the sized design of this
revision on its extraction with wire resistance (signoff/crossings.toml now
asks for it as the main configuration does). "settles" means ringing under
6.7e-6 mV, a common-mode shift under 0.0005 mV and a held differential output
under 0.04 mV after both supply orders.

* ff_hot_floor pins both knobs at the 0.8 V floor. The block cannot tune
  there (fc 21.8% low), which the knob window of the specification does not
  ask of it, and it starts up cleanly, so the floor holds no latch or
  oscillation.
* Every row held at every other crossing, and at the four locked corners
  that the same runs repeated.
