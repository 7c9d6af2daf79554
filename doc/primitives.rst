Layout primitives
=================

Both primitives are drawn by rubiq/layout.py with klayout.db. Layer numbers are
read from the kit's KLayout layer properties (sg13g2.lyp), and no kit PCell is
instantiated or copied.

Inverter pair
-------------

The pair holds the two inverters of one differential transconductor or control
pair. The NMOS row sits above a ptap strip under the VSS rail, and the PMOS row
sits below an ntap strip under the VDD rail. Each gate stripe runs from the
NMOS row to the PMOS row, so the NMOS and PMOS of one finger share their gate.

* The halves a and b are interdigitated about the row centre. The fingers of
  one half come in pairs that share a drain, the outer pairs alternate a, b,
  a, b from each end inwards, and the right part of the row mirrors the left,
  so both halves share one centroid. An odd number of pairs cannot mirror:
  there the inner three pairs are placed for the least distance between the
  centroids. An odd finger count leaves one single finger of each half at the
  centre, where the row breaks into two islands 0.3 um apart.
* Every row ends in a dummy gate on a source. The dummy gate and its outer
  diffusion are tied to the rail, so LVS drops it as a shorted device.
* The gates of each pair of fingers are joined by a poly strap between the
  rows, which ends in a contact pad on the widened source beside it, and Via1
  takes the pad up to the input track of its half on Metal2.
* The drains of the NMOS and PMOS are joined by vertical Metal1 straps, which
  carry Via1 up to the output track of their half on Metal2.
* The four Metal2 tracks (outa, ina, inb, outb) are split at the row centre.
  The right part has the order of the left mirrored and the halves swapped,
  so each half sees the rails and the other tracks as its twin does. Each
  port is therefore two pins, one a side, which the block joins a level up.
* A 1 um Metal2 strap lies over each 0.4 um Metal1 rail, joined to it by a
  row of Via1, and the block carries the supplies to its pins on these
  straps.

Distance between the gate centroids of the two halves (``rubiq.layout.
centroid_offset``), at L = 0.25 um:

=======  ============  ===========================================
fingers  interleaved   side by side, as drawn before
=======  ============  ===========================================
1        1.23 um       1.23 um
6        0.42 um       3.78 um
7        0.004 um      4.41 um
9        0.14 um       5.67 um
=======  ============  ===========================================

One finger a half cannot share a centroid in one row, and three pairs a half
leave a third of a pair pitch. The side-by-side figures are the half-row
distance of the previous generator (n gate pitches of 0.63 um).

=========  ==================================  ==========================================
parameter  meaning                             least
=========  ==================================  ==========================================
fingers    gate stripes of each inverter       1
wn, wp     NMOS and PMOS width of one finger   0.3 um (one contact), on the 5 nm grid
length     gate length                         0.13 um, on the 5 nm grid
=========  ==================================  ==========================================

The cell height does not depend on L and is wn + wp + 3.95 um.

Split MIM capacitor
-------------------

The floating capacitor is drawn as two square cap_cmim halves side by side.
Terminal a is the TopMetal1 plate of the left half, and a TopMetal1 strap
under the halves takes it through TopVia1 to the Metal5 plate of the right
half. Terminal b is the same structure turned by 180 degrees. Each terminal
therefore carries one top and one bottom plate, and both see the same
bottom-plate parasitic.

The side of each half is chosen from the requested capacitance with the kit's
typical 1.5 fF/um2 and 40 aF/um of perimeter. The least side is 2 um, because
the TopMetal1 plate must be 1.64 um wide and hold one Vmim. The kit limit of
5625 um2 for one MIM device sets the largest side to 75 um.

Sign-off
--------

``signoff run signoff/gmc_biquad.toml`` runs the kit's KLayout DRC deck, LVS
by Magic and Netgen against the xschem netlist, and Magic's extraction on both
primitives at the sizes in design/primitives.toml. LVS of inv_pair takes the
two pieces of each Metal2 port as one port (``joined`` in the signoff
configuration), because the block joins them. The run at this revision
reported no DRC violation, matching devices and ports in LVS, and these
figures:

========  ===========================================  ==========  ================
cell      size                                         area        extracted wiring
========  ===========================================  ==========  ================
inv_pair  2 fingers, wn 0.5 um, wp 1.0 um, L 0.13 um   24.026 um2  6.13 fF
mim_pair  Cf 0.3 pF (two 9.95 um halves)               403.68 um2  11.94 fF
========  ===========================================  ==========  ================

The extracted wiring is the sum of every capacitor of the cell's extraction.
inv_pair grew from 18.985 um2 and 2.74 fF with the split tracks, the straps
and the gate pads on widened sources, and mim_pair from 386.93 um2 with the
wider tab of terminal b.

With the generator of an earlier revision, the same run (``--only drc,lvs``)
on a scratch configuration also passed for inv_pair at 1, 3, 4 and 5 fingers
with widths from 0.3 um to 4 um and lengths of 0.13, 0.2 and 0.5 um, and for
mim_pair at 2 um, 0.05 pF and 1 pF. That scratch configuration is not part of
CI, and it was not run again on the present generator: the block's pairs at
1, 6, 7 and 9 fingers of 0.3/0.6 um at L = 0.25 um pass inside the block.
