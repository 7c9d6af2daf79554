Inverter model and stability condition
======================================

rubiq works from the velocity-saturated inverter model of "Analysis and Design
of Inverter-Type Gm-C Bandpass Filter", section 2.2. The devices of this
design sit in moderate inversion, so the effective uCox Esat, Vth and lambda
of equations (1) to (3) move with bias. We therefore keep the fitted device
data as tables over bias and evaluate every conductance at the bias where the
inverter actually sits.

Fit
---

``rubiq fit`` (``make fit``) runs ngspice on unit fingers of the design's
widths and lengths at every corner of the locked specification, at the
skewed cornerMOSlv corners sf and fs at 27 C and typical capacitance, and at
the crossing corners of signoff/crossings.toml. Corners with the same
process, temperature and cap setting share one fit (ff_hot_floor takes that of
ff_hot). For the hold after tuning it also fits each locked process corner at
its cap setting (tt typical, ss wcs, ff bcs) at seven temperatures evenly
across -40 C to 125 C (27.5 C apart), named hold_PROCESS_CAP_TEMP; ``rubiq
hold`` reads the model between two of them by linear interpolation in
temperature of every table (of the logarithms where the table holds them).
``--hold-only`` fits only these. Each fit is one worker with its own run folder under
build/rubiq/fit/work, two workers by default, and the result is
build/rubiq/fit/CORNER.json. ``--widths`` and ``--lengths`` add units for the
search, where each NMOS width keeps the design's PMOS ratio. The tables of a
unit are keyed by its NMOS width, PMOS width and length.

``--limits`` takes the corners of another limits file, that is its locked
corners, sf and fs, and its hold grid. The crossing corners of
signoff/crossings.toml belong to the biquad's limits file alone, so they are
not added for any other. ``--units`` names the unit fingers directly as
wn/wp/length in um (``--units 0.3/0.6/2 0.3/0.6/3``), and then no design file
is read.

The complex bandpass has two fit targets:

* ``make fit-cbpf3`` fits the units of design/cbpf3.toml (0.3/0.6 um at 4
  and 6 um) at tt, ss_cold, ff_hot, ss_hot, sf and fs into
  build/rubiq/fit_cbpf3, on two workers. It is part of ``make all``, and
  ``make predict-cbpf3`` reads it. At commit a42424f the fit and the
  prediction together took 1 min 28 s of wall time and 2.4 CPU-min.
* ``make fit-cbpf3-size`` is the sizing fit, run outside CI. It fits every
  corner of signoff/cbpf3.limits.toml (the locked corners, sf, fs and the hold
  grid) for the 0.3/0.6 and 0.5/1.0 um fingers at 2, 3 and 4 um and the
  0.3/0.6 um finger at 6 and 8 um, into build/rubiq/fit_cbpf3_size. Before
  the 6 and 8 um units were added, its 41 corners (38 distinct fits) took
  1317 s on two workers held to two cores, about 65 s a fit. No time is
  given here for the larger set.

======================  ==================================================================
table                   contents
======================  ==================================================================
devices                 NMOS and PMOS drain current, gm and gds over gate and drain
                        voltage magnitudes 0 to 1.4 V in 10 mV steps (ngspice operating
                        point values of the PSP model); the effective uCox Esat (gm / W),
                        Vth (Vgs - 2 I / gm) and lambda (gds / I) at each bias
capacitances            Cgg, Cgd, Cdg and Cdd of each device over the same voltages in
                        50 mV steps, from one AC point at 10 MHz with gate or drain
                        excited
trip                    at each VDD from 0.75 to 1.35 V in 25 mV steps: the trip point,
                        inverter gm, output conductance, the four capacitances, the
                        output noise current at 100 MHz and gamma = i_n^2 / (4 k T gm)
mismatch                30 fixed-seed samples (seeds 1 to 30) of a unit inverter and of
                        one twice as wide, at the 1.2 V trip point, with all kit terms on
                        and with only the area terms (delvto, factuo), only the width
                        offset and only the length offset on; sigma of the output current,
                        gm and input offset, and the area, width and length coefficients
mismatch over supply    the same 30 seeds of eight separate unit inverters, each draw
                        moved through every VDD of the trip table at its trip point, all
                        kit terms on; sigma of gm of one finger at each VDD (240 draws)
======================  ==================================================================

Every table is taken from eight-finger devices and divided by eight, so that a
finger carries the shared diffusion and the edge of a finger inside a pair, as
it does in the layout and in a netlist device with ng. The drain capacitance of
one finger falls from 0.49 fF alone to 0.36 fF in a two-finger device, 0.32 fF
in an eight-finger one and 0.31 fF in a 300-finger one (tt, L = 0.18 um). A
two-finger fit overstated the capacitance of a 850-finger GEN pair by 14% and
moved the knob-floor boundary at ss_cold by 8%.

Currents and conductances are looked up by bilinear interpolation of their
logarithms, because they run exponentially below threshold, and capacitances
by bilinear interpolation of their values.

The inverter currents of NMOS and PMOS depend only on their own gate and drain
voltages, so the two device tables cover every combination of VDD, input and
output voltage from 0.75 to 1.35 V of supply and 0.35 to 0.75 V of input and
output, and more.

The fit of the 31 corners (27 distinct fits) at the one unit of the sized
design took 101.8 s on three workers on this machine (``rubiq fit --jobs 3``).
The fit of the sizing search, three widths and three lengths at the ten
corners, took 395 s on four workers, and its 21 hold fits (``--hold-only``)
took 17 min on three, on a machine shared with other runs. Not fitted yet: the
resistance corners (the block has no resistor, but the extracted wiring
resistance is not in the model), flicker noise, the skewed and crossing
corners between temperatures, and units other than those asked for.

Phase lag at long channels
--------------------------

At long channels the transadmittance of an inverter lags its input. The trip
table holds this lag in quasi-static form, as cdg at 10 MHz, and the C matrix
of the model carries it as a transcapacitance. ``Fit.transadmittance`` gives
gm_inv - j 2 pi f cdg of one finger at its trip point, interpolated over VDD
as ``Fit.at_trip`` does, and ``Fit.phase_lag`` its lag in radians, positive
for a lag. Both refuse a VDD outside the trip table, a frequency that is not a
positive number and a trip table without its vdd, gm_inv or cdg column.

tests/test_fit_phase.py builds the device and trip tables of the 0.3/0.6 um
finger at tt and compares the lag with an ngspice AC run of one eight-finger
inverter. The run finds the trip point with the output tied to the input,
then holds the output there and drives the input at 2 MHz. The tolerance is
2%.

========  =========  ===============  ==============  =========
length    VDD        trip point (V)   ngspice (rad)   fit (rad)
========  =========  ===============  ==============  =========
2 um      1.05 V     0.4347           0.00391         0.00391
4 um      1.05 V     0.4263           0.01474         0.01474
10 um     1.05 V     0.4168           0.08798         0.08798
4 um      0.9125 V   0.3658           0.01937         0.01936
========  =========  ===============  ==============  =========

Note that the kit's PSP cards run quasi-static unless an instance sets
rfmode = 1 (swnqs = rfmode * 5), and no deck of the project sets it. The
agreement above therefore says that cdg at 10 MHz holds at 2 MHz for the
quasi-static model, not that the model covers non-quasi-static lag. With
rfmode = 1 on both devices the same inverter lags 0.0076 rad at 2 um and
0.174 rad at 10 um, about twice as much, although rfmode also changes other
parasitics of the cards. The planning figures for the complex bandpass (0.005
rad at 2 um and 0.111 rad at 10 um) lie between the two. The model thus
matches what the benches will simulate, and a lag of the silicon beyond the
quasi-static model is not simulated by any run of the project. This stays an
open finding under design review R21.

Stability of one transconductor
-------------------------------

For the Nauta transconductor of the paper's Fig. 1, with a core pair of
n_core fingers, a CM pair of n_cm and a GEN pair of n_gen on one supply, the
DC differential output conductance is

    G = n_core go_core + n_cm (gm_cm + go_cm) + n_gen (go_gen - gm_gen)

and equation (4) is G > 0. With gm and go per finger at the solved bias this
is equation (7), lambda Vsat (sum of W) >= W_gen - W_cm, with lambda Vsat =
go / gm. The output common mode is solved from the fitted currents for each
count, because it moves when the core and control lengths differ.

Topologies
----------

The node model works from a topology, a list of nodes and inverter pairs in
rubiq/topology.py. The biquad (GMC_BIQUAD) and the complex bandpass (CBPF3)
are two such lists, and the design file of each block gives the finger count
of every key that its list names.

==========  ==================================================================
field       contents
==========  ==================================================================
nodes       node names, in the order of the rows of G and C
inputs      input names (in for the biquad, ini and inq for cbpf3)
pairs       one entry for each inverter pair, with the fields below
caps        name and node of each floating capacitor
nets        base name of the p and n nets of each node and input
==========  ==================================================================

==========  ==================================================================
pair field  contents
==========  ==================================================================
role        name of the pair, unique in the topology
kind        signal, cm or gen
reads       the node or input whose nets drive the pair's inputs
drives      the node that the pair's outputs drive
sign        +1 where half a drives half a, -1 where it drives half b
supply      vddc or vddq
size        finger key in the design file, the role where left empty
cross       the side whose halves a sign of -1 swaps as drawn (out, or in
            for the GEN pairs)
==========  ==================================================================

A topology is refused when it is built with a role named twice, a pair or
capacitor on an unknown node, a sign other than +1 or -1, an unknown kind or
crossing, or a CM or GEN pair that does not read the node it drives.

The biquad lists gm1 (in to 1), gm3 (1 to 2, sign -1), gm4 (2 to 1), cm1,
cm2, gen1 and gen2, and draws them exactly as before the engine was
generalised (tests/test_engine.py compares the nets of every pair). The
complex bandpass lists 28 pairs on six nodes, i1 to i3 and q1 to q3, below
with p for the path (i or q) and k for the node (1 to 3).

============  =======  ========  ======  ====  ======  ==========
role          kind     reads     drives  sign  supply  finger key
============  =======  ========  ======  ====  ======  ==========
gin_p         signal   ini, inq  p1      +1    vddc    gin
g1_p12        signal   p1        p2      -1    vddc    g1
g1_p21        signal   p2        p1      +1    vddc    g1
g1_p23        signal   p2        p3      -1    vddc    g1
g1_p32        signal   p3        p2      +1    vddc    g1
g2_qki        signal   qk        ik      +1    vddc    g2_k
g2_ikq        signal   ik        qk      -1    vddc    g2_k
cm_pk         cm       pk        pk      +1    vddc    cmk
gen_pk        gen      pk        pk      -1    vddq    genk
============  =======  ========  ======  ====  ======  ==========

gin_i reads ini and gin_q reads inq, and the GEN pairs cross their inputs.
The output is node 3 of each path, and each of
the six nodes carries one floating capacitor (cf_i1 to cf_q3). The g2 signs
are those of the only choice that puts every pole at a positive frequency
(doc/cbpf3.rst).

Node model
----------

``rubiq.model.node_point`` takes a design, a topology and the supply voltages
and returns the node common modes and the half-circuit matrices. It first
solves every node common mode from the fitted large-signal currents of the
pairs that drive the node, by Newton steps of at most 50 mV from the trip
point of the input pair. For two nodes it falls back to the nested bisection
of the biquad's former solver where Newton stalls, and for more nodes it
refuses the point.

At the solved levels each pair of n fingers takes gm, go and the four
capacitances of its unit from the fit at its own supply, input level and
output level. With x the node it reads and y the node it drives, the pair
adds

* n go to G[y][y] and n cdd to C[y][y]
* sign n gm to G[y][x] and -sign n cdg to C[y][x], so the transadmittance
  sign n (gm - j w cdg) carries the quasi-static phase lag of the fit
* n cgg to C[x][x] and -sign n cgd to C[x][y], the load and the gate-drain
  feedback on the node it reads
* 2 n I_D to the current of its supply, for both halves.

For a CM or GEN pair x equals y, so its gm adds to the diagonal with its
sign. A pair driven from an input puts sign n gm and -sign n cdg into that
input's vectors instead. Each floating capacitor adds 2 Cf to its half node,
scaled by the corner's cap setting, and extracted wiring is added averaged
over the two halves. G and C hold the current leaving node i per volt on
node j. The node voltages at a frequency solve (G + j w C) v = -(g_in + j w
c_in) u for the input phasors u.

``rubiq.model.ideal_point`` builds the same matrices from ideal
transconductors (a gm for each finger key, no output conductance, no device
capacitance, one capacitance on every node). The tests of the complex
bandpass prototype use it.

Common-mode loop
----------------

For a common-mode signal every inverter inverts and no crossing changes the
sign, so every coupling between nodes is a gain of -gm/G_cm. node_point
keeps the common-mode conductance of each node, g_cm[i] (the output
conductances of every pair on the node and the gm of its CM and GEN pairs),
and the coupling cm_coupling[i][j], the gm of the signal pairs from node j to
node i. The loop matrix is

    L[i][j] = -cm_coupling[i][j] / g_cm[i]

and the node common modes latch where its spectral radius reaches 1. A node
without common-mode conductance gives an infinite radius.

The biquad's loop passes two nodes, so the gain once round it is the square
of the loop matrix's eigenvalue:

    A_cm = gm3 gm4 / (G_cm1 G_cm2) = radius^2

The biquad keeps its rules on A_cm (at most 0.5 at the tuned point and under
1 for every VDDQ), now computed as the square of the radius, and its sizing
does not move. tests/test_engine.py holds radius^2 = A_cm within 1e-12 at tt,
VDDC 1.05 V, VDDQ 1.1 V. The complex bandpass takes the radius itself, at
most 0.5 at the tuned point and under 1 for every VDDQ. With every node
alike the radius is (g2 + sqrt(2) g1)/G_cm, which tests/test_engine.py checks
on an ideal point. Note that a radius limit of 0.5 applied to the biquad would
hold A_cm to 0.25 and move its sizing (design review R46).

rubiq/loop.py breaks the loop at one node in ngspice. The deck holds two
copies of the block. The first sets the node's common mode, and in the
second the pairs that read the node and drive another node read that common
mode plus a step of 1 mV either way. The common-mode move of the node over
the step is the return ratio, which the tool computes from the loop matrix as
L_ko (I - L_oo)^-1 L_ok. It reaches 1 where the radius does. The comparison
below was run on design/cbpf3.toml at tt with VDDC 1.018 V and the fit
build/rubiq/fit_cbpf3/tt.json. No test of the repository runs it yet.

==========  ====  ============================  =========
VDDQ        node  return ratio, tool / ngspice  radius
==========  ====  ============================  =========
1.03 V      i1    0.1331 / 0.1330               0.4885
1.03 V      i2    0.1954 / 0.1955               0.4885
0 V         i1    0.2309 / 0.2305               0.6456
0 V         i2    0.3558 / 0.3555               0.6456
==========  ====  ============================  =========

The biquad as a topology
------------------------

``rubiq.model.biquad_point`` is now a wrapper. It calls node_point with the
biquad's list and reads T1, T2, gm3, gm4, the gm1 input terms and A_cm from
the general matrices. ``make predict`` at commit ac499dc, with the engine,
wrote a build/rubiq/prediction.json equal to that of commit d495c04, the
two-node model, within 6.5e-14 relative at worst, and ``rubiq check`` printed
the same lines. tests/test_engine.py holds the prediction within 1e-6 of the
copy in tests/cases/engine/prediction_d495c04.json. pytest at ac499dc gave
777 passed and 1 xfailed.

Stability of the biquad
-----------------------

The tool solves both node common modes from the fitted large-signal currents
of all seven pairs, then builds the half-circuit conductance matrix G and
capacitance matrix C of the two nodes. Each floating Cf adds 2 Cf to its node,
scaled by the corner's cap setting. The characteristic polynomial is

    s^2 (C11 C22 - C12 C21) + s (G11 C22 + G22 C11 - G12 C21 - G21 C12) + (G11 G22 - G12 G21)

with G11 = T1, G22 = T2, G12 = gm4 and G21 = -gm3. The biquad is stable while
the s coefficient is positive. With equal node capacitances and no
gate-drain coupling this is T1 + T2 > 0 of section 3.2. The C12 and C21 terms
carry the gate-drain capacitance of gm3 and gm4, which is the excess-phase
term of the transconductors. The per-node form of equation (7) holds exactly
where T1 > 0 and T2 > 0, and ``rubiq.model.node_conditions`` reports it with
lambda Vsat at the node's own bias.

A GEN pair wide enough to reach the boundary with VDDQ at the knob floor adds
to the node-1 capacitance. For the fixed starting point at tt, T1 + T2 = 0
misplaced that boundary by 7.3% against the ngspice sweep, and the general
condition above brought it to 1.0%.

Boundary bench
--------------

The bench ``boundary`` (``rubiq boundary``) builds its own schematic-level
circuits from the inverter primitive at the corner's models. It adds the
extracted wiring capacitance of the block, read from the netlist that signoff
hands it, to each biquad.

* Five lone transconductors with a 2-finger core and 1, 2, 3, 4 and 6 CM
  fingers are swept over five GEN counts each at 1.2 V. The ngspice boundary is
  where the DC differential output conductance, from a 1 Hz test current
  across the outputs, changes sign.
* The biquad of design/gmc_biquad.toml is swept over eight node-1 GEN counts
  at VDDC = 1.2 V, once with VDDQ = 1.2 V and once with VDDQ at the knob floor
  of the corner. Q is signed by the slope of the unwrapped phase at the peak
  (section 3.2), and the ngspice boundary is where 1/Q changes sign.

Each boundary between two swept counts is found by linear interpolation.
error_pct is the largest distance between the tool and ngspice over all seven
points. ``signoff run signoff/gmc_biquad.toml`` gave:

=========  =========  ============================  ============================
corner     error_pct  biquad, VDDQ 1.2 V            biquad, VDDQ at 0.8 V
                      (ngspice / tool)              (ngspice / tool)
=========  =========  ============================  ============================
tt         0.228      9.293 / 9.292                 64.39 / 64.53
ss_cold    0.426      8.812 / 8.813                 97.43 / 97.85
ff_hot     0.096      10.205 / 10.204               35.84 / 35.87
ss_hot     0.127      9.473 / 9.473                 58.55 / 58.63
=========  =========  ============================  ============================

These figures are for the sized design of doc/sizing.rst. The lone-transconductor
points agree within 0.01% at every corner, because all three pairs sit at the
trip point on one supply. The worst point is always the knob floor, where node
1 sits far below its trip point and, at ss_cold, the GEN pair needs 97
fingers, so its capacitance dominates node 1.

.. image:: boundary_tt.png

The plot is drawn by scripts/plot_boundary.py from the result of ``make
boundary-plot`` at tt, which needs the plot extra (matplotlib).

Checks against a second simulation
----------------------------------

Every figure that the tool reports and signoff does not simulate again is
compared, at one point, with a hand calculation or an ngspice run of the
schematic-level block. The model is given no wiring there, so that both sides
see the same circuit. The tolerances are set from the model's known accuracy
(gm within 2% and capacitance within 5% of a direct run), and each one fails
a factor of 2 or a swapped sign.

==========================  ==========================================  ===================  ===================  ===========
figure                      second calculation                          tool                 second               tolerance
==========================  ==========================================  ===================  ===================  ===========
C12, C21 (gate-drain)       Y matrix of two driven copies, 50/100 MHz   -0.384 / +0.417 fF   -0.389 / +0.419 fF   5%
C11, C22                    same run                                    682.5 / 616.0 fF     682.0 / 617.3 fF     5%
Nauta boundary              equation (4) from the fit's trip entries    3.31206 fingers      3.31203 fingers      0.1%
A_cm, tuned VDDQ            hand sum of the table entries               0.47389              0.47389              1e-9
A_cm, tuned VDDQ            CM loop broken at the gm3 gates, 1 kHz      0.47389              0.47386              1%
A_cm, VDDQ 0 V              same                                        0.84796              0.84790              1%
dQ/dVDDQ                    two AC runs one code either side            371.6 /V             369.6 /V             10%
VDDQ span for Q 8 to 12     five AC runs 4 mV apart                     10.81 mV             10.66 mV             10%
Q budget, fit_gm            GEN gm gap added as a floating VCCS         +0.638%              +0.643%              10%
gen1-limit at tt            node-1 GEN sweep of the boundary bench      36.28 fingers        36.25 fingers        1.5%
==========================  ==========================================  ===================  ===================  ===========

The capacitance and Nauta rows are at tt on the fit of the test's own
0.5/1.0 um unit. The A_cm rows are at tt with VDDC = 1.076 V, and VDDQ at the
tuned 1.064 V or at 0 V, where the a_cm_any_vddq sweep finds A_cm largest.
The common-mode loop runs through gm3 and gm4, two inverting stages in a ring,
so the loop is positive feedback. The return comes back in phase, and the
rules bound A_cm below one instead of asking for a sign. The output
conductances make up 13 to 16% of A_cm. The knob rows are at the tt knob
codes that ``rubiq predict`` gives without wiring (VDDC 1.042 V, VDDQ
1.030 V, model Q 9.69). The slope grows about as Q squared, so it depends on
where the rounding to codes lands, and at the continuous tuned point (Q 10.00)
the model gives 388.3 /V. The gen1-limit row is at VDDQ 0.8 V and VDDC
1.1096 V with the wiring estimate, as ``rubiq gen1-limit tt`` states it in
the planted fault's patch. The figures are those of the tests in
tests/test_model.py, tests/test_common_mode.py, tests/test_knob_slopes.py and
tests/test_faults.py on the fit of ``make fit``.
