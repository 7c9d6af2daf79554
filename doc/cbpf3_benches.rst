Complex bandpass benches
========================

The tune and model benches of cbpf3 (``rubiq cbpf3-bench tune`` and
``rubiq cbpf3-bench model``, in rubiq/cbpf3_benches.py) drive the block with
quadrature inputs and read the figures of rubiq/quadrature.py from its
outputs. Like the biquad's benches, they are commands that signoff runs at
each corner and mismatch sample, with the header and netlist it supplies.

=========================  ==========================================================
part                       description
=========================  ==========================================================
supplies                   VDDC and VDDQ from ideal sources on the knob grid; a 0 V
                           source in series with the block's VDDC measures its
                           current apart from the replica
input common mode          a self-biased replica of one gin finger on VDDC
input                      0.5 V AC on each half of ini and inq, the n halves
                           inverted; inq at -90 degrees for the signal (I = cos,
                           Q = sin) and at +90 degrees for the image
outputs                    i3 and q3, differential, written as phasors
search reading             an operating point (power, DC balance of all six nodes,
                           temperature), then an AC sweep of the signal sense over
                           fc_target +- 1 bandwidth in 50 kHz steps (41 points)
end deck                   at the tuned codes, the signal sense over fc_target +- 1
                           bandwidth in 20 kHz steps (101 points), then the image
                           sense at fc_target alone
sweep points               fc, fc +- 0.3 MHz and fc +- BW/2 lie on both sweeps
=========================  ==========================================================

The search reads only the signal sense, because fc, the shape, the phase
and the gain that it steers on are all taken from the wanted response. The
image figures are read at fc_target alone, so the image sense runs once, at
the tuned codes. It runs in the same deck as the figures' sweep, with the
phase of the inq sources altered between the two. Two copies of the block
would draw different mismatch in a sample, so the image rejection would
compare two dies. Every deck of a run uses the same circuit lines in the
same order, so a sample draws the same devices in each. The end deck's signal
at fc must repeat the search's reading at the same codes to 1e-6, or the run
fails.

Search
------

VDDC is tuned on fc (the geometric mean of the -3 dB edges) and VDDQ on the
shape, the mean gain at fc +- BW/2 against the gain at fc, aimed at the ideal
prototype's shape as the tool aims it. The search starts at the tool's codes
in build/rubiq/cbpf3_prediction.json. The file is refused when it is missing
or garbled, was made for another target or other sizes, has no entry for
the corner, or did not reach its target there.

Each move measures the four neighbour codes in one deck and takes a Newton
step with their slopes. The VDDC step is rounded first and the VDDQ step is
then taken at that VDDC code. The search ends where neither VDDC neighbour
lies nearer the target fc and neither VDDQ neighbour nearer the target
shape, so it ends on the grid and its neighbours confirm it.

fc and the shape are poor guides far from the answer. A peaked band has two
humps, and its edges are read around the higher one, so fc can jump by
several hundred kHz from one code to the next. The shape has a second crossing on the
over-damped side (VDDQ code 62 at tt, with a gain of -10 dB), and between
the two crossings its slope changes sign. Where fc lies more than 3% from
its target or the shape more than 0.5 dB from its own, the search therefore
steps on two smooth quantities first:

* the phase of the wanted response at the shift sqrt(fc^2 + (BW/2)^2), which
  is zero on the ideal block whatever its damping, for VDDC
* the gain at fc against the tool's predicted gain, which rises with VDDQ
  (0.29 dB a code at tt), for VDDQ

Near the target, a shape still more than 0.5 dB off is stepped with VDDC
held. Steps are limited to 16 VDDC codes and 8 VDDQ codes. A step that
rounds to nothing or returns to visited codes gives way to a move to the
nearer neighbours. After 16 moves, or where the neighbours lead back, the
visited codes of least joint error (fc over 1% of the target plus shape over
0.1 dB, the tool's weights) stand, and the run prints ``confirmed = 0``.

On the schematic-level netlist, from the tool's codes without wiring, the
search needed no move at tt. We started it there from twelve other codes at
tt, up to 23 VDDC codes and 18 VDDQ codes away on every side. Every start
ended on the same codes (103 / 112), in two to five moves and 13 to 27
settings. Without the phase and gain steps, three of the first six starts
ended unconfirmed or on the over-damped crossing.

On the extracted netlist the tool's codes, which now take the extracted
wiring (doc/cbpf3.rst, Wiring), lie within one code of the tuned ones at
every corner that the tool reaches, and within two codes on every mismatch
sample. A sample is tuned from the tool's tt codes, as a die would be.

Figures
-------

The tune bench prints fc_error_pct, bw_error_pct, flatness_db, gain_db,
image_db, irr_db, power_mw, vddc, vddq and their codes. The band figures are
read from the end deck's sweep as ``rubiq.quadrature.figures`` reads them,
image_db and irr_db from both senses at fc_target, and the power from the
search's operating point at the tuned codes. It also prints the search's record (start codes, moves, settings
measured, confirmed) and held_mv, the largest differential DC of any node.
A node held more than 100 mV off balance counts as latched, and a latched
reading counts as no band in the search.

The image rejection of a matched block is infinite, and signoff reads only
finite numbers (a printed ``inf`` reads as no value, and the row fails). The
bench therefore prints image_db and irr_db at most at 240 dB, the resolution
of the phasors (``IMAGE_FLOOR`` of 1e-12), and prints ``irr_at_ceiling = 1``
when it did. The irr_mc row judges only mismatch samples, whose rejection
lies near 50 dB. A sample set whose mismatch does not act would print the
same ceiling for all 30 samples, which signoff refuses.

The model bench reads the block at the tool's codes on the 20 kHz sweep and
prints fc_error_pct and bw_error_pct against the tool's predicted centre and
bandwidth, with the measured flatness, gain and power beside them. It also
compares design/cbpf3_wiring.toml with the extracted netlist, and fails when
the table no longer matches the layout.

Sweeps
------

The figures' sweep was checked against a reference sweep of fc_target +- 1.6
bandwidths in 5 kHz steps (641 points) on the extracted netlist, at the
tuned codes of each corner that the tool reaches
(``scripts/cbpf3_sweep_check.py``). Each row's share is the distance of the
two figures over the magnitude of the row's margin at the reference. The
gain is read at fc_target, the flatness window ends on sweep points, and the
image, image rejection and power do not depend on the sweep.

==========  ========  =========  ==========  ========  ==========
corner      codes     fc_reach   bandwidth   model_fc  model_bw
==========  ========  =========  ==========  ========  ==========
tt          139/151   0.16%      0.80%       0.08%     0.29%
ss_cold     175/184   0.00%      0.83%       0.08%     0.29%
ff_hot      123/144   0.06%      0.53%       0.03%     0.18%
==========  ========  =========  ==========  ========  ==========

Flatness and gain moved by nothing, and the worst share is 0.83%, under the
2% that a cheaper sweep may take. On the tool's model at every reached
corner, the 50 kHz step of the search moves the bandwidth by up to 7% of its
margin, so the search's sweep is not used for figures.

The search's 50 kHz step reads fc to about 0.02%, against 8 kHz (0.4%) a
VDDC code. One of the 30 samples (21) ended unconfirmed at tt: its four codes
139 and 140 by 150 and 151 form a cycle in which each lies nearer on one knob
than the next. The reference sweep at those four codes gives the same cycle,
so it is the die's and not the sweep's. The least joint error (139 / 150)
stands there, 0.19% from fc.

Checks
------

tests/test_cbpf3_benches.py covers the decks (the search's signal sense
alone, the end deck's image sense at fc, the I drive alone scaled), the data
files (missing, empty, garbled, short, off the planned frequencies, holding
nan), an end deck that drew another die, the prediction refusals, and the
search on stand-in error functions from each side, at the window edges,
either side of the move limit, without any confirmed point and without a
band. A netlist of the ideal prototype built from transconductances reads
the tool's figures through ngspice to 1e-6. The sweep check reads its rows
from the limits file, judges shares just either side of 2% in both
directions and a row on its limit, and compares the figures' sweep with the
reference on the tool's model at every reached corner and three VDDQ codes
either side. tests/test_cbpf3_wiring.py covers the wiring table (written and
read back from a stand-in extraction, refused when missing, garbled, made
for other sizes or leaving a node bare, and judged against a changed
extraction either side of its tolerance).

The image rejection is checked against the formula 20 log10((2 + e) / e) for
an I drive 1 + e times the Q drive. On the ideal netlist the bench reads
46.064 dB for e = 1% and either side of the 35 dB row for e = 3.57% and
3.67%. On the schematic-level netlist at the tool's tt codes (139 / 150) it
reads 46.064 dB, as the tool's model does with the gm of gin_i scaled by
1.01. The nominal schematic-level block reads 205 dB there.

Results
-------

``signoff run signoff/cbpf3.toml`` on the RC-extracted block, with the tool's
prediction from the committed wiring table. The tool's codes and the codes
that the tune bench found:

==========  ===========  ===========  ========  ========  ==========  ======  ========  ======  =====
corner      tool codes   tuned codes  fc error  bw error  flatness    gain    image     power   moves
==========  ===========  ===========  ========  ========  ==========  ======  ========  ======  =====
tt          139 / 150    139 / 151    0.016%    6.73%     1.326 dB    3.35    53.3 dB   0.213   1
ss_cold     175 / 183    175 / 184    0.005%    6.78%     1.305 dB    3.48    53.6 dB   0.191   1
ff_hot      124 / 143    123 / 144    0.107%    7.01%     1.370 dB    3.15    53.3 dB   0.281   2
ss_hot      not reached  refused
==========  ===========  ===========  ========  ========  ==========  ======  ========  ======  =====

Gain is in dB and power in mW. At the tool's codes the model bench read fc
within 0.05% and the bandwidth within 0.24% of the prediction at tt, ss_cold
and ff_hot (model_fc and model_bw allow 10%). Two runs, each on its own
extraction, agreed to the fourth digit. The tool does not reach fc at
ss_hot, so both benches refuse that corner and its rows fail. With both
knobs near the ceiling there (VDDC code 260, VDDQ codes 240 to 260) the
extracted block centres 178 to 182 kHz (about 9%) under fc, as the tool's
9.41% shortfall of the shift foretells. Flatness fails its 1.0 dB row at
every corner, and power its 0.25 mW row at ff_hot.

Over the 30 mismatch samples at tt the image rejection lies between 40.8 dB
(sample 9) and 56.6 dB, over the 35 dB of irr_mc. The nominal extracted block
reads 52.4 dB at tt, because its layout is not an exact mirror. The samples tuned
to VDDC codes 138 to 140 and VDDQ codes 149 to 153, in 0 to 4 moves and 5 to
13 settings.

Run time
--------

CPU times with one ngspice thread on this machine. On the extracted netlist
an operating point takes about 0.6 s and an AC point about 35 ms, and every
AC sweep repeats the operating point.

====================================================  =======
run                                                   CPU s
====================================================  =======
extracted, tune at tt from the tool's codes           31
(8 settings, 1 move)
extracted, model at tt                                7.6 to 8.6
extracted, one AC sweep of 641 points                 22
schematic level, tune from the tool's codes           1.1
(5 settings)
schematic level, tune from codes 22 / 18 away         3.9
(27 settings)
schematic level, model (1 setting)                    0.8
schematic level, 8 us kicked transient, 0.2 ns step   33.3
schematic level, 8 us kicked transient, 0.5 ns step   11.2
schematic level, 8 us kicked transient, 1 ns step     6.0
schematic level, 8 us kicked transient, 2 ns step     3.6
====================================================  =======

The whole ``signoff run signoff/cbpf3.toml`` under ``taskset -c 2,3`` took
9 min 11 s and 10 min 23 s in two runs, with 18 and 20 CPU minutes, of
which the 30 samples of the tune bench took 15 and 17. Read in both senses on the 641-point sweep, a move of five
settings took about 4 minutes, and the tool's codes without wiring lay 36
VDDC codes from the tuned ones at tt.

The transient starts at the operating point of the tuned supplies with a
20 mV differential kick of 5 ns on ini. Its peak output (0.219 mV) and the
peak-to-peak in the last 2 us (0.35 uV) agree to 0.1% between the 0.2 ns and
2 ns steps. At 1 ns, the startup bench's 68 transients and the hold bench's
12 take about 8 CPU minutes before extraction.
