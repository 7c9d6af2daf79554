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
estimate scales a template with the block width: the extracted wiring of the
layout with supply straps, split tracks and twisted buses (``signoff run`` of
the 0.3/0.6 um, L = 0.18 um design, 68.62 um wide), split into the p-n
coupling of each node (34.81 and 41.82 fF), each net to the supplies, ground
and inputs (24.26 and 21.23 fF), and the couplings between the nodes of the
same sign (8.02 fF) and of the opposite sign (9.14 fF). On the design of this
revision (65.28 um wide) the template gives 72.5 fF a node, against 73.4 to
75.4 fF extracted. Term by term it lies 15% under the same-sign coupling and
6% over the node-2 p-n coupling.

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

Target and refusals
-------------------

The target (fc and Q) is data of the design file, in [gmc_biquad.target],
which ``rubiq size`` writes. ``rubiq predict``, ``check``, ``gen1-limit`` and
``hold`` read it from there, and refuse an --fc or --q that differs from it
or that is no positive number, naming the option. ``rubiq predict`` exits 1
and keeps the previous prediction where a corner does not reach the target on
the knob grid (fc within the 5% of the fc_reach row, Q within 0.8 to 1.2
times the target): it names the corner and the knob that ran out. The model
bench refuses a prediction that did not reach its target. Every command that
reads a fit compares the fit's process, temperature, cap and resistor
settings with the corner, and a design unit that the fit does not hold is
refused. Outputs that cannot be written are refused before any search or
simulation starts.

Every rule that names a Q takes it from the target. The Q band is 0.8 to 1.2
times the target Q, which is the specification's 8 to 12 at Q 10. The hold
budget is 0.8 of 1/Q from the target to the top of its band (1/10 - 1/12 at Q
10), the law weighs the 5% of the fc_hold row as that same span of 1/Q, and
the aim of the nominal die is 0.85 to 1.15 times the target. At Q 10 ``rubiq
check`` and ``rubiq hold`` print the same lines as before, digit for digit,
and ``rubiq hold --write`` writes the same law (tests/test_target.py holds
the bands at Q 5, 10 and 20 and the budget at Q 9 and 11).

``rubiq size``, ``predict``, ``check``, ``hold`` and ``gen1-limit`` screen the
target in one place before any search, and refuse it with the same line
where no size of the topology with the fit's own units can hold it: a Q whose
gain rule needs more than 64 gm3 fingers (a peak gain of at most 2 dB needs
gm3 of at least Q gm1 / 1.26), a Q for which no gm3 count gives a gain of 0
to 2 dB, or an fc that the fastest candidate cannot reach at the top of a
corner's window with the least Cf, or that the slowest cannot come down to
at the bottom with the largest. Candidates of a gm1 count whose gain band
reaches past 64 fingers are cut at 64, so a target of Q 1000, which once drew
millions of candidates and took 19 GB, is refused at the screen.
tests/test_refusals.py and tests/test_target.py hold each of these cases,
with the command lines in tests/cases/options_refused.txt (design review R33,
R34, R37).

Every figure that a command reads must be a finite number with the sign of
its quantity. A file that breaks this is refused with one line that names it,
before any work starts, and no file is written:

* A capacitor of an extracted netlist (``rubiq wiring``, ``coupling`` and the
  boundary bench) must be finite and at least 0 F.
* The prediction given to the model bench must hold the design's own target,
  finite positive supplies and fc, and a finite Q other than 0. Q may be
  negative, for a block that the tool predicts to latch.
* Each T0 of the law in [gmc_biquad.hold] lies within -40 to 125 C and each
  code is a whole number from 0. A bench's --temp keeps to the same range.
* The --factor of ``rubiq gen1-limit`` is above 0 and at most 10.

An output file that is an existing folder, and a run folder that is a file or
cannot be made, are refused in the same way. tests/test_probe.py holds these
cases, with their inputs in tests/cases/probe.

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
cf_over_parasitic  Cf at least 2.5 times the device and wiring capacitance of a node
stable_at_floor    damping positive with VDDQ at the floor and VDDC at its fc point
hold_budget        at each locked corner: half a VDDQ code of tuning, half a code of
                   each knob for the law's rounding and the drift that the law
                   leaves over hold_c, together at most 0.8 of 1/10 - 1/12 in 1/Q
q_hold             at each locked corner: Q between 8 and 12 at both ends of the
                   hold range and on both sides of every change of the law's codes
q_hold_aim         for every process of the law, tuned at every T0 of the law and
                   half way between: Q between 8.5 and 11.5 over the hold range
=================  ===============================================================

The hold rules need the law and every locked corner at once, so ``rubiq
size`` judges them only for a candidate that meets every other rule, and
``rubiq hold`` judges them on the design file with its law (exit 1 where one
fails). ``rubiq check`` holds the rules above them only: it runs in the
planted fault's command, and the hold rules tune the model at every T0 and
process of the law, about 45 s. The share 0.8 keeps the budget 20% inside the
Q band, as the power rule keeps 20% under the specification.

The crossing ff_hot_floor holds both knobs at the 0.8 V floor, a window of one
point where nothing can be tuned. There the tool holds only t1_positive,
t2_positive, a positive damping and A_cm < 1 at that point.

``rubiq check`` prints "unstable" for every corner where no VDDQ in the
window damps the biquad, and for every corner where T1 or T2 is negative at
the tuned point (design review R24). A biquad whose node 1 is regenerative
on its own can tune to a damped response and still oscillate at power-up.

The mismatch spread takes the gm sigma of one finger at the pair's own tuned
supply, from the fit's sweep over supply, with n independent fingers for each
half and the average of the two halves. Each pair's gm is moved in the model,
and the moves of log fc and 1/Q are carried to both knobs through the inverse
of their 2 x 2 slope matrix, because the VDDC step that restores fc moves 1/Q
about as much as a VDDQ step of the same size.

The finger sigma depends strongly on the supply (at tt 5.2% at 1.075 V
against 4.0% at 1.2 V), and the tool took it at 1.2 V and left out the cross
term of the knobs until the mismatch spread was checked against Monte Carlo
runs. It then gave 0.71 (VDDC) and 0.57 (VDDQ) of the spread of the
schematic-level block (design review R38). The mended spreads against the
Monte Carlo runs:

====================================================  ==========  ==========
run at tt                                             VDDC sigma  VDDQ sigma
====================================================  ==========  ==========
tool, no wiring                                       2.86 mV     6.22 mV
schematic block, 40 samples at fixed supplies         2.71 mV     6.56 mV
schematic block, tune bench, 30 samples               2.81 mV     7.12 mV
tool, wiring estimate                                 2.82 mV     6.26 mV
extracted block, tune bench, 60 samples               2.72 mV     5.91 mV
extracted block, tune bench, 30 samples (CI 227c0a5)  2.71 mV     4.96 mV
extracted block, tune bench, both runs (90 samples)   2.74 mV     5.64 mV
====================================================  ==========  ==========

The fixed-supply run (tests/test_spread.py) carries each sample's fc and Q
to the knobs through the simulated knob slopes. The tool lies within 13% of
every run but the 30-sample extracted one, whose VDDQ sigma is 16% under the
60-sample run of the same bench. A sigma of 30 samples is uncertain by 13%,
and twenty 30-sample chunks of a 600-sample Monte Carlo of the schematic block
ranged from 4.25 to 8.05 mV in VDDQ, so we read that gap as the draw. The
tune bench runs were made with ``signoff sim signoff/gmc_biquad.toml tune
--corner tt``, the 60 samples with another seed than CI's 30. The spreads at every corner are 2.6 to 2.9 mV (VDDC) and 5.7 to
6.5 mV (VDDQ), so four sigma stays under 27 mV against the 50 mV rule.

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

Candidates run in order of a floor on their area. The floor takes the least
GEN count of the search and a Cf floor: the tuned VDDC stays above the bottom
of its window only where fc there lies at or under the target, so Cf must
load the nodes at least that much. The bound takes the loop's gm3 gm4 alone,
the most GEN fingers and the wiring of the widest block, and 0.8 of the Cf it
gives. A candidate that meets every corner rule under its own floor stops the
search with an error, because the stop would then be unsafe. On the 135
candidates of a search before the floor was used, every sized area lay at
least 1.14 times above it. The floor is found for a candidate only once no
candidate of a lower area floor without Cf can come first.

The corner rules run on the candidates in that order, two workers at a time.
The hold rules, which fit the law over five processes and eight tuning
temperatures, run only on the smallest candidate that met every corner rule,
and only once no candidate left can be smaller. The first one that meets them
is then the least area of all, and the search stops there. The least-area
candidate is written to design/gmc_biquad.toml with its law. ``rubiq size``
then prints every search variable of the chosen design that sits on an edge
of its range. ``--candidates N`` judges only the N candidates of least floor,
and a target with no size among them ends as one with no size at all.

The candidate fit (``make fit-size``) writes fit.json beside the corner files,
with the kit, the corners, the units and the sample count and a hash of them.
A second ``rubiq fit`` of the same inputs reuses it, and ``rubiq size``
refuses a fit set made with another kit, without one of its corners (or with
it at other settings), without a unit of the search, or with a garbled
manifest. A candidate whose layout cannot be drawn (at Q 5 the block has no
room to twist the node-1 buses) fails the rule layout.

A target that no candidate can meet ends with every rule that failed, the
number of candidates it failed, and the best figure any candidate reached at
its worst corner. The design file is then left as it was.

The length matters most for the window. At L = 0.13 um the slow-cold inverter
at 1.27 V gives only 1.17 times the gm of the fast-hot inverter at 0.85 V,
while the cap corners alone take 1.2, so the VDDC window cannot cover the
corners. At 0.18 um the ratio is 1.41 and at 0.25 um it is 1.58
(single-finger ngspice operating points).

Sizing time
-----------

``make size-bench`` sizes 100 MHz at Q 10, 70 MHz at Q 9 and 50 MHz at Q 5
one after another with the shared candidate fit, and prints the wall and CPU
time of each. One run, held to two cores with taskset (JOBS=2) while other
searches ran on the other cores, from the tree of commit 1a1f4df (the 70 MHz
target with the change of 8beee35, which only makes an undrawable candidate
fail the rule layout). Its third target was then 140 MHz at Q 12, which was
stopped (below), and 50 MHz at Q 5 took its place in a second run of the
same script for that target alone:

======================  ========  ========  ===========  ==========  ==========
target                  wall      CPU       candidates   held        area
======================  ========  ========  ===========  ==========  ==========
100 MHz, Q 10           16.8 min  26.4 min  280 of 2106  1           2823 um2
70 MHz, Q 9             16.6 min  23.4 min  192 of 1566  2           3265 um2
50 MHz, Q 5             41.7 min  41.1 min  376 of 1026  1           3702 um2
======================  ========  ========  ===========  ==========  ==========

At 100 MHz and Q 10 the search returned the committed design and law exactly
(design/gmc_biquad.toml, which a full search of every candidate wrote
earlier), and at 50 MHz and Q 5 the same design as the map's run below.
Sizing a target takes about 17 minutes on two cores, not the 5 minutes asked
for, and stays a listed miss. The 50 MHz run is not a clean figure: the
140 MHz search that was meant to be stopped before it kept running on the
same two cores until after it ended, so its wall time (above its CPU time)
holds that share. Three changes were measured on
the way:

=====================================================  ========================================================
change                                                 result
=====================================================  ========================================================
table lookups on lists, the node solve on currents     one candidate 117 s under the profiler before, 14 s
alone                                                  after, with the same prediction.json to the byte
hold rules last, stop at the least area, the Cf        the hold runs on 1 or 2 candidates instead of every
floor from the bottom of the VDDC window               candidate that met the corner rules; 280 candidates
                                                       judged instead of the 605 whose floor without Cf lay
                                                       under 2823 um2
Cf centred on the corners that set the window's room   3.1 s a candidate for Cf and GEN instead of about 7 s,
                                                       the same Cf and GEN on 40 of 40 candidates
=====================================================  ========================================================

What is left is the corner rules on the candidates whose floor lies under the
answer, about 6 s of CPU each, and the first floors, which the main process
finds while the workers wait. A tighter floor needs a bound on the GEN count
and the Cf that the window rules set together, which was not built.

Map of reachable targets
------------------------

``make size-map`` sizes fc = 50, 100 and 200 MHz at Q 5, 10 and 20 with the
shared candidate fit, each over its 400 candidates of least floor, collects
the reports into doc/sizing_map.json (written by scripts/size_targets.py) and
draws doc/sizing_map.png from it (scripts/plot_size_map.py). The run recorded
here was made outside CI from the working tree as it moved from commit
1a1f4df to the commit of this note (in between, an undrawable candidate came
to fail the rule layout, the hold fits came to keep only sixteen blends after
one search ran out of memory, and a report came to record its limit), four
targets at a time on two cores each, so its times are not those of an idle
machine. 100 MHz at Q 10 is the size bench's run, which judged candidates
without a limit.

================  ========  ================  ===============================  =====================================
target            area      worst power       codes C/Q at tt, ss_cold,        sizes
                                              ff_hot, ss_hot
================  ========  ================  ===============================  =====================================
50 MHz, Q 5       3702 um2  0.675 mW ss_hot   142/135 226/217 35/35 194/188    W 0.4, L 0.18/0.25, gm3 5, CM 7,
                                                                               GEN 8/7, Cf 0.761 pF
50 MHz, Q 10      4340 um2  0.673 mW ss_hot   138/133 217/209 42/45 215/212    W 0.3, L 0.25/0.25, gm3 9, CM 6,
                                                                               GEN 7/6, Cf 1.018 pF
100 MHz, Q 5      2770 um2  0.574 mW ss_hot   140/137 229/224 32/35 197/196    W 0.3, L 0.18/0.13, gm3 8, CM 7,
                                                                               GEN 8/7, Cf 0.461 pF
100 MHz, Q 10     2823 um2  0.660 mW ss_hot   138/132 217/208 44/47 213/209    the committed design
================  ========  ================  ===============================  =====================================

W is the NMOS finger in um (the PMOS twice as wide) and L the core and
control lengths in um, with gm1 one finger throughout. 50 MHz at Q 5 and Q 10
stopped before their limit, so no candidate can be smaller. 100 MHz at Q 5
judged all 400 and took the least of them, so a smaller size may lie among
the candidates beyond the limit. Where nothing was sized within 400
candidates, the rules that failed, with the count of candidates that failed
each:

================  ==========================================================================================
target            rules failed (candidates of 400)
================  ==========================================================================================
50 MHz, Q 20      power 399, gain 347, fc_window 148, q_window 143, a_cm_tuned 75, a_cm_any_vddq 69,
                  q_on_grid 57, t1_positive 29, t2_positive 3
100 MHz, Q 20     power 399, gain 346, fc_window 164, q_window 124, a_cm_tuned 99, a_cm_any_vddq 83,
                  q_on_grid 34, t1_positive 23, cf_over_parasitic 4
200 MHz, Q 5      cf_over_parasitic 274, fc_window 272, gain 220, q_window 126, a_cm_tuned 81,
                  a_cm_any_vddq 68, power 63, q_on_grid 59, t1_positive 34, t2_positive 23,
                  stable_at_floor 9, vddc_spread 3, vddq_spread 3
200 MHz, Q 10     cf_over_parasitic 400, gain 282, power 191, fc_window 179, q_window 115, a_cm_tuned 93,
                  a_cm_any_vddq 77, t1_positive 39, q_on_grid 35, t2_positive 20, stable_at_floor 3
200 MHz, Q 20     power 398, cf_over_parasitic 392, gain 339, fc_window 182, a_cm_tuned 96, q_window 88,
                  a_cm_any_vddq 72, t1_positive 41, q_on_grid 30, stable_at_floor 1
================  ==========================================================================================

At Q 20 the gain rule asks for gm3 of at least 16 gm1 fingers, and the power
rule (0.8 mW, 20% under the specification) fails at ss_hot on all but one or
two of the 400. At 200 MHz the Cf that fc allows is too small beside the
parasitic capacitance (Cf over parasitic at most 2.17 against 2.5 at Q 10).
None of these is a proof that no size exists beyond the 400 judged. 140 MHz
at Q 12, the first third target of the size bench, judged 704 of 2322
candidates in 34 minutes without one that met every corner rule
(cf_over_parasitic failed on 452), and was stopped.

.. image:: sizing_map.png

A target off the grid
---------------------

70 MHz at Q 9 was taken through layout and the tune and startup benches.
``rubiq size`` of the size bench above gave 0.3/0.6 um fingers at L =
0.25/0.25 um, gm1 1, gm3 = gm4 8, CM 6, GEN 7/6 and Cf 0.624 pF (3265 um2),
which is the committed 100 MHz design with two gm3 and gm4 fingers fewer and a
larger Cf. In a scratch clone of commit 2502d5a, outside CI, that design file
replaced design/gmc_biquad.toml, and the four locked corners of the limits
copy there carried fc_target 70e6 and q_target 9. ``make all`` (the fit of
the same unit reused), ``signoff run signoff/gmc_biquad.toml --only
drc,lvs,pex`` and ``signoff sim signoff/gmc_biquad.toml tune --samples 0`` and
the same for startup gave:

=========  ============  ============  =======  ======  ========  =======  ===========
corner     VDDC (code)   VDDQ (code)   fc MHz   Q       power mW  gain dB  ringing mV
=========  ============  ============  =======  ======  ========  =======  ===========
tt         1.074 (137)   1.062 (131)   69.969   9.286   0.348     1.37     9.4e-4
ss_cold    1.234 (217)   1.216 (208)   70.153   8.999   0.382     1.10     7.0e-4
ff_hot     0.884 (42)    0.888 (44)    69.965   9.147   0.331     1.23     8.1e-4
ss_hot     1.228 (214)   1.218 (209)   70.088   8.899   0.631     0.99     6.3e-4
=========  ============  ============  =======  ======  ========  =======  ===========

DRC, LVS and extraction pass, and every row of both benches is met: fc_reach
0.219% at worst, q_tuned 8.90 to 9.29 (the rows hold 8 to 12 whatever the
target), power 0.631 mW, gain 0.99 to 1.37 dB, ringing under 0.001 mV, the
common modes within 0.0001 mV at the kick, no latch and no current out of the
VDDC pin. The tool's codes lay within one code of the bench's at every corner.
The hold, noise and IIP3 benches and the mismatch samples were not run at
this target.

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

The 0.3/0.6 um finger with the 0.18 um candidates met the tool's 0.8 mW
with 0.11 mW to spare at the wiring of the layout of that time. A gm1 finger
narrower or longer than the unit was not tried.

The temperature law
-------------------

``rubiq hold --write`` chooses the knob temperature law of the hold after
tuning (doc/benches.rst) and writes it into design/gmc_biquad.toml; ``rubiq
size`` writes it for the design it chooses. The law is a table over the
tuning temperature T0 and the process, because a die's drift depends on
both, and a VDDC code alone does not tell them apart: code 72 is an ff die at
-40 C or a slower die hot, whose drifts differ by a factor of eight.

For each process and cap setting of the law (tt, ss with wcs caps, ff with bcs
caps, sf and fs with typical caps) and each T0 of -40 C to 110 C every 25 C and
125 C, the tool tunes the model at T0 on the grid and fits kc and kq by
Gauss-Newton least squares. The fit holds 1/Q and, at a small weight (5% of fc
as the whole 1/10 - 1/12 of 1/Q), log fc at five temperatures across
T0 +- hold_c, with the knobs moved without codes. Each entry also holds the
tuned codes and the knob slopes there, fc and 1/Q per code of each knob,
which the controller needs to round both knobs together (doc/datasheet.rst
states its rule). The model reads the fits between the corners, which now
cover sf and fs at every hold temperature too.

A die's values come from the table at its T0 and tuned VDDC code: straight in
the code between the processes at each T0 of the table, flat beyond them, and
straight in T0 between the T0 of the table. The controller then writes, at
each die temperature, the pair of codes around the law's point whose 1/Q lies
nearest it by the knob slopes, among those within 1% of fc.

``rubiq hold`` prints the band of the nominal die for every process at every
T0 of the table and half way between, and the hold budget at the locked
corners. On the design of this revision, with the law it chose (the
whole range is the stretch rows' -40 C to 125 C without retuning):

=========  ============  ===============  =======================  =================================  ============
corner     codes C/Q     kc, kq mV/C      Q over the hold range    budget: tune + round + drift       whole range
=========  ============  ===============  =======================  =================================  ============
tt         138 / 132     -0.228, -0.170   9.56 to 10.26            0.0036 + 0.0071 + 0.0009 = 0.0116  8.75 to 10.25
ss_cold    217 / 208     -0.074, -0.071   9.77 to 9.78             0.0039 + 0.0077 + 0.0000 = 0.0116  7.91 to 9.78
ff_hot     44 / 47       -0.309, -0.107   9.70 to 10.39            0.0031 + 0.0064 + 0.0002 = 0.0097  5.53 to 10.38
ss_hot     213 / 209     +0.031, +0.159   9.60 to 10.13            0.0025 + 0.0050 + 0.0001 = 0.0077  6.53 to 10.12
=========  ============  ===============  =======================  =================================  ============

Every hold rule passes, the budget at ss_cold too, which missed at 0.0154
under the law that took its slopes from the VDDC code alone: ss_cold and
ss_hot then shared one entry and needed slopes of opposite sense. Over every
process and every T0 of the table and half way between, the nominal die stays
between Q 9.17 (ff with bcs caps tuned at 10 C) and 10.66, inside the aim of
8.5 to 11.5 with 0.67 to spare. Over the whole range the slow corners now
fall below 8 as well (7.91 and 6.53), because the law is fitted for hold_c
only and the controller must retune within it.

Rounding both knobs together holds the Q error of the chosen pair against the
law's point under 0.43 (ff with bcs caps, cold, where one code moves Q by
about 0.9) and under 0.37 for the other processes, against 0.88 with each knob
rounded alone: 8% of the temperatures of the hold ranges sample it above 0.3,
the step that the plan asked for before part of each GEN pair would move onto
VDDC. That move was not made: the worst error stays inside the margin of the
aim, and every hold row of the extracted block is met with Q at least 1.09
inside 8 to 12 (doc/benches.rst). It stays open as the remedy should a
later design need a flatter code.

Three attempts at the hold budget were recorded before this law:

==============================================  ====================================================
attempt                                         result
==============================================  ====================================================
law straight in the VDDC code, one line         budget 0.0145 at tt and 0.0142 at ss_hot, over the
through all four corners                        limit; ss_cold 0.0133 and ff_hot 0.0122 under it
the search with the hold rules (``make size``   stopped after 1685 of 2106 candidates: 9 met every
with five workers, that straight law)           other rule, and every one failed the hold budget at
                                                tt, most at every locked corner
law piecewise linear in the code                only ss_cold missed, at 0.0154; a smaller fc weight
                                                held both ss corners only by moving fc 6 to 21%
==============================================  ====================================================

The Cf floor
------------

The layout with supply straps, split tracks and twisted buses (design review
R27 to R30) carries about twice the wiring of the one before, and with the
planning floor of Cf >= 5 times the node parasitics the sizes then needed
about twice the gm and broke the power rule at ss_hot (R31). The floor is
therefore derived from the error of the parasitic estimate.

The half-circuit node holds 2 Cf and the parasitic P, and the rule reads
Cf >= r P. An error e in P moves the node capacitance, and fc with it, by
e P / (2 Cf + P) <= e / (2 r + 1). The template, used on a layout other than
the one it came from, was seen 15% off (the first template on the first
layout with straps). Taking twice that, e = 30%, and allowing it half of the
model_fc row (10%), gives 0.3 / (2 r + 1) <= 0.05, so r >= 2.5. The model_fc
and model_q rows still judge the prediction on the extracted block.

Result
------

The committed sizes were chosen by ``rubiq size --fit build/rubiq/fit_size
--jobs 7`` of this revision before the hold rules existed; its log was lost
with a restart of the machine. A second run of the same search, stopped after
444 candidates for this note, reached the same design as the least area that
met every rule (its 181st candidate). The search with the hold rules added
found none among the 1685 candidates it evaluated before it was stopped
(above); unless one of the other 421 meets them, a whole run ends without a
design and leaves the file as it is. On two workers the search takes over an
hour and a half, which is why it stays outside CI. The design:

=====================  =====================
parameter              value
=====================  =====================
unit finger            0.3 um NMOS, 0.6 um PMOS
core length            0.25 um
control length         0.25 um
gm1                    1 finger
gm3, gm4               9 fingers each
cm1, cm2               6 fingers each
gen1, gen2             7 and 6 fingers
Cf                     0.478 pF
laid-out area          2823 um2
=====================  =====================

The unit finger sits on the lower edge of its range, which is the least
contacted width of the kit (0.3 um), gm1 on its lower edge of one finger, and
both lengths on their upper edge of 0.25 um.
No other variable sits on an edge.

``make predict`` on that design:

=============  =============  =============  =========  ======  =======  =====  ========  ==========  =========
corner         VDDC (code)    VDDQ (code)    fc         Q       gain     power  noise     dQ/dVDDQ    Q 8 to 12
=============  =============  =============  =========  ======  =======  =====  ========  ==========  =========
tt             1.076 (138)    1.064 (132)    100.169    9.883   0.94     0.370  461.4     0.352       5.9
ss_cold        1.234 (217)    1.216 (208)    100.212    9.731   0.81     0.402  395.1     0.375       5.3
ff_hot         0.888 (44)     0.894 (47)     100.123    9.990   1.02     0.356  564.5     0.316       6.6
ss_hot         1.226 (213)    1.218 (209)    99.835     9.815   0.87     0.660  531.1     0.242       8.3
sf             1.082 (141)    1.070 (135)    99.850     10.145  1.16     0.370  455.7     0.381       5.8
fs             1.066 (133)    1.054 (127)    99.910     9.609   0.70     0.364  467.4     0.322       6.0
ss_cold_bcs    1.186 (193)    1.170 (185)    99.928     9.957   1.01     0.289  420.7     0.453       4.6
ff_hot_wcs     0.958 (79)     0.966 (83)     99.847     9.733   0.79     0.507  532.8     0.257       7.7
ff_cold        0.944 (72)     0.932 (66)     99.803     9.555   0.65     0.227  424.3     0.428       4.4
=============  =============  =============  =========  ======  =======  =====  ========  ==========  =========

Supplies are in V, fc in MHz, gain in dB, power in mW, noise in uV at the
input, dQ/dVDDQ per mV, and the last column is the VDDQ span that holds Q
between 8 and 12, in knob steps. At ff_hot_floor (both knobs at 0.8 V) the
tool gives T1 = 5.3 uS, T2 = 56.0 uS and 0.214 mW, so the block is damped
there. ``rubiq check`` found every rule met. The tightest are the Cf ratio
at ff_hot and ff_cold (2.53 against 2.5), A_cm at the tuned point at ff_cold
(0.482 against 0.5) and T1 at the tuned points (1.7 to 4.1 uS).

The Q knob is still steep. One 2 mV code moves Q by 0.48 to 0.91, and Q
stays between 8 and 12 over 4.4 to 8.3 codes, fewer than the five that the
plan expects at ss_cold_bcs and ff_cold. Tuning on the grid leaves Q within
about half a code of 10 (9.74 to 10.24 at the four locked corners in the
tune bench).

Q error budget, in percent of Q, from ``make predict``:

=========  ======  ======  ===========  ============  ==================
corner     fit_gm  fit_go  capacitance  excess_phase  excess_phase_term
=========  ======  ======  ===========  ============  ==================
tt         0.50    0.05    0.41         0.06          6.2
ss_cold    0.62    0.07    0.35         0.06          5.7
ff_hot     0.40    0.00    0.48         0.07          6.8
ss_hot     0.28    0.02    0.36         0.06          5.7
=========  ======  ======  ===========  ============  ==================

fit_gm and fit_go are the worst gaps between table lookup and a direct
ngspice run within 50 mV of the tuned supplies, applied to the GEN gm and to
every output conductance. capacitance takes the wiring estimate half as large
again and the device capacitance 5% larger. The excess-phase term itself moves
Q by about 3%, and the model holds it, so its budget share is 1% of the term,
the accuracy of the fitted capacitances.

Noise
-----

Each pair injects a noise current of 4 k T gamma n gm at its own output node
in each half, with gamma fitted from .noise of the unit inverter at the trip
point of its supply. The node-1 differential noise density follows from
(G + jwC)^-1 of the half-circuit matrices, and the in-band input-referred
noise is that density over the squared gain at each frequency, integrated
between the -3 dB points of the gain, as the noise bench integrates it
(doc/benches.rst). This generalises equation (14) of "Analysis and Design of
Inverter-Type Gm-C Bandpass Filter", section 3.3, to unequal transconductors
and a lossy node 2, and keeps the gm1 squared of its derivation (design
review R10). With gm3 = gm4 and node 2 lossless it meets the paper's closed
form within 0.3%. ``rubiq predict`` prints each pair's share, and the shares
add in squares:

=========  =====  =====  =====  =====  =====  =====  =====  =====
corner     gm1    gm3    gm4    cm1    cm2    gen1   gen2   total
=========  =====  =====  =====  =====  =====  =====  =====  =====
tt         70.2   208.9  210.6  171.9  170.6  182.3  167.6  461.4
ss_cold    60.4   179.5  181.0  147.7  146.7  154.7  142.3  395.1
ff_hot     85.2   253.6  255.7  208.8  207.0  227.3  208.7  564.5
ss_hot     80.6   239.8  241.8  197.4  195.8  211.3  194.1  531.1
=========  =====  =====  =====  =====  =====  =====  =====  =====

Figures are in uVrms at the input, from ``rubiq predict``. gm3 and gm4
contribute the most and gm1 the least, because a node-1 source is referred
to the input by gm1 itself. Against .noise of the schematic-level block at
the tuned codes the tool lies within 0.5% at the four locked corners, and
every pair within 1.1% (tests/test_noise.py holds tt within 2%). The stretch
limit of 500 uVrms is missed at ff_hot and ss_hot. Meeting it there needs
more Cf per node, at a power cost, and the limit is unchanged (design review
R10).

Against the extracted netlist
-----------------------------

The bench ``model`` (``rubiq bench model``) sets the knob codes that ``rubiq
predict`` gave for the corner on the extracted block and measures fc and signed
Q from an AC run from 40 to 250 MHz in 25 kHz steps. ``signoff run
signoff/gmc_biquad.toml`` gave:

=========  ==========  ======  ============  ===========
corner     fc          Q       fc_error_pct  q_error_pct
=========  ==========  ======  ============  ===========
tt         99.775      9.498   0.394         3.898
ss_cold    99.750      9.283   0.461         4.604
ff_hot     99.800      9.711   0.322         2.789
ss_hot     99.250      9.434   0.586         3.889
=========  ==========  ======  ============  ===========

At the previous revision (L = 0.18 um, extracted with capacitance only) the Q
error was 0.6 to 0.9%, inside the budget above. With wire resistance it is
2.8 to 4.6%, and the measured Q is always the lower: the resistance of the
stubs, buses and rails, which the model does not hold, adds loss at each
node. The budget therefore understates the Q error by a
factor of three to five, and the model_q row (10%) is what holds it.
