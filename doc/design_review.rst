Design review
=============

The design review covers the plan of the shared-control GMC biquad and of the
rubiq sizing tool. The plan was read against the brief and the locked
specification, and the failing cases R1 to R11 were worked out by hand
calculation, with nothing simulated. Each fix is now part of the plan, and no
limit of the specification was eased.

The covering tests and runs named in the table are those of the repository
today. Where a row says "not built yet", the test or run is planned and does
not exist. R12 came from a second pass over the plan, R13 was found while
the boundary bench was built, and R14 by a run of the planted fault at every
corner. R17 and R23 to R25 came from a review of the landed block before
tape-out and the crossing run at ss and 125 C, and R26 from the planted fault
at the sizes that followed. R27 to R30 came from a reading of the layout
before tape-out, and R31 from the extraction of the layout that mended them.
R15 and R16 come from the plan's review of the hold after tuning and R32 from
the runs of the landed block held at one temperature after tuning at another.
R33, R34 and R37 came from probing the tool with inputs it cannot answer,
and R35, R36 and R38 from checking each reported figure against a second
calculation. R39 and R40 come from the plan's review of tuning at any
temperature and of the run cost, and R41 from a probe of the sweep reading
that the same work asked for. R42 comes from the same review's reading of the
power-up order and from the supply order study that it asked for. R43 and
R44 come from sizing targets other than 100 MHz and Q 10, and R45 from the
third review's probe of the datasheet's inputs.
R18 to R22 come from the plan's review of the complex bandpass, R46 from
building its model on the biquad's engine, and R47 and R48 from its layout
and its first benches on the extraction. The start-up and hold benches of
cbpf3 are not built yet, so some rows name runs that later work adds.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 30 19

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - R1
     - With the CM and GEN pairs both on VDDQ, Q = 10 at ss_cold (intrinsic
       gain 20) needs VDDQ so low that the control pairs are almost off. A_cm
       then rises to 1.4 to 14 and the common mode latches. At ff_hot (gain 14)
       Q cannot reach 8 with any GEN/CM ratio that avoids this, and at
       L = 0.13 um no ratio serves both corners.
     - critical
     - The CM pairs run from VDDC and only the GEN pairs from VDDQ. The tool
       holds A_cm <= 0.5 at every tuned point and A_cm < 1 for every VDDQ
       from 0 V to the ceiling.
     - ``rubiq check`` rules a_cm_tuned and a_cm_any_vddq at all five fitted
       corners (doc/sizing.rst); start_up_cm and start_up_cm_mc rows (startup
       bench, VDDQ rising from 0 V with VDDC up), met at every corner and
       sample. The reverse order is judged by the supply order study (R42).
   * - R2
     - A boundary bench that sweeps a node inside the biquad sees gm3 and gm4
       add gm^2/T2 (about 25 gm) to the node conductance. The sign change then
       falls near g_gen = 26 gm instead of 0.8 gm. The flat extracted netlist
       also has no GEN device left to resize.
     - critical
     - The boundary bench is a command that builds its own test circuits from
       the inverter primitive at the corner's models. One is a lone Nauta
       transconductor (the boundary of equation (7) of "Analysis and Design of
       Inverter-Type Gm-C Bandpass Filter") and the other is the schematic
       biquad (boundary T1 + T2 = 0). The tool predicts the same two
       boundaries.
     - stability_boundary row (boundary bench), met at tt, ss_cold and
       ff_hot.
   * - R3
     - The plan took the excess-phase term Q/(1 - Q^2 w0/wB) from "A Study of
       the Configuration of Complex Bandpass Gm-C Filters" and read w0 as the
       centre frequency. There w0 = g_o/C = wc/Q, so the term came out Q times
       too large (+20 to +39% where +4 to +6% is right). The model_q error
       would be 9 to 24%.
     - major
     - 1/Q_H = 1/Q - 2 w0/wB, with w0 the centre frequency and wB = gm/Cgd
       from the fit.
     - tests/test_sizing.py, the model against an ngspice behavioural biquad
       with 12 fF of gate-drain coupling; model_q row (model bench), met at
       tt, ss_cold and ff_hot.
   * - R4
     - The tool's capacitance and the knob-coverage check left out the cap
       corner. At ff_hot (bcs, 0.9 times) the extracted fc lands at least 10%
       above the prediction. At ss_cold (wcs, 1.1 times) the 1.32 V ceiling
       reaches only about 91 MHz.
     - major
     - The tool reads cap and res of each locked corner and scales cap_carea
       and cap_cpara. The window rules run with the cap setting of each
       corner.
     - model_fc row (model bench), met at tt, ss_cold and ff_hot, and the
       fc_window rule of ``rubiq check``; fc_reach row (tune bench), met at
       ss_cold and ff_hot with their cap settings.
   * - R5
     - The fit held input and output at the trip point only. With VDDQ apart
       from VDDC every inverter sits tens of millivolts off its trip point,
       where the linear law misses gm and g_ds by more than the 3% that Q can
       absorb.
     - major
     - The fit spans VDD, input voltage and output voltage. The node common
       mode is solved from the fitted currents and compared with a .op of the
       sized biquad on split supplies.
     - tests/test_model.py, the solved common modes against a .op of the
       biquad at ff_hot with VDDC = 1.0 V and VDDQ = 0.9 V. The knob-floor
       sweep of the boundary bench also runs off the trip point.
   * - R6
     - Equations (12) and (13) of "Analysis and Design of Inverter-Type Gm-C
       Bandpass Filter", as printed, compare the sum of widths with the
       absolute value of lambda Vsat (W_gen - W_cm). That value is at most 0.04
       of the sum, so the test never fails and a GEN pair ten times too wide
       passes as stable.
     - major
     - A per-node condition in the form of equation (7), lambda Vsat (sum of
       W) >= W_gen - W_cm, with fitted coefficients.
     - stability_boundary row (boundary bench) and the
       wide_gain_boost_flagged fault, caught by ``rubiq check``.
   * - R7
     - The fault build called ``make``, which re-ran ``rubiq size`` and
       overwrote the patched sizes, so the planted GEN width never reached the
       layout. With the patch kept, the tuning search found no stable setting
       and the run was voided, which is not a catch.
     - major
     - Fault builds run only the schematic, layout and netlist steps. tune and
       startup print their figures when the search fails, and startup then
       runs at the VDDQ floor. ``rubiq check`` scans the knob window and prints
       "unstable".
     - wide_gain_boost_oscillates and wide_gain_boost_flagged faults, both
       caught; tests/test_faults.py checks that the patched width reaches the
       extracted netlist. The tune and startup benches print their figures
       when the search finds no stable setting.
   * - R8
     - An untuned 4 sigma rule on T1 + T2 (sigma 0.055 gm at tt with the
       kit's mismatch) needs 5 to 17 times the gate area, and that area breaks
       the power budget at ff_hot.
     - major
     - Every die is tuned, so the rule is placed on the 4 sigma spread of the
       tuned VDDC and VDDQ against the 50 mV window margins. The Pelgrom area
       terms and the width and length offset terms are fitted separately from
       two unit sizes. The control pairs may use a longer L.
     - vddc_spread and vddq_spread rules of ``rubiq check``; no_oscillation_mc
       and start_up_cm_mc rows (startup bench, 30 samples), met. The measured
       spread of the tuned supplies is about a third above the tool's
       (doc/benches.rst).
   * - R9
     - The response is near -180 degrees at the peak, where the wrapped phase
       jumps by about 340 degrees. A finite-difference slope then calls a
       stable filter unstable. The model bench also used an unsigned Q, so an
       unstable extracted filter could score 0% error.
     - minor
     - Every reported Q is signed by the slope of the unwrapped phase at the
       peak (the phase-inversion method of "Analysis and Design of
       Inverter-Type Gm-C Bandpass Filter", section 3.2). A behavioural
       biquad at T1 + T2 = +gm/10 and -gm/10 tests both signs.
     - tests/test_model.py, the signed Q of a behavioural biquad at Q = +10,
       -10, +3 and -3 with the peak near 180 degrees; tests/test_sizing.py,
       an ngspice behavioural biquad at T1 + T2 = +gm/10 and -gm/10; the
       model_q row, met at every corner.
   * - R10
     - Equation (14) of "Analysis and Design of Inverter-Type Gm-C Bandpass
       Filter", as printed, divides by gm1 where its own derivation divides by
       gm1 squared. With 0 dB gain the noise stretch row (500 uVrms) needs
       about 1.4 pF per node at ff_hot.
     - minor
     - The tool uses gm1 squared and fits gamma from .noise. The gain may be
       set up to +2 dB, and the datasheet prints the predicted noise and its
       power cost at each corner. The stretch limit is unchanged.
     - ``rubiq predict`` gives the noise with gm1 squared and fitted gamma
       (doc/sizing.rst); the noise bench, rows noise and noise_model, and
       tests/test_noise.py against the paper's closed form and .noise.
   * - R11
     - The Q budget is thin. T1 + T2 is the remainder of about 0.34 gm of
       output conductance and 1.4 gm of control conductance per node, so an
       error of 3% on g_o or 0.7% on g_gen or g_cm costs 10% of Q. The control
       inverters were also fractional units of the fitted inverter.
     - minor
     - Every inverter is a whole number of unit fingers. The tool writes a Q
       error budget for each corner.
     - model_q row (model bench), met at every corner, and the Q error budget
       of ``rubiq predict`` (doc/sizing.rst).
   * - R12
     - The fit covers only the tt, ss and ff corners of the specification,
       while cornerMOSlv has five process corners (tt, ss, ff, sf and fs). On
       a skewed die (sf or fs) the NMOS and PMOS move in opposite directions
       and the node common mode shifts. Because VDDQ acts only on the GEN
       pairs, the GEN to CM balance, the VDDQ for Q = 10 and A_cm all move,
       and the tool has no parameters for that die.
     - major
     - ``rubiq fit`` fits all five cornerMOSlv process corners. ``rubiq size``
       and ``rubiq check`` apply the knob-window, stability and A_cm rules at
       sf and fs as well.
     - The fit covers sf and fs (``rubiq fit``, tests/test_model.py), and
       ``rubiq size`` and ``rubiq check`` hold every rule at sf and fs
       (doc/sizing.rst). No specification row runs at sf or fs, because the
       locked specification has no such corner and its pending list takes no
       new row.
   * - R13
     - The plan puts the biquad's stability boundary at T1 + T2 = 0, which
       assumes equal node capacitances. A node-1 GEN pair wide enough to reach
       the boundary with VDDQ at the 0.8 V floor adds about 5% to C1. At tt
       T1 + T2 = 0 then lies 7.3% away from the ngspice boundary, close to
       the 10% of the stability_boundary row, and the Q model would carry the
       same error.
     - major
     - The tool builds the half-circuit G and C matrices from fitted device
       capacitances at each inverter's bias and holds the s coefficient of
       the characteristic polynomial, T1 C22 + T2 C11 - G12 C21 - G21 C12,
       positive. The gate-drain terms carry the excess phase of R3.
     - stability_boundary row (knob-floor sweep, 1.0% at tt), and
       tests/test_model.py, G and C against a simulated admittance matrix.
   * - R14
     - A planted GEN pair wide enough to break the boundary at tt leaves
       ff_hot with real poles. The block then holds node 1 at a differential
       DC state of 664 mV and rings no longer, so the ringing and
       common-mode rows of the locked specification pass there.
     - major
     - The power-up bench also reports latch_mv, the largest differential
       output held at the end of either transient, and the project's own rows
       no_latch and no_latch_mc hold it under 100 mV. Mismatch gives at most
       13.4 mV over the 30 samples at tt.
     - no_latch and no_latch_mc rows (startup bench); tests/test_benches.py
       on stand-in outputs either side of 100 mV.
   * - R15
     - One fixed temperature law (kc, kq) cannot hold Q at every corner:
       with the supplies held, 1/Q drifts one way at ff_hot and the other at
       ss_cold, so the slope one corner needs breaks another.
     - major
     - kc and kq are piecewise linear in the VDDC code tuned at T0, the same
       for every die, chosen by ``rubiq hold`` by least squares on 1/Q (and
       on fc at a small weight) at both ends of each locked corner's hold
       range, and written into design/gmc_biquad.toml. A hold budget (half a
       VDDQ code of tuning, half a code of each knob for the law's rounding,
       and the drift the law leaves over hold_c) is a sizing rule at 0.8 of
       1/10 - 1/12. ss_cold and ss_hot tune within four VDDC codes of each
       other and need different slopes, which no function of the code gives
       both without moving fc by 6% or more: the budget misses at ss_cold
       (0.0154 against 0.0133, doc/sizing.rst).
     - hold rows of ``signoff run`` at every corner; hold_budget and q_hold
       rules of ``rubiq hold`` and ``rubiq size``; tests/test_hold.py, the
       budget and the band either side of their limits, and the model's
       dQ/dT against ngspice.
   * - R16
     - With the law applied in 2 mV codes, Q(T) is a sawtooth with one tooth
       for each code step. Evenly spaced temperatures miss its peaks.
     - minor
     - The hold bench measures at both ends of the hold range and on both
       sides of every code step of either knob, and kicks the block at both
       ends and at the worst-Q point.
     - tests/test_hold.py, a stand-in sawtooth whose peak lies between two
       of five evenly spaced points; hold bench.
   * - R17
     - At ss, 125 C and wcs caps the tuned block drew 1.094 mW against the
       1 mW limit, because slow devices need VDDC near 1.22 V and draw more
       current hot than cold. The sizing rules did not run at that corner,
       and with the unit finger held at 0.5/1 um no candidate of the search
       meets the tool's 0.8 mW there.
     - major
     - ss_hot is a locked corner, and the tool fits it and holds every rule
       there and at the crossings. The unit finger width (0.3 to 0.5 um
       NMOS) joins the search, with both lengths from 0.13 to 0.25 um and
       gm1 of one or two fingers. The least-area design uses a 0.3/0.6 um
       finger at L = 0.18 um and is predicted at 0.691 mW at ss_hot.
     - power row at ss_hot (0.698 mW in ``signoff run``) and the power rule of
       ``rubiq check`` at every fitted corner (doc/sizing.rst, which lists the
       power of each lever).
   * - R18
     - VDDQ does not tune the bandwidth. Taking the end damping from 0.6 to
       1.4 times its Butterworth value moves the bandwidth by only +9% to
       -16% but the centre gain by +4.4 to -2.9 dB. On a rough schematic
       VDDQ from 1.14 to 1.20 V kept the bandwidth at 1.21 to 1.28 MHz while
       the gain went from -0.9 to +12.9 dB, so a search on the bandwidth runs
       to the window edge. With gin = 2 g0 the gain sits on the 0 dB floor.
     - major
     - The bandwidth is set by sizing. g1 and g2 share the unit finger and
       length, so BW/fc is a ratio of finger counts that follows VDDC. VDDQ
       is tuned on the shape, the mean gain at fc +- BW/2 against the gain
       at fc, to the ideal prototype's -3.20 dB. gin is 2.8 g0, for about
       +3 dB (doc/cbpf3.rst).
     - bandwidth, flatness and gain rules of ``rubiq predict`` for cbpf3; in
       the first sizing the gain holds (3.3 to 3.6 dB) and the bandwidth
       (-6.5 to -7.7%) and flatness (1.31 to 1.45 dB) fail at every corner
       (doc/cbpf3.rst); tests/test_cbpf3.py, the tuning on the tt fit. Not
       built yet: the tune bench rows bandwidth, flatness and gain at every
       corner, and a test of the shape search on a stand-in.
   * - R19
     - The common-mode loop left out the g1 couplings. Its spectral radius is
       (g2 + sqrt(2) g1)/G_cm, so a radius of 0.5 needs G_cm of at least
       2 (g2 + g0), about 63 uS a half node and about 1.2 mS of inverter gm
       in all, not 0.5 mS. A rough schematic drew 0.10 mW at tt and 0.195 mW
       at ss_hot with wcs caps. A matching area of 20 to 40 um2 a device,
       from the inverter's gm/I, adds 1.3 to 3.2 pF of gate capacitance to
       each 2 pF node and would take ss_hot to 0.31 to 0.49 mW, over the
       0.25 mW limit.
     - major
     - The rule is on the full loop matrix, radius at most 0.5 at the tuned
       point and under 1 for every VDDQ down to 0 V. The mismatch of each
       pair comes from the fit's measured gm sigma of a finger and the
       averaging of its two halves, which carries the device gm/ID. A rule
       holds the device capacitance of every half node to 0.5 of its MIM
       capacitance, and power is predicted with the C and G that result.
     - cm_radius_tuned and cm_radius_any_vddq rules of ``rubiq predict``;
       tests/test_engine.py, the radius of an ideal point against
       (g2 + sqrt(2) g1)/G_cm; the loop broken in ngspice at tt by
       rubiq/loop.py, within 0.3% of the tool's return ratio at VDDQ 1.03 V
       and 0 V (doc/model.rst), held by tests/test_loop.py. The first sizing
       holds the radius (0.479 to 0.490) and fails the share at ff_hot (0.53)
       and the power rule at ss_hot (0.336 mW). Not built yet: the power row
       at ss_hot and the irr_mc row.
   * - R20
     - The band is symmetric about g2/C, so the geometric mean of its -3 dB
       edges lies at sqrt(fc^2 - (BW/2)^2), 1.936 MHz (-3.2%). Tuned to the
       specification's centre, a nominal Butterworth then has 0.58 dB of
       flatness, and a die with 8% less bandwidth and 10% more damping reaches
       1.01 dB.
     - minor
     - g2 is set for the shift sqrt(fc^2 + (BW/2)^2). The bandwidth is held
       to 5% by sizing, inside the 10% of the bandwidth row, so that flatness
       keeps its margin.
     - tests/test_quadrature.py, the ideal prototype centred within 10 Hz
       with the shift and 3.175% low without it; the bandwidth rule of
       ``rubiq predict``, missed at every corner (-6.5 to -7.7%). Not built
       yet: the fc_reach and flatness rows of the tune bench.
   * - R21
     - At long channels the transadmittance lags: 0.111 rad at L = 10 um
       (0.005 rad at 2 um), tt, 1.05 V, 2 MHz. Through the I/Q pairs a lag
       phi adds about -g2 phi to every node's damping, -44% of g0 at 10 um. A
       model without it predicts 2.2 dB of flatness, +7.5 dB of gain and 8%
       less bandwidth at its own supplies, with VDDQ 39 mV off.
     - minor
     - The fit records the transadmittance gm - j w cdg of each unit at
       every corner and supply, and the G and C matrices carry the lag as the
       transcapacitance cdg. The first sizing keeps the signal pairs at 4 um.
       The model lags as the PDK's quasi-static cards do, and a lag of the
       silicon beyond them is not simulated here (open, below).
     - tests/test_fit_phase.py, the fit's lag against an ngspice AC run at
       2 MHz (0.00391, 0.01474 and 0.08798 rad at 2, 4 and 10 um). Not built
       yet: the model_fc and model_bw rows.
   * - R22
     - The CI estimate missed runs. The startup bench runs both supply orders,
       so there are 60 + 8 + at least 12 transients, not 30. One 20 us
       transient of the bare schematic takes 9.5 s of CPU, so 12.7 CPU-min
       before parasitics, and the 110 CPU-min budget breaks if an extracted
       transient runs more than about 1.7 times slower.
     - minor
     - The transient window is 8 us, ten time constants after the kick. One
       extracted transient is timed before the budget is set, and
       ``.ci/run`` prints the CPU time of each stage.
     - The stage table of ``.ci/run``; ``make fit-cbpf3`` and
       ``make predict-cbpf3`` in ``make all`` took 1 min 28 s and 2.4 CPU-min
       at commit a42424f; ``signoff run signoff/cbpf3.toml`` with the tune
       and model benches took 10 min 23 s and 20.2 CPU-min held to two cores
       at commit 149862e (doc/cbpf3_benches.rst); an 8 us transient of the
       schematic-level block takes 33 CPU s at 0.2 ns and 6 CPU s at 1 ns
       (doc/cbpf3_benches.rst). Not built yet: the timed extracted
       transient, which waits on the start-up bench.
   * - R23
     - The tune bench bisected both knobs in 7.9 uV steps and ended on its
       last midpoint, so a tuned Q of 10.000 was a property of the bench. A
       regulator sets the knobs in 2 mV codes, where Q moves by 0.4 to 0.7 a
       code, and a tuner that ends between codes can be off by half a code
       (design review R15 of the plan).
     - minor
     - The benches and the tool search knob codes counted from vknob_min in
       steps of knob_step: VDDC on fc, then VDDQ on Q at that VDDC, twice.
       Each pass ends on the nearer of the two codes around the target, or
       on the window edge where the target lies outside. The codes are
       printed beside the volts, and the tool holds Q between 8 and 12 at the
       chosen codes (rule q_on_grid).
     - tests/test_benches.py, the search of the tune bench on a behavioural
       stand-in of the measured steepness (nearest code, last code in the
       window, the floor, a grid too coarse for Q 8 to 12 that must fail);
       tests/test_search.py, the nearest codes proved by both neighbours of
       each knob; tests/test_sizing.py, the same cases for the tool; fc_reach
       and q_tuned rows, met on the grid at every corner.
   * - R24
     - ``rubiq check`` printed "unstable" only where no VDDQ in the window
       damps the biquad. The planted pair at ss_cold tunes to Q = +10 with
       T1 = -313 uS and rang at 1553 mV at power-up, and check did not name
       ss_cold.
     - major
     - Check also prints "unstable" for every corner where T1 or T2 is
       negative at the tuned point, with both values.
     - tests/test_faults.py, check on the planted design names ss_cold as
       regenerative; wide_gain_boost_flagged fault.
   * - R25
     - A block that settles well rings at a few nanovolts. signoff took a
       ringing of 1.5e-4 mV as a figure that lacks its unit's prefix and
       voided it, so a better block read "not measured".
     - minor
     - The startup bench lists ringing_mv, cm_shift_mv and latch_mv in its
       as_printed.
     - no_oscillation and start_up_cm rows and their 30-sample rows, judged
       at 3e-6 mV and below in ``signoff run``.
   * - R26
     - At the new sizes the planted pair at 1.3 times the boundary makes node
       1 a latch. The characteristic polynomial then has a real
       right-half-plane pole, which the AC magnitude and the phase slope at
       the peak both read as a heavily damped filter (Q = +0.16 at tt). The
       tune bench raised VDDQ into the latch, and the power-up transient held
       919 mV without ringing, so spec:no_oscillation did not catch the fault.
     - major
     - The tune bench counts Q as negative where a node sits more than
       100 mV off balance at DC or where the response at 100 kHz does not
       invert, the mark of a real right-half-plane pole. The planted pair is
       the next whole count above 1.2 times the boundary, which still breaks
       the stability condition at tt with VDDQ at the floor and oscillates.
     - tests/test_benches.py, stand-ins with a latched node and with a real
       right-half-plane pole; wide_gain_boost_oscillates fault, caught at tt
       (1277 mV) and ss_hot (957 mV).
   * - R27
     - The block was extracted with capacitance only, so the benches never
       saw the resistance of the rails and the drop it causes.
     - major
     - The block is extracted with wire resistance (parasitics = "rc"), and
       every bench simulates that netlist.
     - ``signoff run signoff/gmc_biquad.toml`` (pex with rc) and every row on
       its netlist (doc/benches.rst).
   * - R28
     - The VDDC pin was a 4.04 x 0.4 um Metal1 segment of the gm1 rail and the
       VDDQ pin the rail of gen1. The 0.4 um Metal1 rails carried about
       0.29 mA each way at ss_hot, with no check against the kit's current
       density limit.
     - major
     - Each row carries a 1 um Metal2 strap over both rails, tied by a Via1
       every 0.48 um. The VDDC and VDDQ pins are the straps of rows A and B,
       and the ground straps run out to a Metal2 strap over the ring. Their
       widths are held against "SG13G2 Process Specification", section 2.15,
       at the worst tuned currents and at the knob ceiling.
     - doc/gmc_biquad.rst, the strap table; tests/test_biquad.py, the supply
       pins on Metal2.
   * - R29
     - The a and b halves of each pair sat side by side, so a gradient along
       the row offset one half against the other.
     - major
     - Each row holds drain-sharing finger pairs of both halves in an order
       whose right part mirrors the left, so both halves share one centroid.
       An odd pair count leaves at most 0.42 um between the centroids (6
       fingers at L = 0.25 um), and a single finger each 1.23 um, against
       3.8 to 5.7 um side by side (doc/primitives.rst).
     - tests/test_layout.py, the centroids of both halves for 1 to 13
       fingers, by hand for one finger, and against the drawn gates; LVS in
       ``signoff run``.
   * - R30
     - The bus order out1p, out1n, out2p, out2n put out1n beside out2p:
       5.85 fF against 2.10 fF for out1p-out2n. out1p-vss was 11.9 fF against
       13.1 fF for out1n-vss.
     - minor
     - The buses run out1p, out2p, out2n, out1n, the two buses of a node
       share one span, and each node's pair changes places half way along it.
       Each pair's tracks are split at the row centre with the order mirrored
       and the halves swapped, and the input pieces meet below the ring at
       swapped levels. Every coupling of 0.1 fF or more lies within 10% of its
       twin.
     - coupling_balance row (bench ``rubiq coupling`` on the extracted
       block); tests/test_biquad.py, the balance by hand and at 10%.
   * - R31
     - The split tracks, straps and twisted buses put about 35 to 42 fF of
       p-n coupling on each node where the first layout had 16 fF. With the
       sizing rule Cf >= 5 times the node parasitics, the sizes then needed
       about twice the gm, and the power at ss_hot broke the 0.8 mW rule.
     - major
     - The floor is re-derived from the measured error of the parasitic
       estimate (doc/sizing.rst): a 30% error in the estimate may move fc by
       at most half of the model_fc row, which needs Cf >= 2.5 times the
       parasitics. The model_fc and model_q rows still hold the prediction.
     - cf_over_parasitic rule of ``rubiq check``; model_fc and model_q rows.
   * - R32
     - Tuned once and then held, the landed block lost its Q as the die
       moved: tuned at ff and 125 C it read Q -256 at 27 C and oscillated,
       tuned at tt and 27 C it read 12.0 at 0 C.
     - critical
     - The knobs follow the temperature law (R15), and the tuning controller
       retunes once the die has moved by hold_c = 25 C since the last
       tuning. The project's stretch rows judge Q and the kicked transient
       over the whole -40 C to 125 C range with the law, tuned at each
       corner, which holds the case of ff tuned at 125 C and taken to 27 C.
     - no_oscillation_hold, q_hold_low and q_hold_high rows; stretch rows
       q_wide_low, q_wide_high and no_oscillation_wide.
   * - R33
     - A fit made at another corner or for other unit widths was taken as
       the design's: ``rubiq check`` said "0 rules failed" with tt.json
       copied as ss_cold.json.
     - major
     - Every command that reads a fit compares its process, temperature, cap
       and resistor settings with the corner, and a design unit missing from
       the fit is refused, naming both.
     - tests/test_refusals.py, a fit copied under another corner and a design
       of 0.7/1.4 um fingers.
   * - R34
     - ``rubiq predict`` with a target no knob setting reaches (fc 10 GHz or
       1 kHz, Q 1000) exited 0 and rewrote the prediction with a point at the
       window edge, and the model bench then passed its rows on it.
     - major
     - predict exits 1, names the knob that ran out at each corner and keeps
       the previous prediction; a target that is no positive number is
       refused by name; the model bench refuses a prediction that did not
       reach its target. The target is data of the design file, and an
       --fc or --q that differs from it is refused.
     - tests/test_refusals.py, the cases of tests/cases/targets_unreachable.txt,
       targets_garbled.txt and prediction_unreached.json.
   * - R35
     - The test of the half-circuit matrices against ngspice asked for two AC
       points (``ac lin 2``), ngspice wrote one, and the capacitance checks,
       which ran only at the second point, never ran. The gate-drain terms
       off the diagonal were not compared at all.
     - major
     - The sweep has three points and the test asserts their frequencies.
       All four capacitance terms are compared at 50 and 100 MHz (tool and
       ngspice within 1.3%).
     - tests/test_model.py, test_half_circuit_matrices_against_simulation.
   * - R36
     - The boundary sweep wrote its data as biquad.dat under any tag, so a
       sweep under another name could not read its own output.
     - minor
     - The data file takes the sweep's name.
     - tests/test_faults.py, test_patch_states_the_boundary_of_an_ngspice_sweep.
   * - R37
     - ``rubiq size`` with a target of Q 1000 drew millions of candidates and
       took 19 GB before it judged one, and would have named fc_window as the
       rule that failed.
     - major
     - A target Q outside the 8 to 12 of the rules is refused first, naming
       q_on_grid, and so is a gm1 count whose gain rule needs more than 64
       gm3 fingers.
     - tests/test_refusals.py, tests/cases/options_refused.txt.
   * - R38
     - The predicted spread of the tuned supplies was 0.71 (VDDC) and 0.57
       (VDDQ) of a Monte Carlo run of the block at tt. The finger gm sigma was
       taken at 1.2 V, where it is a quarter under its value at the tuned
       supplies, and the VDDC step that restores fc, which also moves Q, was
       left out of the VDDQ spread.
     - minor
     - The fit holds the finger sigma at every supply of the trip table, the
       tool reads it at each pair's own supply, and the moves of fc and Q go
       to both knobs through the inverse of their slope matrix. The tool is
       within 13% of the Monte Carlo runs; the rules hold four sigma under
       27 mV against 50 mV.
     - tests/test_spread.py, 40 samples at fixed supplies within 25%.
   * - R39
     - The hold rows were to take T0 every 25 C from -40 C at tt, ss and ff.
       None of the three runs that broke the law that took its slopes from the
       tuned VDDC code alone lies on that grid (ff tuned at 27 C reached Q 12.10,
       ff tuned at -10 C 7.76, and the ff die of seed 4 at -40 C 12.29). A
       table fitted on the same grid and processes puts every row on one of
       its own nodes, where a law still wrong between its nodes passes.
     - major
     - The law is a table of kc, kq and the knob slopes over T0 (every 25 C
       from -40 C, and 125 C) and process (tt, ss with wcs caps, ff with bcs
       caps, sf, fs), straight between its entries, and the controller rounds
       both knobs together. The project's hold rows tune half way between the
       T0 of the table, at tt, ss and ff, and over 30 mismatch samples where
       the nominal die comes nearest a limit; the three runs are rows of their
       own; ff with wcs caps, about 34 VDDC codes off the ff entries, is run
       outside CI at every one of those T0.
     - hold_t0_* and hold_t0_*_mc rows, hold_ff27_*, hold_ffm10_* and
       hold_ffm40_seed4_* rows (doc/benches.rst); the hold_wcs_* rows of
       signoff/crossings.toml; tests/test_hold.py, the table between two T0 and
       two codes by hand, the joint rounding and its fc share, and the model's
       drift from 47.5 C against ngspice.
   * - R40
     - The biquad sign-off took 47 min and 78.5 CPU-min on two cores, against
       60 min, before the hold at every tuning temperature and cbpf3 add
       their runs. Each of its 34 startup runs bisected the block with about
       35 AC sweeps and then ran two 1 us transients at 0.2 ns. On the
       extracted block one 401-point sweep took 0.66 s and one such
       transient 18.7 s, so the transients were two thirds of the cost and a
       cheaper search alone saves about a quarter.
     - major
     - Every bench that tunes starts at the tool's codes and takes Newton
       steps with the tool's knob slopes, over a sweep of about 47 points
       around the expected peak, and proves the end by both neighbour codes
       of each knob; it bisects only where that fails. The kick comes once
       the node common modes have settled (300 ns, a figure and a row), the
       window is 10 envelope time constants at Q 12, and the step is 0.5 ns
       after a 0.2 ns reference run moved no figure by 2% of its margin.
       The IIP3 bench moved by more at 0.3 ns and now runs at 0.2 ns.
     - tests/test_search.py and tests/test_benches.py; the comparison with
       the bisection and the reference runs in doc/benches.rst; the stage
       table of ``.ci/run``, held to two cores in doc/benches.rst.
   * - R41
     - ``signed_q`` read a second-order bandpass at 100.23 MHz and Q 10,
       sampled at 500 points a decade, 0.23% off in fc and 0.49% in Q. It
       took fc at the peak sample and Q from a phase slope over two points.
       On the block the phase slope at the peak also differs from fc over
       the -3 dB band by 0.48% of Q, so the tool and the benches read two
       different Qs.
     - minor
     - The peak is a parabola through three points and fc and Q come from
       the interpolated -3 dB edges, signed by the phase slope from a cubic.
       The tool's ``measure`` samples the model's response and reads it with
       the same function.
     - tests/test_search.py, the closed form at four grid offsets and the
       RLC stand-in of tests/cases/rlc_bandpass.spice in ngspice, both signs.
   * - R42
     - With VDDQ up and VDDC at 0 V, the GEN pairs latch each node pair with
       one side high, above the unpowered VDDC well, so every VDDC PMOS drain
       junction is forward-biased. The block then drives 120 to 272 uA out of
       its VDDC pin (175.7 uA at tt), and pulls a VDDC regulator that cannot
       sink up to 0.46 to 0.71 V. The startup bench ran this order with a
       50 ns stagger on ideal sources, where neither shows.
     - major
     - The block recovers from that order at every corner, but the order is
       not allowed. VDDC must come up first and VDDQ is held at 0 V until
       VDDC is at its code, a requirement on the supplies. The startup bench
       runs that order only and prints vddc_out_ua, the greatest current out
       of the VDDC pin, which the project row vddc_no_backfeed holds under
       1 uA.
     - ``signoff sim signoff/supply_order.toml order --samples 0`` outside CI,
       from the working tree on top of commit 52e427c (doc/benches.rst,
       Power-up order); vddc_no_backfeed row, 0 uA at every corner;
       tests/test_benches.py, the pin current by hand on resistor stand-ins
       and the study's three runs on one.
   * - R43
     - The rules that name a Q held it fixed at the specification's 8 to 12
       (the q_on_grid band, the hold budget 0.8 (1/10 - 1/12), its fc weight,
       the aim 8.5 to 11.5), so ``rubiq size`` refused every target Q outside
       8 to 12 while a target Q 11 passed a budget sized for Q 10.
       ``rubiq predict`` wrote a prediction for a target that ``rubiq size``
       refused.
     - major
     - Every rule takes its Q from the target (0.8 to 1.2 times, 0.85 to 1.15
       for the aim, 0.8 of 1/q - 1/(1.2 q) for the budget), which gives the
       same margins at Q 10. One screen of the target serves size, predict,
       check, hold and gen1-limit and refuses before any search with the same
       line, naming the rule.
     - tests/test_target.py (bands at Q 5 and 20, budget at Q 9 and 11, the
       five commands on one refused target); ``rubiq check`` and
       ``rubiq hold`` at Q 10 print the same lines as before and
       ``rubiq hold --write`` writes the same law.
   * - R44
     - A search with the hold rules took about an hour on two workers, because
       the hold rules ran on every candidate that met the corner rules and
       each table lookup of the model indexed numpy scalars.
     - minor
     - The candidates run in order of a floor on their area, the corner rules
       first and the hold rules on the smallest candidate that met them once
       no candidate left can be smaller, so the search stops at the least
       area. The floor takes the Cf that the bottom of the VDDC window needs,
       and a candidate sized under its floor stops the search. The lookups
       run on lists (the same sums), and the Cf is centred on the corners that
       set the window's room. The candidate fit is cached by its inputs.
     - tests/test_target.py (the stop on a small candidate set in three
       orders, a passing candidate under its floor, the cache refused for
       another kit, corner set or unit, and garbled); ``make size-bench`` held
       to two cores (doc/sizing.rst).
   * - R45
     - The datasheet generator printed figures of one run beside the design
       file, prediction and logs of another (a 200 MHz design over a 100 MHz
       run, stale codes and sigmas), printed NaN, negative and zero figures,
       and wrote its plots before it failed.
     - major
     - ``rubiq datasheet`` reads report.json, values.csv and the prediction,
       checks the target, sizes, netlist hash and predicted codes across every
       input, refuses a figure that is not finite or not of its sign, checks
       every output first and writes only at the end.
     - tests/test_datasheet_refusals.py, a test for each probe case.
   * - R46
     - Taking the common-mode loop radius as A_cm for the biquad is wrong by a
       square root. The loop through gm3 and gm4 passes two nodes, so the gain
       once round it is the square of the loop matrix's eigenvalue, and the
       radius is sqrt(A_cm). A radius limit of 0.5 on the biquad would hold
       A_cm to 0.25 instead of 0.5 and move its sizing.
     - minor
     - The biquad keeps A_cm <= 0.5 at the tuned point and A_cm < 1 for
       every VDDQ, computed as the square of the radius. cbpf3 holds the
       radius itself to 0.5 at the tuned point, as the plan derives it, and
       under 1 for every VDDQ.
     - tests/test_engine.py, radius^2 = A_cm within 1e-12 at tt, VDDC 1.05 V,
       VDDQ 1.1 V, the cbpf3 radius on an ideal point, and the biquad
       prediction within 1e-6 of the two-node model's.
   * - R47
     - The first sizing of cbpf3 was made without wiring. Its extraction puts
       407 to 461 fF on each node net, 190 to 221 fF of it between the p and
       n halves, most of it inside the long CM and GEN cells (a lone cm_i1
       extracts 44 fF between its inputs). That adds 0.60 to 0.68 pF to each
       2.7 pF half node of MIM, moves the tuned VDDC up by 72 mV at tt and
       leaves ss_hot 9.4% under fc at 1.32 V. Without it the tune bench
       moved six times from the tool's codes without settling.
     - major
     - The prediction takes the block's wiring from design/cbpf3_wiring.toml,
       which scripts/cbpf3_wiring.py generates from an extraction, refused
       for other sizes. The model bench compares it with every extraction.
       The first sizing is not redone, so ss_hot stays unreached until the
       least-area search sizes the block with its wiring.
     - The model_fc and model_bw rows (within 0.05% at tt, ss_cold and
       ff_hot); the tool's codes within one code of the tuned codes at those
       corners (doc/cbpf3.rst); tests/test_cbpf3_benches.py and the wiring
       reader's refusals. Open: every tune and model row at ss_hot.
   * - R48
     - On the RC extraction (8377 resistors) one AC sweep of 641 points
       takes about 22 s and a search move of ten sweeps about 4 minutes, so
       four corners and 30 tuned samples could not end within the CI
       budget.
     - major
     - The search sweeps the signal sense alone, fc +- one bandwidth in
       50 kHz steps, and the end codes take one 20 kHz sweep (101 points)
       and the image sense at fc alone. A reference run of the 641-point
       sweep moved no figure by more than 0.83% of its row's margin. Corners
       and samples are not cut.
     - scripts/cbpf3_sweep_check.py and its reference table in
       doc/cbpf3_benches.rst; the stage table of ``.ci/run``.

Phase lag beyond the quasi-static model
---------------------------------------

This finding under R21 stays open. The fit's lag matches an ngspice AC run
at 2 MHz, tt, 1.05 V and 0.3/0.6 um fingers (tests/test_fit_phase.py), but
the PDK's models run quasi-static unless a device sets rfmode = 1, and no
netlist of the project sets it. With rfmode = 1 the same inverter lags about
twice as much (0.0076 rad at 2 um and 0.174 rad at 10 um), and rfmode also
changes other parasitics. The plan's figures of 0.005 and 0.111 rad lie
between the two. The model therefore matches what the benches will simulate,
and no run here simulates a lag of the silicon beyond that.

Steep Q knob
------------

The plan's own quick checks showed that, with the CM pairs on VDDC, the Q knob
is steep. This is a property of the topology and not a fault of one part, so
there is no fix in the circuit. ``rubiq predict`` reports dQ/dVDDQ and the
VDDQ span that holds Q between 8 and 12 at each corner, in 2 mV knob steps
(0.42 to 0.74 per millivolt and 2.7 to 4.7 steps for the sized design,
doc/sizing.rst).
