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
Half a is drawn on the left and half b is its mirror image on the right.

* With an even finger count both halves share one diffusion island, and the
  middle source is common to them. With an odd count each half has its own
  island, and the drains face each other across a 0.3 um break.
* Every row ends in a dummy gate on a source. The dummy gate and its outer
  diffusion are tied to the rail, so LVS drops it as a shorted device.
* The gates of one half are joined by a poly strap between the rows. The strap
  is contacted on the sources that belong to that half only, and Via1 takes it
  up to the input track on Metal2.
* The drains of the NMOS and PMOS are joined by vertical Metal1 straps, which
  carry Via1 up to the output track on Metal2.

=========  ==================================  ==========================================
parameter  meaning                             least
=========  ==================================  ==========================================
fingers    gate stripes of each inverter       1
wn, wp     NMOS and PMOS width of one finger   0.3 um (one contact), on the 5 nm grid
length     gate length                         0.13 um, on the 5 nm grid
=========  ==================================  ==========================================

The finger pitch is L + 0.38 um. The cell height does not depend on L and is
1.0 um + wn + 1.08 um + wp + 1.19 um.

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
primitives at the sizes in design/primitives.toml. The run at this revision
reported no DRC violation, matching devices and ports in LVS, and these
figures:

========  ===========================================  ==========  ================
cell      size                                         area        extracted wiring
========  ===========================================  ==========  ================
inv_pair  2 fingers, wn 0.5 um, wp 1.0 um, L 0.13 um   18.985 um2  2.74 fF
mim_pair  Cf 0.3 pF (two 9.95 um halves)               386.93 um2  11.17 fF
========  ===========================================  ==========  ================

The same run (``--only drc,lvs``) on a scratch configuration also passed for
inv_pair at 1, 3, 4 and 5 fingers with widths from 0.3 um to 4 um and lengths
of 0.13, 0.2 and 0.5 um, and for mim_pair at 2 um, 0.05 pF and 1 pF. That
scratch configuration is not part of CI.
