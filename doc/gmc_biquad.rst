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
  The pairs abut, and their NWells, pSD and rails merge into one VDDC well.
* Row B above it holds gen1 and gen2, abutting at the axis in one VDDQ well.
* Each row has a channel above it with four Metal4 node buses (out1p, out1n,
  out2p, out2n). Every pair pin reaches the bus of its net through a Metal3
  stub and Via3, so no stub of one row crosses the other row.
* The two capacitors sit above row B as mirror images about the axis. Each
  terminal drops on Metal5 through both channels, which also joins the two
  buses of its node.
* A ptap ring on Metal1 surrounds the block, and the ground rails of both rows
  run out to it. inp and inn leave on Metal3 below the ring.

Results
-------

Every figure in this section is from the fixed starting point that the block
was first drawn at: a unit finger of 0.5 um NMOS and 1 um PMOS at
L = 0.13 um, gm3 = gm4 = 2 fingers, gm1 = 1 finger, every control pair
2 fingers and Cf = 0.3 pF (tests/cases/biquad_start.toml). The sized block is
reported in doc/sizing.rst.

============================================  ==========================  ================================================
figure                                        value                       command
============================================  ==========================  ================================================
area                                          2119.1 um2                  ``signoff run signoff/gmc_biquad.toml``
DRC, LVS, extraction                          pass                        ``signoff run signoff/gmc_biquad.toml``
wiring capacitance out1p, out1n               20.9 fF, 24.4 fF            ``rubiq wiring`` on the extracted netlist
wiring capacitance out2p, out2n               21.6 fF, 22.4 fF            ``rubiq wiring`` on the extracted netlist
fc, Q, peak gain, power (extracted, tt)       102.1 MHz, 2.72, 2.65 dB,   ``signoff sim signoff/gmc_biquad.toml ac
                                              0.333 mW                    --corner tt``
============================================  ==========================  ================================================

The wiring capacitance of a net is the sum of every extracted capacitor on it,
coupling to other signal nets included. The 3.4 fF difference between out1p
and out1n is about 0.5% of the node capacitance (2 Cf plus devices).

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
