CBPF3 block
===========

The block is the third-order complex bandpass of the later release (2 MHz
centre, 1 MHz band), built from 28 inverter pairs and six floating MIM
capacitors. The I path (nodes i1, i2, i3) and the Q path (q1, q2, q3) are each
a chain of three integrator nodes coupled by g1 pairs, each node is joined to
its partner in the other path by two g2 pairs of opposite sign, and gin drives
node 1 of each path. Every node has a CM pair on VDDC and a GEN pair on VDDQ,
as in the biquad. The topology is the list CBPF3 in rubiq/topology.py.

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

Sizes are read from design/cbpf3.toml. ``rubiq schematic`` and ``rubiq
layout`` build the block beside the biquad, with one sub-cell for each pair
role (cbpf3_gin_i to cbpf3_gen_q3) and one for the capacitor (cbpf3_cf). The
layout generator is rubiq/cbpf3_layout.py.

Floorplan
---------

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

Results
-------

Figures are from ``signoff run signoff/cbpf3.toml --only drc,lvs,pex`` at
this revision, which extracts the block with wire resistance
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
prediction of cbpf3 takes no wiring yet, so the model rows will see it.
