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
one reading                an operating point (power, DC balance of all six nodes,
                           temperature), then one AC sweep in each sense
sweep                      fc_target +- 1.6 bandwidths, 5 kHz steps (641 points), so
                           fc, fc +- 0.3 MHz and fc +- BW/2 are sweep points
=========================  ==========================================================

Both senses run on the same circuit in one deck, with the phase of the inq
sources altered between the two sweeps. Two copies of the block would draw
different mismatch in a sample, so the image rejection would compare two
dies. Every deck of a run uses the same circuit lines in the same order, so
a sample draws the same devices in each.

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

From the tool's codes at tt the search needs no move. We started it from
twelve other codes at tt, up to 23 VDDC codes and 18 VDDQ codes away on
every side. Every start ended on the same codes (103 / 112), in two to five
moves and 13 to 27 settings. Without the phase and gain steps, three of the
first six starts ended unconfirmed or on the over-damped crossing.

Figures
-------

The tune bench prints fc_error_pct, bw_error_pct, flatness_db, gain_db,
image_db, irr_db, power_mw, vddc, vddq and their codes, all from
``rubiq.quadrature.figures`` at the tuned codes and the operating point
there. It also prints the search's record (start codes, moves, settings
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

The model bench reads the block at the tool's codes and prints
fc_error_pct and bw_error_pct against the tool's predicted centre and
bandwidth, with the measured flatness, gain and power beside them.

Checks
------

tests/test_cbpf3_benches.py covers the deck (both senses, the I drive alone
scaled), the data files (missing, empty, garbled, short, off the planned
frequencies, holding nan), the prediction refusals, and the search on
stand-in error functions from each side, at the window edges, either side of
the move limit, without any confirmed point and without a band. A netlist of
the ideal prototype built from transconductances reads the tool's figures
through ngspice to 1e-6.

The image rejection is checked against the formula 20 log10((2 + e) / e) for
an I drive 1 + e times the Q drive. On the ideal netlist the bench reads
46.064 dB for e = 1% and either side of the 35 dB row for e = 3.57% and
3.67%. On the schematic-level netlist at the tool's tt codes it reads 46.064
dB, and the tool's model with the gm of gin_i scaled by 1.01 gives 46.065 dB.
The nominal block reads 199 dB there.

Results
-------

Both benches on the schematic-level netlist (``topology_netlist`` of
design/cbpf3.toml, model lines of ``Corner.model_lines()``), against the
tool's prediction of the same design:

==========  ===========  ===========  ========  ========  ==========  ======  ========  ======  =====
corner      VDDC (code)  VDDQ (code)  fc error  bw error  flatness    gain    image     power   moves
==========  ===========  ===========  ========  ========  ==========  ======  ========  ======  =====
tt          1.006 (103)  1.024 (112)  0.011%    7.33%     1.386 dB    3.45    56.1 dB   0.151   0
ss_cold     1.096 (148)  1.112 (156)  0.158%    7.73%     1.336 dB    3.99    56.6 dB   0.141   1
ff_hot      0.936 (68)   0.970 (85)   0.039%    7.84%     1.461 dB    3.50    56.2 dB   0.186   1
ss_hot      1.280 (240)  1.310 (255)  0.020%    6.51%     1.309 dB    3.44    56.1 dB   0.336   0
==========  ===========  ===========  ========  ========  ==========  ======  ========  ======  =====

Gain is in dB and power in mW. The model bench at the tool's codes read
fc and bandwidth within 0.05% of the prediction at all four corners. The
design does not yet meet the flatness row (1.0 dB) at any corner, nor the
power row (0.25 mW) at ss_hot, as the tool predicts. Three mismatch samples
at tt read 48.3, 49.7 and 52.8 dB of image rejection, both from our own
headers and through ``signoff sim`` with a trial configuration that lists
the two benches, which judged the irr_mc row on them.

Run time
--------

CPU times with one ngspice thread on this machine, schematic-level netlist at tt:

====================================================  =======
run                                                   CPU s
====================================================  =======
tune, from the tool's codes (5 settings)              1.1
tune, from codes 22 / 18 away (27 settings)           3.9
model (1 setting)                                     0.8
8 us kicked transient, 0.2 ns step                    33.3
8 us kicked transient, 0.5 ns step                    11.2
8 us kicked transient, 1 ns step                      6.0
8 us kicked transient, 2 ns step                      3.6
====================================================  =======

The transient starts at the operating point of the tuned supplies with a
20 mV differential kick of 5 ns on ini. Its peak output (0.219 mV) and the
peak-to-peak in the last 2 us (0.35 uV) agree to 0.1% between the 0.2 ns and
2 ns steps. At 1 ns, the startup bench's 68 transients and the hold bench's
12 take about 8 CPU minutes before extraction.
