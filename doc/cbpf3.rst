Complex bandpass cbpf3
======================

cbpf3 is a third-order complex bandpass Gm-C filter for a low-IF receiver. It
passes a signal at +2 MHz in a 1 MHz band and rejects its image at -2 MHz. It
follows the third-order filter of "A Study of the Configuration of Complex
Bandpass Gm-C Filters" (the slides on the third-order complex bandpass Gm-C
filter, on moving the poles, and on the third-order filter with g0). The
block has a design file, a prediction of the tool, a generated schematic and
layout, and the tune and model benches of doc/cbpf3_benches.rst.

The filter has an I path and a Q path, each a chain of three nodes (i1, i2,
i3 and q1, q2, q3) with a floating MIM capacitor Cf across each node. In
each path g1 pairs couple node 1 with node 2 and node 2 with node 3, one pair
each way. Each node is joined to its partner in the other path by two g2
pairs of opposite sign, one each way, which shift the lowpass prototype up to
+2 MHz. gin drives node 1 of each path from its input, and the output is node
3 of both paths. Every node has a CM pair on VDDC and a GEN pair on VDDQ, as
in the biquad. The 28 pairs and their signs are listed in doc/model.rst
(Topologies). The nets below are those of the topology list.

==================  =========  ==================================================
net                 direction  description
==================  =========  ==================================================
inip, inin          input      I input, common mode at the trip point of a VDDC
                               inverter
inqp, inqn          input      Q input, lagging the I input by 90 degrees for the
                               wanted signal
i3p, i3n            output     I output
q3p, q3n            output     Q output
i1p/n, i2p/n,       internal   nodes 1 and 2 of both paths
q1p/n, q2p/n
vddc                supply     gin, g1, g2 and the CM pairs (centre-frequency knob)
vddq                supply     GEN pairs of all six nodes (damping knob)
vss                 ground     every NMOS source
==================  =========  ==================================================

First sizing
------------

design/cbpf3.toml holds the first sizing. Finger counts are per half of a
pair, and nodes 1 and 3 of both paths are sized alike.

=========================  ================================================
item                       value
=========================  ================================================
unit finger                NMOS 0.3 um, PMOS 0.6 um
signal length              4 um (gin, g1, g2)
control length             6 um (CM and GEN pairs)
Cf                         1.35 pF floating on each node, 2.7 pF on each
                           half node
gin                        4 fingers
g1                         1 finger
g2                         6 fingers at every node
CM pairs                   13, 10, 13 fingers (nodes 1, 2, 3)
GEN pairs                  11, 10, 11 fingers (nodes 1, 2, 3)
target                     fc 2 MHz, bandwidth 1 MHz
=========================  ================================================

The sizing was picked from the candidates of scripts/cbpf3_first_sizing.py,
which predicts each candidate at the four locked corners on the sizing fit
(signal length 4 or 6 um, control length 4, 6 or 8 um, Cf 0.8 to 1.7 pF).
The candidates showed three limits:

* With Cf at 1.7 pF or more, or with a 6 um signal length at 1 pF, ss_hot
  cannot reach fc with VDDC at 1.32 V.
* With 4 um control fingers the end nodes cannot be damped by g0 while the
  middle node sits near zero. T_end - T_mid must be g0, about 1.4 times the
  gm of one signal finger, and it comes in steps of one control finger's gm,
  which at 4 um is one signal finger's.
* 8 um control fingers moved the tuned VDDC up by 70 mV through their gate
  capacitance.

No least-area search has been run for cbpf3.

Prototype
---------

With ideal transconductors and equal node capacitance C, the two paths are
combined as V = V_I + j V_Q. Each node then sees the admittance sC + T - j g2,
where T is its damping, so the filter is the real lowpass ladder moved by
s' = s - j wc with wc = g2/C. With the end nodes damped by g0 and the middle
node lossless, the response from the input to node 3 is

    H(s) = -gin g1^2 / ((s'C + g0) (s'^2 C^2 + s' C g0 + 2 g1^2))

The slides take the output as a difference of node voltages and have two
finite zeros. Here the output is node 3 alone, which has none.

* g1 = g0/sqrt(2) makes the denominator a third-order Butterworth with its
  -3 dB edges at wc +- g0/C, so g0 = pi BW C.
* The band is symmetric about wc/2pi in frequency, so the geometric mean of
  its edges lies at sqrt(f^2 - (BW/2)^2) for a shift f. g2 is therefore set
  for the shift sqrt(fc^2 + (BW/2)^2) = 2.0616 MHz (design review R20). A
  shift of fc alone reads the centre 3.175% low.
* The gain at the centre is gin/(2 g0). gin = 2.8 g0 gives 2.92 dB, near the
  middle of the 0 to 6 dB gain row.
* Each node's I-to-Q pair has the opposite sign of its Q-to-I pair. Of the
  eight sign choices over the three nodes, only the one cbpf3 is built with
  puts all three poles at positive frequency, the condition of the slide on
  moving the poles.

For C = 2 pF ``rubiq.quadrature.prototype_gm`` gives g0 = 6.283 uS,
g1 = 4.443 uS, g2 = 25.906 uS and gin = 17.593 uS. tests/test_quadrature.py
reads the ideal prototype at these values with the figures below:

================================  ==================================
figure                            ideal prototype, C = 2 pF
================================  ==================================
fc                                2 000 000.12 Hz
bandwidth                         999 999 Hz
flatness                          0.5803 dB
gain                              2.9225 dB
image                             54.583 dB
image rejection, matched          infinite
image rejection, 1% on one gin    46.06 dB
poles (s/2pi)                     -0.25 + j1.6285, -0.5 + j2.0616,
                                  -0.25 + j2.4946 MHz
================================  ==================================

The design's half nodes carry 2.7 pF of MIM and 0.40 to 0.53 of that again
in devices, so its conductances are larger than these in the same ratios.

Knobs
-----

VDDC feeds gin, g1, g2 and the CM pairs and sets fc, because every signal g
scales with it. Once VDDQ has set the Butterworth shape (g0 = sqrt(2) g1),
the bandwidth follows g1 and BW/fc is the ratio of g1 to g2. Both share the
unit finger and the signal length, so that ratio is one of finger counts (1
to 6 here, against 0.1715 in the prototype) and holds as VDDC moves. The
bandwidth is therefore set by sizing, and no knob corrects it (design review
R18). VDDQ feeds the GEN pairs
of all six nodes and sets the damping, about g0 at the end nodes and near
zero at the middle node. It moves the centre gain far more than the
bandwidth, so it is tuned on the shape of the response. Both knobs run in
2 mV codes from 0.8 V (code 0) to 1.32 V (code 260), as for the biquad.

Figures
-------

rubiq/quadrature.py reads a sweep as the tune bench will. The signal drive is
I = cos and Q = sin (input phasors a and -j a), and the image drive is I = cos
and Q = -sin (a and +j a). The wanted response is (V_I + j V_Q)/(2a), the
positive-sense output over the positive-sense input.

===========  ================================================================
figure       definition
===========  ================================================================
fc           geometric mean of the -3 dB edges of the wanted response. Each
             edge lies 3 dB under the largest sampled gain, interpolated
             linearly in dB against frequency.
bandwidth    distance between the same edges
flatness     largest minus smallest wanted gain over fc_target +- 0.3 MHz,
             both ends interpolated in dB
gain         I output over I input at fc_target, signal drive
image        I output for the signal drive over I output for the image
             drive, at fc_target
irr          wanted output at +fc_target for the signal drive over wanted
             output at +fc_target for the image drive, infinite where the
             image leaves under 1e-12 of the wanted output
===========  ================================================================

The point figures read the sweep point at fc_target, which must lie within
1e-6 of it, and are never interpolated. A sweep that does not fall 3 dB on
both sides of its peak, or does not cover the flatness window, is refused.
The tool's sweep runs from fc - 1.6 BW (at least 0.05 fc) to fc + 1.6 BW on a
0.25% geometric step, with fc and fc +- 0.3 MHz added.

Tuning
------

``rubiq.cbpf3.tune`` tunes each corner in the knob window, 0.8 V to the
corner's 1.32 V ceiling.

#. VDDC is bisected so that the middle node's own shift g2/C meets the aim,
   at first sqrt(fc^2 + (BW/2)^2). The shift is taken from the matrices and is
   defined whether or not a band forms at the present VDDQ.
#. At that VDDC, VDDQ is scanned on a 10 mV step for crossings of the shape
   with its target. The shape is the mean gain at fc +- BW/2 against the gain
   at fc, and its target is that of the ideal prototype, -3.20 dB. Each
   crossing is refined by bisection, and the one whose gain at fc lies
   nearest the prototype's 20 log10(1.4) = 2.92 dB is kept. The shape
   crosses its target more than once where a node's damping changes sign,
   and an over-damped crossing can be the flatter one while it loses
   gin/(2 g0) of gain. After the first round the scan keeps to 50 mV either
   side of the chosen crossing.
#. The centre is measured and the aim is scaled by fc over the measured
   centre.

The three steps repeat until the centre lies within 0.1% of fc, eight rounds
at most. The nearest codes of both knobs and their
eight neighbours are then scored by the fc error in units of 1% of fc plus
the shape error in units of 0.1 dB, and the best pair is kept. A knob that
cannot set its quantity in the window leaves the corner "not reached", with a
note of how far it fell short.

Mismatch
--------

Image rejection is not tuned, because both paths share the knobs. The tool
draws every pair's gm 30 times (seed 1) and reads the image rejection at fc
of each draw. Each pair's relative sigma is the fit's measured gm sigma of one
finger at the pair's supply over sqrt(2 n) for n fingers a half, since the
pair's differential gm is the mean of its two halves. The finger sigma comes
from the mismatch-over-supply table of the fit (doc/model.rst), with every
kit mismatch term on at the finger's trip point over 30 seeds of 8 copies.
It therefore carries the device gm/ID that the plan's area estimate uses, and
is not computed from gm/ID and a Pelgrom A_VT.

Note the limits of the draws:

* They are made at the nominal die's tuned codes and are not retuned each.
  The benches will tune every sample, and the difference will show there.
* Output conductance and capacitance mismatch are not drawn.

Sizing rules
------------

The rules are checked at the four locked corners with their cap settings and
at sf and fs (27 C, typical capacitance). ``rubiq predict`` prints each rule
that fails with its margin.

==================  ==============================================  =====================
rule                holds                                           specification row
==================  ==============================================  =====================
reached             fc and shape reached in the window
vddc_window,        tuned code at least 50 mV inside 0.8 to
vddq_window         1.32 V
fc_reach            centre within 5% of fc                          fc_reach (5%)
bandwidth           within 5% of the target, by sizing              bandwidth (10%)
flatness            at most 0.8 dB                                  flatness (1.0 dB)
gain                0 to 6 dB                                       gain (0 to 6 dB)
cm_radius_tuned     loop radius at most 0.5 at the tuned supplies
cm_radius_any_vddq  loop radius under 1 for VDDQ from 0 V to the
                    ceiling in 0.1 V steps, at the tuned VDDC
end_damping         T of nodes 1 and 3 above zero
power               at most 0.2 mW from both supplies               power (0.25 mW)
cap_share           device capacitance of every half node at most
                    0.5 of its MIM capacitance
irr_worst           worst of 30 draws at least 38 dB                irr_mc (35 dB)
==================  ==============================================  =====================

The bandwidth is held to 5% so that flatness keeps its margin (design review
R20). The share rule keeps half the node on MIM, so that fc follows the MIM
more than the bias of the devices. There is no sizing rule for the 40 dB
image_band row, whose figure the prediction prints.

Prediction
----------

``make predict-cbpf3`` (``rubiq predict --design design/cbpf3.toml``) writes
build/rubiq/cbpf3_prediction.json. It takes the block's extracted wiring from
design/cbpf3_wiring.toml (see Wiring below). The table is from that command
on the fit that ``make fit-cbpf3`` made at commit a42424f from the same units
and corners. radius is the common-mode loop at the tuned supplies and worst
its largest over VDDQ from 0 V, share is the device and wiring over the MIM
capacitance of the worst half node, and IRR is the worst of the 30 draws at
fc.

=======  =====  ====  =====  ====  =====  =====  ====  =====  =====  =====  ======  =====  =====  ======
corner   VDDC   code  VDDQ   code  fc     BW     flat  gain   image  power  radius  worst  share  IRR
         (V)          (V)          (MHz)  (MHz)  (dB)  (dB)   (dB)   (mW)                         (dB)
=======  =====  ====  =====  ====  =====  =====  ====  =====  =====  =====  ======  =====  =====  ======
tt       1.078  139   1.100  150   1.999  0.932  1.33  3.38   50.7   0.213  0.487   0.646  0.72   42.9
ss_cold  1.150  175   1.166  183   1.999  0.931  1.31  3.46   51.0   0.191  0.481   0.634  0.64   41.6
ff_hot   1.048  124   1.086  143   2.001  0.931  1.39  3.05   50.4   0.282  0.488   0.657  0.82   44.4
ss_hot   --     --    --     --    --     --     --    --     --     --     --      --     --     --
sf       1.082  141   1.102  151   2.003  0.934  1.36  3.20   50.6   0.217  0.487   0.645  0.72   42.9
fs       1.074  137   1.096  148   2.000  0.934  1.33  3.29   50.7   0.211  0.488   0.646  0.72   43.0
=======  =====  ====  =====  ====  =====  =====  ====  =====  =====  =====  ======  =====  =====  ======

ss_hot is not reached: with VDDC at 1.32 V the shift g2/C stays 9.41% under
its aim, so the row holds no figures.

The wiring adds 0.60 to 0.68 pF to each node of the half circuit, about 16%
of the 3.8 to 4.0 pF that the devices and the MIM give it. It moves the tuned
VDDC up by 72 mV at tt (code 103 to 139) and out of the window at ss_hot,
where the prediction without wiring needed 1.280 V. The reached corners land
within 0.15% of fc, the gain lies 0.1 to 0.5 dB over the prototype's, and the
worst draw of image rejection is 41.6 to 44.4 dB, over the 38 dB rule. The
end nodes hold T of 13.1 to 14.8 uS and the middle nodes 0.4 to 0.8 uS. The
sizing rules fail in 19 places at the reached corners:

=======  ==================  ============  ===========
corner   rule                value         margin
=======  ==================  ============  ===========
tt       bandwidth           -6.8%         -1.8%
tt       flatness            1.33 dB       -0.53 dB
tt       power               0.213 mW      -0.013 mW
tt       cap_share           0.72          -0.22
ss_cold  bandwidth           -6.9%         -1.9%
ss_cold  flatness            1.31 dB       -0.51 dB
ss_cold  cap_share           0.64          -0.14
ff_hot   bandwidth           -6.9%         -1.9%
ff_hot   flatness            1.39 dB       -0.59 dB
ff_hot   power               0.282 mW      -0.082 mW
ff_hot   cap_share           0.82          -0.32
sf       bandwidth           -6.6%         -1.6%
sf       flatness            1.36 dB       -0.56 dB
sf       power               0.217 mW      -0.017 mW
sf       cap_share           0.72          -0.22
fs       bandwidth           -6.6%         -1.6%
fs       flatness            1.33 dB       -0.53 dB
fs       power               0.211 mW      -0.011 mW
fs       cap_share           0.72          -0.22
=======  ==================  ============  ===========

* ss_hot is not reached. The first sizing left it 40 mV of VDDC without
  wiring, and the wiring takes more than that.
* The bandwidth is 6.6 to 6.9% narrow at every reached corner. It misses the
  5% of sizing and lies inside the 10% of the bandwidth row. g2 over g1 is
  six fingers to one, against the 5.83 of the prototype, which alone accounts
  for about 3%.
* Flatness fails the 0.8 dB rule and the specification's 1.0 dB at every
  reached corner. Most of it comes from the narrow band, whose edges fall
  inside fc +- 0.3 MHz by more than the prototype's.
* The higher VDDC raises the power over the 0.2 mW rule at tt, ff_hot, sf
  and fs, and over the specification's 0.25 mW at ff_hot (0.282 mW).
* The share counts the wiring with the devices, so no corner keeps half its
  node on MIM. The node-to-node wiring of a larger Cf would not grow with
  it.

Without wiring (commit c0a29ab) the same sizing reached every corner, ss_hot
at VDDC 1.280 V and 0.336 mW. There the inverters run at gm/I of about 10,
against 15 at tt and 1.0 V. With the plan's 2 pF half node the same count of
transconductors would draw about half as much, but a finger of 0.3 um at
4 um gives about twice the g1 of that node, and longer signal fingers raise
the device share (0.65 to 0.83 at 6 um signal and control lengths with cf
0.8 pF, where ss_hot drew 0.238 mW, in a run of the candidates that
scripts/cbpf3_first_sizing.py now lists, on a fit of the same six corners).
``rubiq predict`` exits 0 while rules fail or a corner is not reached, so
``make all`` runs through and the rules gate nothing yet.

Wiring
~~~~~~

design/cbpf3_wiring.toml holds the extracted capacitance between each pair
of nets of which one is a node net (119 pairs), in fF, with the sizes it was
extracted for. scripts/cbpf3_wiring.py (``make cbpf3-wiring``) writes it from
build/signoff/cbpf3/netlists/cbpf3.spice, the RC extraction of the last
signoff run. The prediction runs in ``make all`` before signoff extracts, so
it reads the committed table. Input and supply nets count as ground in the
half circuit, and a coupling between the p and n halves of a node counts
twice.

The table must be generated again whenever the sizes or the layout change:

* ``rubiq predict`` refuses a table made for other sizes than
  design/cbpf3.toml, and a missing or garbled one.
* The model bench compares the table with the netlist that signoff extracted
  and fails where a coupling differs by more than 0.01 fF plus 0.1%, so a
  changed layout fails the model rows until the table is renewed.

Views
-----

``rubiq schematic`` and ``rubiq layout`` build the block beside the biquad,
with one sub-cell for each pair role (cbpf3_gin_i to cbpf3_gen_q3) and one for
the capacitor (cbpf3_cf), from the sizes in design/cbpf3.toml. The layout
generator is rubiq/cbpf3_layout.py.

=====================  =========  =================================================
port                   direction  description
=====================  =========  =================================================
inip, inin             input      I input, differential
inqp, inqn             input      Q input, lagging the I input by 90 degrees
i1p ... i3n            output     I-path nodes, i3 is the I output
q1p ... q3n            output     Q-path nodes, q3 is the Q output
vddc                   supply     gin, g1, g2 and CM pairs (centre-frequency knob)
vddq                   supply     GEN pairs (damping knob)
vss                    ground     substrate ring and every NMOS source
=====================  =========  =================================================


Floorplan
~~~~~~~~~

The I path lies left of the vertical axis and the Q path right of it, as its
mirror image. Every pair with a twin in the other path sits at the mirrored
place and is drawn mirrored, so both see the same neighbours and wiring. Each
g2 pair straddles the axis. The rows, from the bottom:

=====  ======  ===========  ====================================================
row    supply  on the axis  I-path pairs, from the axis outward
=====  ======  ===========  ====================================================
1      VDDC    g2_q1i       cm_i1
2      VDDQ    g2_i1q       gen_i1
3      VDDC    g2_q2i       cm_i2, g1_i23, g1_i32
4      VDDQ    g2_i2q       gen_i2
5      VDDC    g2_q3i       cm_i3
6      VDDQ    g2_i3q       gen_i3
7      VDDC    none         g1_i21, g1_i12, gin_i
=====  ======  ===========  ====================================================

* Each VDDC row shares the channel above it with the VDDQ row that follows,
  which is drawn upside down so both reach the channel. Each of these bands
  holds one node of both paths.
* Rows whose ground rails face each other stand 0.3 um apart, which keeps
  their tap rows at the Activ spacing. Their rails and straps are joined
  across the whole block and run out to the ring.
* A g2 pair in a VDDQ row stands 2 um from the GEN pairs on either side,
  because wells of different nets need 1.8 um between them (NW.b1). It takes
  VDDC through a 1 um Metal3 strap on the axis from the g2 pair of the VDDC
  row below.
* Every pin piece reaches the bus of its net through a Metal3 stub and Via3,
  as in the biquad. Where the stubs of the upper row of a band would meet
  those of the lower row, the upper groups move outward in 0.5 um steps.
* A channel holds the Metal4 buses of the nets its two rows use. The p buses
  nest inside the n buses, so each bus of a node has the same neighbours as
  its twin, and an I bus shares its track with its Q twin where their spans
  stay 1 um apart.
* The capacitors sit in one row above the last channel in the order cf_i1,
  cf_i2, cf_i3, cf_q3, cf_q2, cf_q1, the Q capacitors mirrored, so node 3 of
  both paths lies at the axis. Each terminal drops on Metal5 to the lowest bus
  of its net and lands with Via4 on every bus of that net on the way.
* Metal3 supply spines run up both ends of the rows, VDDC inside and VDDQ
  outside, and each row's Metal2 strap runs out to the spines of its supply.
  The VDDQ rows break at the axis, so the channel of the node-2 band carries a
  VDDQ bus between its p and n buses that joins the two VDDQ spines.
* The input buses of the top channel run out on Metal4 over the ring, the I
  input to the left edge and the Q input to the right. Each node is labelled
  at the outer end of its lowest bus, and the supplies on the left spines.
  VSS is the lower side of the ptap ring, which is drawn as the biquad's.

Layout results
~~~~~~~~~~~~~~

Figures are from ``signoff run signoff/cbpf3.toml --only drc,lvs,pex`` at
commit e7816df, which extracts the block with wire resistance
(parasitics = "rc").

=======================================  ==============================  ========================================
figure                                   value                           command
=======================================  ==============================  ========================================
area                                     38,863 um2 (439.92 x 88.34 um)  ``signoff run signoff/cbpf3.toml``
DRC, LVS, extraction with RC             pass, 124 devices               ``signoff run signoff/cbpf3.toml``
extracted wiring                         8377 resistors, 490 capacitors  the extracted netlist
wiring capacitance of a node net         407 to 461 fF                   ``rubiq wiring --cell cbpf3``
of which between p and n of a node       190 to 221 fF                   the extracted netlist
=======================================  ==============================  ========================================

Most of the p to n coupling lies inside the long CM and GEN pairs, not in
the block's wiring. A lone cm_i1 cell (13 fingers at 6 um) extracts 44 fF
between its inputs and 44 fF between each input and its own output, and in a
GEN pair all three of these join the two halves of a node. The tool's
prediction takes all of it from design/cbpf3_wiring.toml.

Not done yet
------------

* No least-area search. design/cbpf3.toml is a pick among eleven candidates
  made without wiring. It fails the rules above, and with the extracted
  wiring it no longer reaches fc at ss_hot. Two leads for the search come
  from scratch runs of the model (not committed):

  - A screen of 5832 candidates at ss_hot and ff_hot (signal length 4 or
    6 um, control length 2, 3 or 4 um, Cf 0.6 to 1.35 pF, control counts
    around the middle node's) found none that holds the window, a middle
    node within 0.12 g0 of zero, the radius, 0.2 mW and the share together.
    The nearest, 6 um signal and 4 um control fingers at Cf 0.9 pF, drew
    0.212 mW at ss_hot, but with g2 six times g1 its band is too narrow for
    VDDQ to reach the shape target at any corner.
  - R18 allows the bandwidth to be set by a width ratio. A g1 finger of
    0.32 um beside 0.3 um g2 fingers brought the bandwidth at tt to -3.2%,
    but flatness stayed at 1.45 dB and the shape crossing that the tuning
    kept gave -2.3 dB of gain, and ss_hot could not reach the shape target.
* ``signoff run signoff/cbpf3.toml``, which ``make test`` runs after the
  biquad's, passes DRC, LVS, extraction, the rebuilt views, the area row
  (38,863 um2 against 50,000) and the irr_mc row, and ends SIGNOFF OPEN. The
  tune and model rows fail at ss_hot, where the tool does not reach fc and
  the benches refuse the corner, and flatness also fails at every other
  corner (doc/cbpf3_benches.rst). The start-up and hold rows have no bench
  yet. These rows stand in signoff/pending, and the row rubiq:complex_bpf
  stays there because the block is not designed to its rules yet.
* No model of the hold after tuning, of noise or of IIP3 for cbpf3.
