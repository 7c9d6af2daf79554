GMC biquad block
================

The block is the shared-control biquad of "Analysis and Design of
Inverter-Type Gm-C Bandpass Filter", section 3.1, built from seven inverter
pairs and two split MIM capacitors. gm1 drives node 1 from the input, gm3 is
wired crossed from node 1 to node 2 and gm4 straight from node 2 back to
node 1. Each node has a common-mode pair (cm1, cm2, inputs tied to their own
outputs) on VDDC and a gain-boost pair (gen1, gen2, cross-coupled) on VDDQ.
One mim_pair (Cf) sits across each node.

=====================  =========  =================================================
port                   direction  description
=====================  =========  =================================================
inp, inn               input      differential input, common mode at the VDDC trip point
out1p, out1n           output     node 1, bandpass output
out2p, out2n           output     node 2, lowpass output
vddc                   supply     gm1, gm3, gm4, cm1, cm2 (centre-frequency knob)
vddq                   supply     gen1, gen2 (Q knob)
vss                    ground     substrate ring and every NMOS source
=====================  =========  =================================================

Sizes are read from design/gmc_biquad.toml, which ``rubiq size`` writes
(doc/sizing.rst). ``rubiq schematic`` and ``rubiq layout`` build the block and
one sub-cell for each pair role (gmc_gm1 to gmc_gen2) and for the capacitor
(gmc_cf) from it.

Floorplan
---------

* Row A holds the VDDC pairs in the order cm1, gm4, gm1, gm3, cm2, with gm1
  on the vertical axis, so node 1 is left of the axis and node 2 right of it.
  The pairs abut, and their NWells, pSD, rails and supply straps merge into one
  VDDC well and one strap each for VDDC and VSS.
* Row B above it holds gen1 and gen2, abutting at the axis in one VDDQ well.
* In each pair the halves a and b are interdigitated about the pair's centre
  (doc/primitives.rst), and each pin is two pieces, one each side of that
  centre.
* Each row has a channel above it with four Metal4 node buses in the order
  out1p, out2p, out2n, out1n. The two buses of a node share one span, and they
  change places once near its middle: the outer pair climbs on Metal4 and
  crosses on Metal3, and the inner pair hops over that climb on Metal3 and
  Metal5. So each bus of a node runs the same length beside each neighbour
  and each rail as its twin.
* Every piece of a pair pin reaches the bus of its net through a Metal3 stub
  and Via3. The stubs of one piece stand side by side in the order of its
  tracks, mirrored on the other side of the pair's centre.
* The two capacitors sit above row B as mirror images about the axis. Each
  terminal drops on Metal5 through both channels, which also joins the two
  buses of its node.
* The input pieces run down to Metal2 bars below the ring. inp runs at one
  level left of the axis and at the other right of it, changing level on
  Metal2 at the axis, and inn does the same the other way round and crosses
  over on Metal4. So each input sees the ring and the other input alike.
* A ptap ring on Metal1 with a 1 um Metal2 strap surrounds the block. The VSS
  rail and strap of both rows run out to it on each side.
* The VDDC pin is the Metal2 strap that runs the length of row A, and the VDDQ
  pin the one of row B. The VSS pin is the lower side of the ring.

Supply straps
-------------

Each supply rail is 0.4 um of Metal1 with a 1 um Metal2 strap over it, joined
by a row of Via1 at 0.48 um pitch. The kit's limits are those of "SG13G2
Process Specification", section 2.15 "Maximum Current Densities" (DC, 11
years at 105 C): Metal1 1 mA per um of width, Metal2 2 mA per um of width
(wider than 0.3 um), Via1 0.4 mA each. One rail with its strap therefore
carries 2.4 mA.

Currents are those of the tool's model at the tuned supplies of ``make
predict`` on the sized design, and at the knob ceiling (both knobs 1.32 V) at
the fast corners, where a tuner that runs away would put the most current:

=========  =========================  ===========================  ==========  ======================
rail       tuned, worst corner        knob ceiling, worst corner   rating      ceiling against rating
=========  =========================  ===========================  ==========  ======================
VDDC       0.386 mA (ss_hot)          1.071 mA (ff_hot)            2.4 mA      0.45
VDDQ       0.162 mA (ff_hot_wcs)      0.449 mA (ff_hot)            2.4 mA      0.19
VSS ring   0.539 mA (ss_hot)          1.520 mA (ff_hot)            2.4 mA      0.63
=========  =========================  ===========================  ==========  ======================

The VSS rail of row A carries the VDDC current and that of row B the VDDQ
current, out to the ring at both ends. The ring line takes the sum through one
side, although each row feeds both. The rating is stated at 105 C while the hottest
corner is 125 C. The kit's derating to 125 C was not read, and the tuned
currents stand more than six times under the 105 C rating. Before, the VDDC
pin was a 4.04 x 0.4 um Metal1 piece of gm1's rail and each rail was
0.4 um of Metal1 alone, 0.4 mA rated, against 0.396 mA at ss_hot then.

Results
-------

Figures of the sized block are from ``signoff run signoff/gmc_biquad.toml``
at this revision, which extracts the block with wire resistance
(parasitics = "rc"). Every bench of the block simulates that RC netlist.

=======================================  ==============================  ========================================
figure                                   value                           command
=======================================  ==============================  ========================================
area                                     2823.4 um2 (65.28 x 43.25 um)   ``signoff run signoff/gmc_biquad.toml``
DRC, LVS, extraction with RC             pass                            ``signoff run signoff/gmc_biquad.toml``
extracted devices and wiring             2014 resistors, 101 capacitors  the extracted netlist
wiring capacitance out1p, out1n          74.7 fF, 73.4 fF                ``rubiq wiring`` on the extracted netlist
wiring capacitance out2p, out2n          74.7 fF, 75.4 fF                ``rubiq wiring`` on the extracted netlist
coupling balance, worst pair             6.38 % (inn-vddc, inp-vddc)     ``rubiq coupling`` (bench coupling)
=======================================  ==============================  ========================================

The wiring capacitance of a net is the sum of every extracted capacitor on it,
coupling to other signal nets included. It is three times that of the first
layout, because each node now has two buses in each channel, split tracks in
each pair and a 1 um strap beside every rail. The tool's wiring template
(doc/sizing.rst) gives 72.5 fF a node at this width, 2 to 4% under the
extracted figures.

Coupling
--------

Each coupling of the extracted block beside its twin, the coupling with the
p and n halves swapped (out1p for out1n, inp for inn, a supply for itself).
The coupling_balance row holds every pair of 0.1 fF or more within 10% of the
larger.

Before, from the extraction (C only) of the layout of the previous revision at
its sizes (0.3/0.6 um finger, L = 0.18 um, 2824 um2):

===========  ========  ===========  ========  =====
coupling     fF        twin         fF        apart
===========  ========  ===========  ========  =====
out1n-out2p  5.847     out1p-out2n  2.104     64%
out1n-out2n  2.51      out1p-out2p  2.26      10%
out1n-vss    13.15     out1p-vss    11.92     9.4%
out2n-vss    13.62     out2p-vss    11.52     15%
===========  ========  ===========  ========  =====

After, ``rubiq coupling`` on the extraction with RC of this revision:

===========  ========  ===========  ========  =====
coupling     fF        twin         fF        apart
===========  ========  ===========  ========  =====
inn-out1n    1.157     inp-out1p    1.134     2.0%
inn-out1p    0.328     inp-out1n    0.315     4.1%
inn-vddc     0.118     inp-vddc     0.110     6.4%
inn-vss      1.222     inp-vss      1.167     4.5%
out1n-out2n  8.793     out1p-out2p  9.237     4.8%
out1n-out2p  8.941     out1p-out2n  9.504     5.9%
out1n-vddc   3.952     out1p-vddc   3.987     0.9%
out1n-vddq   1.720     out1p-vddq   1.701     1.1%
out1n-vss    15.830    out1p-vss    16.157    2.0%
out2n-vddc   3.464     out2p-vddc   3.440     0.7%
out2n-vddq   1.398     out2p-vddq   1.438     2.8%
out2n-vss    14.731    out2p-vss    14.214    3.5%
===========  ========  ===========  ========  =====

inn-out2n and inn-out2p, with their twins, lie under 0.1 fF and are not
judged. The p-n coupling of each node (out1p-out1n 32.7 fF, out2p-out2n
37.4 fF) has no twin.

Starting point
--------------

The block was first drawn at a fixed starting point: a unit finger of 0.5 um
NMOS and 1 um PMOS at L = 0.13 um, gm3 = gm4 = 2 fingers, gm1 = 1 finger,
every control pair 2 fingers and Cf = 0.3 pF (tests/cases/biquad_start.toml),
with the generator of that revision and C-only extraction.

============================================  ==========================  ================================================
figure                                        value                       command
============================================  ==========================  ================================================
area                                          2119.1 um2                  ``signoff run signoff/gmc_biquad.toml``
fc, Q, peak gain, power (extracted, tt)       102.1 MHz, 2.72, 2.65 dB,   ``signoff sim signoff/gmc_biquad.toml ac
                                              0.333 mW                    --corner tt``
============================================  ==========================  ================================================

The AC run holds VDDC = VDDQ = 1.2 V, with the input common mode taken from a
self-biased replica of the core inverter. With the control pairs equal, T at
each node is the output conductance alone and Q is low, as expected. The same
command with ``--at vddq_set=1.2,1.25,1.3`` gave:

=========  ==========  =============  =========
VDDQ       fc          Q (magnitude)  gain
=========  ==========  =============  =========
1.20 V     102.1 MHz   2.72           2.65 dB
1.25 V     100.8 MHz   16.9           18.5 dB
1.30 V     101.9 MHz   3.89           5.73 dB
=========  ==========  =============  =========

The Q in this table comes from the -3 dB points of the magnitude and carries no
sign. At VDDQ = 1.3 V the filter is unstable: the schematic power-up transient
below rang at 937 mV peak to peak with VDDQ = 1.3 V, while the magnitude still
shows a peak. This is the case that the signed Q of the tuning and model
benches must catch (design review R9). The signed measurement is not built yet.

Power-up
--------

A schematic-level power-up transient of the starting point at tt and 27 C was
run with plain ngspice on the xschem netlist (benches/powerup_schematic.sp and
``make powerup`` of that revision, since replaced by the startup bench of
doc/benches.rst). Both supplies ramped from 0 V in 100 ns, once with VDDC
first and VDDQ 50 ns later and once the other way round, with a 20 mV
differential kick at 300 ns and the run ending at 1 us.

=================  =================  ==================  ================
supply order       ringing 0.8-1 us   common mode shift   node 1, 2 DC CM
=================  =================  ==================  ================
VDDC first         1.1e-8 mV          0.0004 mV           0.6213 V
VDDQ first         1.1e-8 mV          0.0004 mV           0.6213 V
=================  =================  ==================  ================

The starting point settled to its operating point in both orders with no
common-mode latch at VDDC = VDDQ = 1.2 V. The same deck with VDDQ = 1.3 V rang
at 937 mV and shifted the common mode by 5 mV, as noted above.
