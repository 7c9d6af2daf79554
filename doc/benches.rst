Tuning and power-up benches
===========================

The block is tuned per die at power-up, so every corner and every mismatch
sample is tuned by the bench before it is judged. The tune and startup benches
(``rubiq bench tune`` and ``rubiq bench startup``) run ngspice decks on the
extracted block from Python, and the hold, noise and IIP3 benches tune the
block the same way before they measure it. The search and the measurement of
a sweep live in rubiq/search.py and rubiq/response.py.

=========================  ==========================================================
part                       description
=========================  ==========================================================
supplies                   VDDC and VDDQ from ideal sources set on the knob grid; a
                           0 V source in series with the block's VDDC measures its
                           current apart from the testbench
input common mode          a self-biased replica of one core finger on VDDC, so it
                           follows the tuned supply
input                      0.5 V AC on each input in antiphase; a 20 mV differential
                           kick of 5 ns for the transients
knob codes                 from vknob_min in steps of knob_step (2 mV, codes 0 to
                           260)
one reading                an operating point (DC balance, power, common modes), the
                           response at 100 kHz, and one AC sweep at 500 points a
                           decade around the expected peak
=========================  ==========================================================

Search
------

The search starts at the codes that ``rubiq predict`` gives for the corner
(build/rubiq/prediction.json), and a mismatch sample starts from its corner's.
The same file gives the tool's knob slopes at those codes: fc and 1/Q per
code of each knob. Each step is a Newton step on (fc, 1/Q) with those slopes.
The VDDC step is rounded first and the VDDQ step is then taken for Q at that
VDDC code, because one VDDC code moves 1/Q about as much as one VDDQ code.
Rounding both parts of the joint step on their own moved VDDQ at ff_hot to
make up for a VDDC move that the rounding had dropped, and cost three extra
sweeps.

Once a Newton step no longer moves the codes, or would return to codes
already measured, the search measures both neighbour codes of each knob in
one deck. It ends when neither VDDC neighbour
lies nearer 100 MHz and neither VDDQ neighbour nearer Q 10, so it ends on the
nearest code of each knob and proves it. Of two Q values, any positive one
lies nearer than any negative one, and of two negative ones the more damped.
Where that takes more than eight moves, or the tool's codes lie outside the
window (a prediction that did not reach its target), the bench bisects the
whole window instead and prints the reason. The bisection is the one the
benches used before: four passes, the VDDC code on fc with VDDQ on the same
code, the VDDQ code on Q, then both again, each pass ending on the nearer of
the two codes around the target or on the window edge.

Each sweep spans the expected fc times 1 +- (1 / (2 x 0.8 x Q) + 0.05): the
-3 dB edges of the lowest Q of the band (0.8 times the target) with 5% of fc
to spare, about 47 points. The expected fc comes from the nearest measured
point and the tool's slopes. A sweep that holds no peak or not both edges is
swept again from 0.3 to 3 times the target fc, and that sweep counts too.
Every tuned run prints ac_sweeps (the 100 kHz point is not counted) and
fallback.

A sweep is read in one place for every bench and for the tool
(``signed_q`` in rubiq/response.py). The peak is the vertex of a parabola
through the three highest points in dB against log frequency. fc is the
geometric mean of the -3 dB edges, each interpolated linearly in dB between
points, and the magnitude of Q is fc over their distance. Q takes the sign of the slope of
the unwrapped phase at the peak, from a cubic through the five points around
it: a rising phase is a right-half-plane pole pair and makes Q negative
("Analysis and Design of Inverter-Type Gm-C Bandpass Filter", section 3.2).
Without both edges in the sweep, fc is the peak and Q = -(fc / 2) dphi/df. A
peak at an end of the sweep is read there, so that a block with no resonance
still reads as latched or unstable.

A node latched at DC and a real right-half-plane pole both read as a heavily
damped filter in the AC magnitude, with a small positive Q from the phase
slope (design review R26). A reading therefore counts Q as negative where the
operating point holds either node more than 100 mV off balance, or where the
response at 100 kHz does not invert. The constant term of the characteristic
polynomial, T1 T2 + gm3 gm4, is then negative, and the block latches at
power-up. A filter with no stable setting in the window drives VDDQ to the
floor, where VDDC puts fc on target. The bench reports that setting with its
negative Q, and the power-up bench runs its transients there, so an unstable
block is judged and never voided.

Checks of the search and the reading
------------------------------------

* A second-order bandpass at 100.23 MHz and Q 10 reads fc within 0.01% and
  Q within 0.1%, as the specification of the search asks. ``signed_q`` on the
  closed form sampled at 500 points a decade from four grid offsets read fc
  within 0.00004% and Q within 0.003%; the same response as a behavioural
  RLC stand-in in ngspice (tests/cases/rlc_bandpass.spice, never inside the
  block), swept by the tune bench's own deck, read fc within 0.00004% and Q within 0.002% at Q 10 and -10, over 30 to 300 MHz and over the search's narrow sweep. Before,
  ``signed_q`` took the peak sample and a two-point phase slope, and read
  that case 0.23% off in fc and 0.49% in Q. The phase slope also differs
  from the -3 dB definition on the block itself by 0.48% of Q, because of
  the zero of the node-1 response, so the tool's ``measure`` now samples the
  model's response and reads it with the same ``signed_q``.
* tests/test_search.py runs the search on a model block with known roots:
  started one code off in each direction of each knob it ends on the nearest
  codes in six sweeps or fewer, started on them it takes five, a root half a
  code from a code is told apart in either direction, slopes a third off
  still converge, slopes of the wrong sign and a start outside the window
  fall back to the bisection, and a root exactly eight moves away is reached
  where one more falls back. A narrow sweep that misses the band is swept
  again wide, and a garbled, missing or non-finite prediction is refused.
* tests/test_benches.py runs the search on behavioural stand-ins in ngspice
  with the measured steepness: the last code of the window from inside and
  by bisection, the floor, a grid too coarse for Q 8 to 12 (which must end
  outside it), a block that latches above a VDDQ, a block unstable or
  damped over the whole window, Q beyond the window with its sign and size,
  and fc_error_pct taken against the target and not the measured fc.

At one point the search was compared with the bisection as a second
simulation. The bisection is benches/tuning.inc as it stood at commit
9af5235, run as that revision's tune deck, and the search is ``rubiq bench
tune`` as commit c5176aa holds it, run from the working tree before that
commit. Both ran on the same extracted netlist of the block,
with the headers of signoff's runs at tt, ss_cold and the first two mismatch
samples at tt (seeds 1 and 2):

==============  ==============  ==============  ======  ===============  ===============
die             bisection C/Q   search C/Q      sweeps  Q, bisection     Q, search
==============  ==============  ==============  ======  ===============  ===============
tt              138 / 133       138 / 133       5       10.2405          10.2466
ss_cold         217 / 209       217 / 209       5       10.0723          10.0829
tt sample 1     139 / 132       139 / 132       5       10.0319          10.0543
tt sample 2     139 / 129       139 / 129       6       9.8719           9.8811
==============  ==============  ==============  ======  ===============  ===============

The codes are the same. The Q readings differ by 0.06 to 0.22%, because the
old deck took its -3 dB level from the highest sample of a sweep of 400
points a decade rather than from the interpolated peak, which widened the
band. The bisection took about 35 sweeps of 401 points at each of these.

Power-up and the kick
---------------------

The startup bench tunes the block as above and then powers it up from 0 V in
the order that the block requires (Power-up order, below). VDDC ramps to its
code in 100 ns while VDDQ is held at 0 V, and VDDQ then ramps to its code in
the next 100 ns. The kick comes 150 ns after VDDQ is up, at 350 ns, the same
distance from the last supply as in the bench that ran both orders. settle_mv
is the largest distance of a node common mode at the kick from its value in
the operating point at the tuned supplies, and the project rows kick_settled
and kick_settled_mc hold it under 1 mV at every corner and sample.

The window after the kick is a count of envelope time constants
tau = 2Q/w0 at Q 12, the largest Q of the specification (38.2 ns). A 20 mV
kick, counted whole as ringing, on a block of Q 40 decays under the 1 mV limit
after ln(20) x 40 / 12 = 9.99 of them, so the window is 10 time constants
(``window_taus`` in rubiq/benches.py) and the run ends at 732 ns. ringing_mv
is the largest differential peak-to-peak at either node over the last two
time constants of the window. A Q 40 block still reads over
1 mV there and is flagged, as is one that grows, while a block of Q 12 has
decayed by e^-8. On stand-ins that ring from 20 mV peak-to-peak at the kick
(tests/test_benches.py) the bench read 0.006 mV at Q 12, 0.77 mV at Q 30, 1.73 mV at Q 40 and 382 mV at Q -40.

cm_shift_mv is the largest distance of a node common mode at the end from
its operating point, and latch_mv the largest differential output held at
either node at the end, because a block whose node latches rings no longer
(design review R14). The rows no_latch and no_latch_mc hold it under 100 mV.
tests/test_benches.py runs the measurement on stand-in sources with known
ringing, settling, drift and held output on both sides of each limit, with
each node the worse in turn. A block that settles
well rings at nanovolts to microvolts, so the four figures are listed in the
bench's as_printed and signoff judges them as printed (design review R25).

The power-up run also writes powerup.dat (wrdata of both supplies and the
four outputs against time), from which the datasheet draws the corner least
settled at the kick.

vddc_out_ua is the greatest current out of the VDDC pin over the whole run,
read on the 0 V source in series with the block's VDDC pin. The run starts
with both supplies at 0 V, so a block that only draws from VDDC reads zero.
The project row vddc_no_backfeed holds it under 1 uA at every corner. We take
the VDDC regulator to be one that cannot sink, so any current out of the pin
would pull its rail up, and 1 uA lies more than two decades under what the
block drives out with VDDQ first (120 to 272 uA, below). It is listed in
as_printed with the other four. tests/test_benches.py checks the measurement
on stand-in blocks:

* a pulse of 0.98 or 1.02 uA out of the pin reads on its side of the limit
* pulses of 3 and 5 uA read 5 uA in either order
* a 1.5 V inner node behind 10 kOhm drives 150 uA out of the pin before VDDC
  rises and reads 150.0 uA, and a plain 10 kOhm load reads 0. With the sign
  of the pin current swapped they would read -50 and 100 uA, and with the
  sign swapped in rubiq/benches.py for one run both cases failed
* a block that drives current out while VDDC is below its code, in
  proportion to VDDQ, reads 0, because VDDQ stays at 0 V until VDDC is up
* a log whose figure is garbled, not a number or missing is refused.

``signoff sim signoff/gmc_biquad.toml startup -j 2``, run from the working
tree on top of commit 52e427c held to two cores, gave at the four corners:

=========  ==========  ======  ===========  ===========  ==========  ===========  ===========
corner     codes C/Q   Q       ringing      settled      CM shift    held         VDDC out
=========  ==========  ======  ===========  ===========  ==========  ===========  ===========
tt         138 / 133   10.247  8.9e-4 mV    2.1e-5 mV    2.1e-5 mV   0.023 mV     0 uA
ss_cold    217 / 209   10.083  7.8e-4 mV    4.5e-5 mV    4.5e-5 mV   0.043 mV     0 uA
ff_hot     44 / 47     9.752   5.6e-4 mV    1.5e-5 mV    1.5e-5 mV   0.020 mV     0 uA
ss_hot     215 / 212   9.949   6.8e-4 mV    5.3e-5 mV    4.7e-5 mV   0.014 mV     0 uA
=========  ==========  ======  ===========  ===========  ==========  ===========  ===========

Every start-up row is met there and over the 30 mismatch samples of the same
run: ringing under 0.0011 mV, the common modes within 0.00023 mV of their
operating point at the kick and 0.00005 mV at the end, a held output of 1.4
to 17.0 mV, and no current out of the VDDC pin. The settled figure is now
several hundred times smaller than with both orders, where the VDDQ-first
run set it. signoff extracts the block again for each ``signoff sim``, so Q
differs from the table under Results by up to 0.02. The 34 runs took 325 s
of CPU, about 10 s each, where the bench with both orders took 536 s in the
CI run of commit c5176aa.

The new timing was checked against a 0.2 ns reference at tt and ss_cold
(``rubiq bench startup --step 2e-10``) on the extraction of an earlier
``signoff sim`` of the same tree at the corners alone, against the 0.5 ns
runs of that ``signoff sim``. ringing_mv moved by 0.00013 and 0.00011 mV,
settle_mv by at most 0.00001 mV, latch_mv by 0.00006 mV and vddc_out_ua not
at all, each far inside 2% of its margin.

Power-up order
^^^^^^^^^^^^^^

With VDDQ up and VDDC at 0 V, the GEN pairs latch each node pair with one
side high. The high side sits above the unpowered VDDC well, so the drain
junctions of the VDDC PMOS devices are forward-biased and the block drives
current out of its VDDC pin. We ran the bench ``rubiq bench order`` outside
CI at the four locked corners to see whether that order could be allowed:

    signoff sim signoff/supply_order.toml order --samples 0 -j 2

The bench tunes the block as the tune bench does and then runs three
power-ups, in each of which the second supply starts 10 us after the first:

* reverse: VDDQ first, with the VDDC regulator an ideal source held at 0 V,
  which sinks whatever the block drives out
* floating: VDDQ first, with the VDDC regulator behind an output stage that
  sources through 0.1 Ohm and never sinks (a one-sided conductance in a
  behavioural source, bench-only)
* forward: VDDC first, with VDDQ held at 0 V by an ideal source.

The replica that sets the input common mode runs from the regulator, so the
VDDC rail between the output stage and the block carries the block alone and
is pulled up as far as the block can pull it. Pin currents and the rail are
read as the peak over the first 10 us and at 10 us, just before the second
supply starts. Each run then ends with the kick and window of the startup
bench, 150 ns after the second supply is up. From the working tree on top of
commit 52e427c, held to two cores (11 min of wall time, 21.5 min of CPU):

=========  ===============  ===============  ===============  ========
corner     back-feed, uA    VDDQ draws, uA   rail pulled to   outcome
=========  ===============  ===============  ===============  ========
tt         175.7 / 175.7    490 / 377        0.594 / 0.486 V  settles
ss_cold    252.4 / 252.4    660 / 614        0.709 / 0.698 V  settles
ff_hot     120.3 / 115.0    360 / 313        0.457 / 0.427 V  settles
ss_hot     271.8 / 271.8    586 / 444        0.650 / 0.494 V  settles
=========  ===============  ===============  ===============  ========

The back-feed is the current out of the VDDC pin in the reverse run, peak and
at 10 us. VDDQ draws is the current into the VDDQ pin at 10 us in the
reverse and floating runs. The rail is that of the floating run, peak and at
10 us. In that run the rail carries nothing but the block, so no current
flows out of the pin and the block's own back-feed sets the rail. "settles"
means that in both runs, once VDDC was up, the block came up at its tuned
operating point: ringing under 0.0012 mV, the common modes within 0.036 mV
of the operating point at the kick and 0.014 mV at the end, and a held
output under 0.043 mV.

In the forward run no current flowed out of the VDDC pin at any corner, and
the block settled as in the startup bench. While VDDQ was held at 0 V its pin
drove 0.007 uA (tt), 0.00006 uA (ss_cold), 0.55 uA (ff_hot) and 1.8 uA
(ss_hot) out into the source that held it, so whatever holds VDDQ at 0 V
must sink about 2 uA.

The block itself recovers from the reverse order at every corner, but the
order is not harmless. A VDDC regulator that sinks must take 120 to 272 uA
for as long as VDDQ leads, and one that cannot is pulled up to 0.46 to 0.71 V
while it should be off, with VDDQ feeding 310 to 660 uA into forward-biased
junctions. The startup bench therefore runs VDDC first only, and the order is
a requirement on the supplies: VDDQ must be held at 0 V until VDDC is at its
code.

What was not run: mismatch samples and crossing corners in the study,
staggers other than 10 us, a VDDC rail with any load or decoupling beside
the block, and the charge that the forward-biased drain junctions inject
into the substrate, which the kit's MOS models do not carry. The study runs
on signoff's own extraction for signoff/supply_order.toml, which is not the
extraction of the startup table above.

Results
-------

``.ci/run`` on a clean clone of commit c5176aa, held to two cores, ran
``signoff run signoff/gmc_biquad.toml`` on the sized design (0.3/0.6 um
finger at L = 0.25 um), extracted with wire resistance:

=========  =============  =============  ========  ======  =======  ========  ======  ===========  ==========  ===========
corner     VDDC (code)    VDDQ (code)    fc error  Q       power    gain      sweeps  ringing      settled     CM shift
=========  =============  =============  ========  ======  =======  ========  ======  ===========  ==========  ===========
tt         1.076 (138)    1.066 (133)    0.229%    10.230  0.370    1.17 dB   5       8.8e-4 mV    0.017 mV    2.1e-5 mV
ss_cold    1.234 (217)    1.218 (209)    0.268%    10.066  0.402    1.03 dB   5       7.7e-4 mV    0.029 mV    4.5e-5 mV
ff_hot     0.888 (44)     0.894 (47)     0.231%    9.737   0.355    0.73 dB   5       6.9e-4 mV    0.009 mV    1.5e-5 mV
ss_hot     1.230 (215)    1.224 (212)    0.030%    9.932   0.671    0.90 dB   6       6.7e-4 mV    0.007 mV    4.7e-5 mV
=========  =============  =============  ========  ======  =======  ========  ======  ===========  ==========  ===========

Supplies are in V and power in mW. sweeps is the tune bench's count of AC
sweeps, settled the startup bench's settle_mv. The codes are those that the
bisection of the previous revision ended on, and the search started from the
tool's codes: on them at ff_hot, one VDDQ code below at tt and ss_cold, and
two VDDC and three VDDQ codes below at ss_hot (doc/sizing.rst). Q lies within
half a code of 10, which at these sizes is 0.1 to 0.3 of Q. The ringing now
reads some hundred times the nanovolts of the previous revision, because it
is read 305 to 382 ns after the kick instead of 500 to 700 ns.

Over the 30 mismatch samples at tt of the same run every sample tuned to Q
between 9.64 and 10.35 in 5 to 9 sweeps, none by bisection, and settled, with
ringing under 0.0017 mV, the common modes within 0.10 mV of their operating
point at the kick and within 0.00005 mV at the end, and a held differential
output of 1.4 to 17.0 mV. The tuned VDDC ranged from 1.070 to 1.084 V (sigma
2.7 mV) and VDDQ from 1.058 to 1.078 V (sigma 4.9 mV), as under the bisection.
The tool predicts sigmas of 2.8 and 6.3 mV, and 60 samples of the bisection
gave 2.7 and 5.9 mV (doc/sizing.rst). Four sigma of the measured spread is 11
and 20 mV, inside the 50 mV margins.

Two extractions of the same GDS are not always the same netlist: the
wiring capacitance is split over other pieces of the nets (86 against 101
capacitors at tt, with the same total). The run of c5176aa read Q 10.230 at
tt, and a ``signoff run`` of the same layout in the working tree before that
commit read 10.247 on the same codes.

Hold after tuning
-----------------

The block is tuned once at whatever die temperature T0 it is at, anywhere in
-40 C to 125 C, and the tuning controller then moves both knobs with the die
temperature by the law of design/gmc_biquad.toml:

    VDDC(T) = VDDC(T0) + kc (T - T0),   VDDQ(T) = VDDQ(T0) + kq (T - T0)

kc and kq, with the knob slopes of fc and 1/Q per code, come from a table over
T0 and process that the tool fits (doc/sizing.rst), read at the die's T0 and
tuned VDDC code, and are the same function for every die. At each
temperature the controller writes the pair of codes around the law's point
whose 1/Q lies nearest it, among those within 1% of fc; doc/datasheet.rst
states the rule as the controller implements it. **The tuning controller must
retune once the die temperature has moved by hold_c = 25 C since the last
tuning.** The law holds Q only over that range; over the whole temperature
range it does not (below).

The bench ``hold`` (``rubiq bench hold``) does this at each run:

* It tunes the extracted block at the run's temperature as the tune bench
  does, and reads that temperature back from the decks with ``temper``. At a
  corner's own temperature the search starts from the tool's codes; where a
  row's conditions set another temperature it starts from those codes moved on
  the law to it, with the law's knob slopes there.
* It lists the temperatures inside T0 +- hold_c (clamped to -40 C to 125 C)
  where the controller's codes change, found by scanning the rule every
  0.02 C and bisecting each change to 1e-4 C, and measures the AC response at
  both ends and on both sides of every change (design review R16): one deck,
  the models re-run at each temperature with ``option temp``, 80 to 125 MHz
  at 500 points a decade, which holds the -3 dB edges of Q 5 with fc 5% off.
  Q is read by ``signed_q``, and a node held more than 100 mV off balance
  makes Q negative, as in the tune bench.
* It kicks the block from the held operating point at both ends and at the
  point whose 1/Q lies farthest from 1/10; a mismatch sample only at that
  point. The operating point is settled at the start, so the kick comes at
  10 ns, and the window and the reading of the ringing are those of the
  power-up bench (10 time constants, the last two read).
* It prints hold.q_min, hold.q_max, hold.fc_error_pct and hold.ringing_mv, and
  each point's temperature, knob voltages, fc and Q. From a corner's own
  temperature, without mismatch, it also takes the whole temperature range
  (below), and reads fc and Q at twelve temperatures from -40 C to 125 C with
  both knobs held at the tuned codes (fixed_point lines, 0.3 to 3 times fc at
  100 points a decade), which the datasheet draws as the law off. No row
  judges those.

signoff runs it at the four locked corners for the locked rows, and for the
project's rows at tt, ss_cold (ss with wcs caps) and ff_hot (ff with bcs caps)
tuned at -27.5, -2.5, 22.5, 47.5, 72.5, 97.5 and 122.5 C, half way between the
T0 of the law's table, so that no row tunes where the law was fitted (design
review R39). The 30 mismatch samples run at ff tuned at -2.5 C, where the
nominal die came nearest a limit (Q 10.82) in a run of those 21 points. The
three runs that broke the law that took its slopes from the VDDC code alone
are rows of their own: ff with bcs caps tuned at 27 C (Q 12.10 then) and at
-10 C (7.76 then), and ff tuned at -40 C over the first four mismatch samples,
whose fourth had tuned to codes 73 and 69 and reached 12.29.

The search of the points is tested on a stand-in sawtooth whose peak lies
between two of five evenly spaced temperatures, and the rule of the
controller on stand-in slopes where rounding each knob alone leaves Q 8 to 12
and the pair does not, with a pair just inside and just past 1% of fc
(tests/test_hold.py). The kicked points, the figures of each span and what
the bench prints are tested on stand-in rows, and on a stand-in simulator
that answers the bench's AC and kick decks (tests/test_hold_selection.py).

The CI run of commit 52e427c, on a clean clone held to two cores, at each
corner's own temperature:

=========  ============  ===========  ============  ======  ==============  ==============  =========  ==========
corner     T0, range C   codes C/Q    kc, kq mV/C   points  Q bench         Q tool          fc error   ringing
=========  ============  ===========  ============  ======  ==============  ==============  =========  ==========
tt         27, 2 to 52   138 / 133    -0.23, -0.17  10      9.81 to 10.63   9.56 to 10.26   0.88%      1.3e-3 mV
ss_cold    -40, to -15   217 / 209    -0.07, -0.07  2       9.99 to 10.07   9.77 to 9.78    0.31%      7.7e-4 mV
ff_hot     125, 100 to   44 / 47      -0.31, -0.11  16      9.40 to 10.09   9.70 to 10.39   0.62%      5.6e-4 mV
ss_hot     125, 100 to   215 / 212    +0.03, +0.16  10      9.70 to 10.24   9.60 to 10.13   0.30%      6.7e-4 mV
=========  ============  ===========  ============  ======  ==============  ==============  =========  ==========

Q tool is the band that ``rubiq hold`` predicts at the same law from the
codes the tool tunes to (tt and ss_cold one VDDQ code lower, ss_hot two VDDC
and three VDDQ codes lower than the bench). kc and kq are the law's slopes at
the die's T0 and tuned VDDC code, so a die tuned elsewhere moves its knobs
otherwise. Every locked hold row is met, with Q at least 1.37 inside 8 to 12.

Hold by tuning temperature
^^^^^^^^^^^^^^^^^^^^^^^^^^

The same CI run, with the die tuned half way between the law's T0 nodes
(rows hold_t0_q_low, hold_t0_q_high, hold_t0_fc and hold_t0_ringing). Each
cell gives the Q band over T0 +- 25 C (clamped to -40 C to 125 C) and the
largest fc error; the tool's band from ``rubiq hold`` is in brackets.

=======  ==================================  ==================================  ==================================
T0, C    tt                                  ss with wcs caps                    ff with bcs caps
=======  ==================================  ==================================  ==================================
-27.5    10.06 to 10.52, 0.90% (9.71-10.04)  9.90 to 10.07, 0.57% (9.69-9.75)    9.49 to 10.10, 1.01% (9.86-10.54)
-2.5     9.62 to 10.38, 0.78% (9.35-9.93)    9.64 to 10.02, 0.61% (9.48-9.72)    9.81 to 10.82, 0.92% (9.41-10.24)
22.5     9.90 to 10.75, 0.65% (9.61-10.35)   9.87 to 10.63, 0.62% (9.71-10.35)   9.28 to 10.06, 0.92% (9.63-10.47)
47.5     9.39 to 10.06, 0.69% (9.77-10.48)   9.54 to 10.16, 0.55% (9.39-9.97)    9.28 to 10.01, 0.73% (9.62-10.38)
72.5     9.94 to 10.68, 0.81% (9.72-10.38)   9.62 to 10.21, 0.56% (9.49-10.05)   9.60 to 10.47, 0.84% (9.26-10.06)
97.5     9.55 to 10.31, 0.76% (9.38-10.05)   9.53 to 10.09, 0.58% (9.94-10.55)   9.70 to 10.57, 0.84% (9.40-10.19)
122.5    9.77 to 10.38, 0.72% (9.57-10.14)   9.78 to 10.33, 0.32% (9.69-10.23)   9.61 to 10.27, 0.65% (9.91-10.60)
=======  ==================================  ==================================  ==================================

Q stays within 9.28 to 10.82 and fc within 1.01% at all 21 points, and every
kick settles under 0.0015 mV. The bench's band and the tool's differ by up to
0.58 in Q at one edge. The bench and the tool can tune to different codes at
T0, and one code moves the tool's Q by up to 0.84, but the two causes were
not separated from model error here. The rows at ss_hot would repeat the ss_cold runs (same
process and caps at the same T0), which signoff notes and skips.

The other hold rows of the same run:

==============================================  =======  =================  =========  ==========
row (conditions)                                runs     Q                  fc error   ringing
==============================================  =======  =================  =========  ==========
hold_t0_*_mc (ff, bcs, T0 -2.5 C, 30 samples)   30       9.09 to 10.90      1.13%      1.7e-3 mV
hold_ff27_* (ff, bcs, T0 27 C)                  1        9.90 to 10.81
hold_ffm10_* (ff, bcs, T0 -10 C)                1        9.16 to 9.99
hold_ffm40_seed4_* (ff, T0 -40 C, samples 1-4)  4        9.33 to 10.47
==============================================  =======  =================  =========  ==========

The three runs that broke the first law reached 12.10, 7.76 and 12.29 (the
fourth sample); they now hold 10.81, 9.16 and 10.47 at worst. The worst
mismatch sample (13) comes within 1.09 of Q 8 and sample 26 within 1.10 of
Q 12.

Outside CI, the hold bench was run at the crossings of signoff/crossings.toml
on a clean clone of commit 52e427c after its CI run (``signoff sim
signoff/crossings.toml hold --samples 0``, 150 s wall and 4.6 CPU-min on two
cores). ff with wcs caps tunes 24 to 37 VDDC codes above ff with bcs caps at
the same T0, so it reads the law far from the ff node. Rows hold_wcs_q_low,
hold_wcs_q_high and hold_wcs_fc judge it:

=======  ============  ===============  =========
T0, C    codes C/Q     Q                fc error
=======  ============  ===============  =========
-27.5    94 / 89       9.54 to 10.22    0.78%
-2.5     91 / 87       9.71 to 10.81    1.26%
22.5     88 / 85       9.80 to 10.80    1.18%
47.5     86 / 84       9.66 to 10.51    1.45%
72.5     83 / 83       9.61 to 10.76    1.14%
97.5     82 / 84       9.48 to 10.61    0.93%
122.5    81 / 86       9.94 to 10.70    1.13%
=======  ============  ===============  =========

At each crossing's own temperature, ss_cold_bcs held Q 9.56 to 9.59 (fc
0.83%), ff_hot_wcs 9.76 to 10.51 (1.18%) and ff_cold 9.72 to 10.10 (0.41%).
ff_hot_floor gave no figure. Both knobs are pinned at the 0.8 V floor there,
so the block cannot tune (fc 21.8% low in the tune bench), and at -40 C its
peak leaves the bench's fixed 80 to 125 MHz window, which the bench reports as
a failed run. The locked hold rows run at the four locked corners only, and
this crossing stays listed here as not measured.

At one point the tool's dQ/dT with both knobs held was compared with ngspice
(tests/test_hold.py: tt, the tool's tuned codes, schematic netlist without
wiring, 25 C and 29 C): -0.0158 per C from the model against -0.0166 per C
from ngspice.

Over the whole range
^^^^^^^^^^^^^^^^^^^^

The same bench, from the same tuning, takes the block over the whole -40 C
to 125 C range on the law, as if the controller never retuned, with the same
points and kicks, and prints those figures with the prefix ``wide_`` for the
project's stretch rows q_wide_low, q_wide_high and no_oscillation_wide. The ff case that oscillated before the
law (tuned at 125 C, Q -256 at 27 C with the supplies held, design review
R32) is damped over the whole range. From the CI run of commit 52e427c:

=========  ======  ================  ===============  =========  ==========
corner     points  Q bench           Q tool           fc error   ringing
=========  ======  ================  ===============  =========  ==========
tt         50      8.84 to 10.63     8.75 to 10.25    1.58%      5.0e-4 mV
ss_cold    14      7.92 to 10.07     7.91 to 9.78     1.56%      7.7e-4 mV
ff_hot     86      5.36 to 10.09     5.53 to 10.38    2.75%      5.6e-4 mV
ss_hot     70      6.66 to 10.24     6.53 to 10.13    3.57%      6.7e-4 mV
=========  ======  ================  ===============  =========  ==========

Q tool is what ``rubiq hold`` prints for the datasheet. Every kick settles,
but Q leaves 8 to 12 at ss_cold once hot, at ff_hot when cold and at ss_hot
when cold, so the stretch row q_wide_low misses and the controller must
retune within hold_c. The law that takes its slopes from T0 holds each hold
range more closely and the whole range less well than the law of c5176aa,
which reached 9.02 at ss_cold and 9.93 at ss_hot. The ringing figures are
listed in the bench's as_printed, as the startup bench's are.

Noise
-----

The noise bench (``rubiq bench noise``) tunes the extracted block as the tune
bench does, and then runs AC and .noise from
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
tt         138 / 133   99.77   10.23  95.01 to 104.77  460.8       3.36%
ss_cold    217 / 209   99.73   10.07  94.90 to 104.81  394.9       3.74%
ff_hot     44 / 47     99.77   9.74   94.78 to 105.02  579.7       2.63%
ss_hot     215 / 212   100.03  9.93   95.12 to 105.19  536.4       3.19%
=========  ==========  ======  =====  ===============  ==========  ===========

The noise row (500 uVrms, a stretch row) misses at ff_hot and ss_hot, and
noise_model (10%) is met at every corner. The tool reads 2.6 to 3.7% low on
the extracted block, because the wire resistance lowers Q by about 4% and
widens the band, and because the wire resistors add noise of their own
(60 uVrms of the 460 at tt in one .noise run with each element's
contribution). The table is that of the CI run of commit c5176aa
(``signoff run signoff/gmc_biquad.toml``). One run takes about 3 s of CPU,
most of it the tuning.

Two-tone IIP3
-------------

The IIP3 bench (``rubiq bench iip3``) tunes the extracted block as the tune
bench does, then drives two equal tones at 98.33 and 101.67 MHz (fc - BW/6
and fc + BW/6 of the 100 MHz target) around the replica's input common mode,
at 10 mV and then 20 mV differential peak per tone. The IM3 products fall on
95 and 105 MHz, at the band edges. Each transient runs at a fixed 0.2 ns step,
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
tt         138 / 133   -6.48       2.974       -106.5 / -88.6 dBV       -159 dBV
ss_cold    217 / 209   -5.37       2.981       -108.9 / -90.9 dBV       -160 dBV
ff_hot     44 / 47     -8.41       2.953       -103.0 / -85.2 dBV       -163 dBV
ss_hot     215 / 212   -4.71       2.977       -110.1 / -92.2 dBV       -161 dBV
=========  ==========  ==========  ==========  =======================  ========

The iip3 row (-10 dBV, a stretch row) is met at every corner. The table is
that of the CI run of commit c5176aa, at the 0.2 ns step. The worst IM3 is the
larger product at each drive, and the floor the largest empty bin at 20 mV. The
bench ran at 0.3 ns until that commit, and there read 0.115 dB (tt) and
0.107 dB (first mismatch sample) below a 0.2 ns reference, more than 2% of
the margin to -10 dBV (Run time, below). With 0.15 ns and 600 ns of settling,
tt read -6.44 dBV in an earlier revision, because trapezoidal integration
pulls the filter's fc down by about 0.3%. One run takes about 45 to 50 s of
CPU, 3 s of it the tuning.

Run time
--------

CI must end within 60 minutes on two cores. The biquad's part was held to 25
minutes and 40 CPU-minutes before the hold rows at every tuning temperature
were added, and the hold bench is held to 8 minutes on two cores, so that the
complex bandpass fits beside them.

Before the search and the window were chosen, one AC sweep and one transient
were timed on the extracted block of commit 9af5235 at tt, one ngspice run on
one core: loading the netlist and the models with an operating point took
0.35 s, a sweep of 401 points (30 to 300 MHz, 400 a decade) 0.66 s more, a
sweep of 40 points 0.08 s more, and a 1 us transient 18.7 s at 0.2 ns and
8.2 s at 0.5 ns. A startup run of that revision, about 35 sweeps and two 1 us
transients at 0.2 ns, was therefore about one third search and two thirds
transient, and both were cut.

Transients are budgeted in simulated microseconds. One CI run of commit
52e427c simulates:

================  =====================================  ==========  ====================
bench             transients                             step        simulated
================  =====================================  ==========  ====================
startup           34 runs, both supply orders, 682 ns    0.5 ns      46.4 us
hold              61 runs, 114 kicks of 392 ns           0.5 ns      44.7 us
iip3              4 corners, 2 drives of 1 us            0.2 ns      8.0 us
planted faults    4 startup runs                         0.5 ns      5.5 us
================  =====================================  ==========  ====================

104.6 us in all. Commit c5176aa simulated 67.7 us with 20 hold kicks at the
four corners, and commit 9af5235 104 us, with 68 us for the startup runs and
20 us for the hold kicks at 0.2 ns, and 8 us each for IIP3 (at 0.3 ns) and
the fault runs.

The step was raised from 0.2 ns only after reference runs at 0.2 ns. At tt and
at the first mismatch sample (seed 1), on one extracted netlist, each figure
that a row judges moved by less than 2% of its margin to the limit:

===============================  ==============  ==============  ==============  ==============
figure                           tt, 0.2 ns      tt, 0.5 ns      sample, 0.2 ns  sample, 0.5 ns
===============================  ==============  ==============  ==============  ==============
startup.ringing_mv               0.00075         0.00089         0.00062         0.00075
startup.settle_mv                0.0032          0.0168          0.0149          0.0312
startup.cm_shift_mv              2.09e-5         2.09e-5         1.07e-5         1.07e-5
startup.latch_mv                 0.02356         0.02351         4.554           4.554
hold.ringing_mv                  0.00143         0.00168         0.00111         0.00133
hold.wide_ringing_mv             0.00042         0.00051         0.00036         0.00044
hold.q_min, q_max, fc_error_pct  equal           equal           equal           equal
===============================  ==============  ==============  ==============  ==============

The largest move is settle_mv, 0.0163 mV at the sample against 2% of its
margin, 0.0194 mV. With the kick at 250 ns it moved by 0.066 mV, more than the
2%, so the kick was moved to 300 ns, where the common modes have settled
further. The IIP3 bench at its former 0.3 ns step read 0.115 dB (tt) and
0.107 dB (sample) below the 0.2 ns reference, more than 2% of the 3.5 dB
margin to -10 dBV, so it runs at 0.2 ns. The hold figures from AC are the same
at both steps, because only the kicks are transients.

``.ci/run`` prints the wall and CPU time of each stage (scripts/stage.py,
CPU of the stage and of every process it waited for), the seconds of each
signoff check from report.json, and the CPU time that each bench printed as
cpu_s, summed over its runs. signoff's report gives no CPU time of its own, so
the benches print theirs. A clean clone of commit 52e427c, held to two cores
with taskset and started with an empty HOME, took 26 min 54 s of wall time
and 46.0 min of CPU time, and ended SIGNOFF PASS:

=====================  ======  ======  ==========================================
stage                  wall s  CPU s   runs
=====================  ======  ======  ==========================================
install                13      11
build (make)           274     528     fit of 42 corners on two workers
pytest                 112     106     503 tests
signoff                1216    2113
 - spec                930             every bench at 4 corners, 30 samples, hold rows
 - faults              285             two planted faults
 - drc, lvs, pex       16
bench hold                     921     61 runs
bench startup                  586     34 runs
bench iip3                     244     4 runs
bench noise                    16      4 runs
bench boundary                 14      4 runs
bench tune                     11      4 runs
bench model                    4       4 runs
=====================  ======  ======  ==========================================

Against the plan's lines for the biquad on two cores, install and build took
4.8 min (5), pytest 1.9 min (3), DRC, LVS and extraction 0.3 min (2), the
benches without the hold about 7.8 min (10), the hold 7.7 min of CPU on two
cores (8) and the faults 4.8 min (3). The fault stage is over its line. Its
four startup runs on the faulted block need 11 to 22 sweeps where no setting
is stable, and bisect at ss_hot (37 sweeps). The build grew from 163 s at
c5176aa because the law's fits now cover five processes at seven
temperatures. A clean clone of commit c5176aa took 16 min 10 s and 26.2
CPU-min, and commit 9af5235 47 min and 78.5 CPU-min (66 min on a busy
machine). A startup run takes about 16 s of CPU (tuning 2 to 3 s), a hold run
10 to 40 s and an IIP3 run about 60 s.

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

In the fault run of the CI run of commit c5176aa the startup bench gave:

=========  =======  =======  ========  ==========  ==========  ======================
corner     VDDC     VDDQ     Q         ringing     held        search
=========  =======  =======  ========  ==========  ==========  ======================
tt         1.142    0.800    -14.25    1195 mV     581 mV      11 sweeps
ss_cold    1.272    0.956    +10.41    1567 mV     760 mV      16 sweeps
ff_hot     1.318    0.800    -1.17     1024 mV     468 mV      22 sweeps
ss_hot     1.320    0.812    +10.24    0.0036 mV   1.4 mV      bisection, 37 sweeps
=========  =======  =======  ========  ==========  ==========  ======================

The search starts from the clean design's codes, because the fault build
never runs ``rubiq predict``. Where no setting is stable (tt and ff_hot) its
Newton steps take VDDQ to the floor, where VDDC is set for fc; VDDC ends
1.142 V at tt where the bisection of the previous revision ended at 1.158 V,
both with Q negative. At ss_cold the faulted block tunes to Q = +10.4 and
still oscillates at power-up, because node 1 is regenerative on its own
(T1 < 0), which ``rubiq check`` names (design review R24). At ss_hot the
search does not settle in eight moves and bisects, and tunes with VDDC at the
1.32 V ceiling, as the bisection of the previous revision did, and the block
settles. no_oscillation fails at three of the four corners.

With the startup bench on VDDC first alone, the patch was applied to a copy
of the working tree on top of commit 52e427c, rebuilt with ``make schematic
layout netlist`` and run with ``signoff sim signoff/gmc_biquad.toml startup
--samples 0``. The faulted block rang at 1194 mV at tt (Q -14.25) and 1027 mV
at ff_hot (Q -1.16), and settled at ss_cold (0.001 mV, Q +10.41) and ss_hot,
so no_oscillation still fails, now at two of the four corners. At ss_cold
the faulted block rang only in the VDDQ-first order, which the bench no
longer runs, and ``rubiq check`` still names ss_cold as regenerative. The [[fault]] entries
themselves were not run through ``signoff run``, whose first step empties
build/signoff/gmc_biquad.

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
ss_cold_bcs   ss         -40 C   bcs   1.186 (193)    1.170 (185)    0.302%   9.570   0.288    settles
ff_hot_wcs    ff         125 C   wcs   0.962 (81)     0.972 (86)     0.152%   9.947   0.516    settles
ff_cold       ff         -40 C   bcs   0.944 (72)     0.934 (67)     0.364%   10.119  0.228    settles
ff_hot_floor  ff         125 C   bcs   0.800 (0)      0.800 (0)      21.8%    8.539   0.214    settles
============  =========  ======  ====  =============  =============  =======  ======  =======  ==========

Supplies are in V and power in mW, from runs of ``signoff sim`` on a clean
clone of commit c5176aa after its CI run, with the benches of this revision.
"settles" means ringing under 0.002 mV, the common modes within 0.016 mV of
their operating point at the kick and 0.00005 mV at the end, and a held
differential output under 0.04 mV after both supply orders. The search took
five or six sweeps at each crossing but ff_hot_floor, whose window is one
code. signoff extracts the block again for signoff/crossings.toml, which
lists gmc_biquad alone, and that extraction is not the one of the main
configuration (the wiring capacitance is split over other pieces of the
nets), so the datasheet, which shows crossings only on the same extraction,
leaves them out.

* ff_hot_floor pins both knobs at the 0.8 V floor. The block cannot tune
  there (fc 21.8% low), which the knob window of the specification does not
  ask of it, and it starts up cleanly, so the floor holds no latch or
  oscillation.
* Every row held at every other crossing, and at the four locked corners
  that the same runs repeated.
