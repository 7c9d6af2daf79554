Tuning and power-up benches
===========================

The block is tuned per die at power-up, so every corner and every mismatch
sample is tuned by the bench before it is judged. Both benches are plain
ngspice decks on the extracted block and share one testbench,
benches/tuning.inc.

=========================  ==========================================================
part                       description
=========================  ==========================================================
supplies                   VDDC and VDDQ from ideal sources; a 0 V source in series
                           with the block's VDDC measures its current apart from the
                           testbench
input common mode          a self-biased replica of one core finger on VDDC
                           (build/netlist/testbench.spice, written from the design
                           file by ``rubiq netlist``), so it follows the tuned supply
input                      0.5 V AC on each input in antiphase; a 20 mV differential
                           kick of 5 ns at 300 ns for the transients
tuning                     four bisection passes of 16 steps inside [vknob_min, vdd]:
                           VDDC on fc with VDDQ = VDDC, VDDQ on 1/Q, VDDC on fc,
                           VDDQ on 1/Q
measurement                AC from 100 kHz to 5 GHz at 400 points a decade; fc is the
                           geometric mean of the -3 dB points and the magnitude of Q is fc over
                           their distance
sign of Q                  the continuous phase (cph) at 0.5% either side of fc; a
                           rising phase is a right-half-plane pole pair and makes Q
                           negative ("Analysis and Design of Inverter-Type Gm-C
                           Bandpass Filter", section 3.2)
=========================  ==========================================================

A filter with no stable setting in the window drives the VDDQ search to the
floor, where the last VDDC pass puts fc on target. The bench then reports that
setting with its negative Q, and the power-up bench runs its transients there,
so an unstable block is judged and never voided.

The power-up part, benches/powerup.inc, ramps both supplies from 0 V in
100 ns, once with VDDC first and VDDQ 50 ns later and once the other way round,
and runs each transient to 1 us. ringing_mv is the largest differential
peak-to-peak at either node between 0.8 and 1 us over both orders, and
cm_shift_mv the largest distance of a node common mode at 1 us from its value
in the operating point at the tuned supplies. latch_mv is the largest
differential output held at either node at 1 us, because a block whose node
latches rings no longer (design review R14). The project's own rows no_latch
and no_latch_mc hold it under 100 mV at every corner and sample.
tests/test_benches.py runs that measurement on stand-in sources with known
ringing, drift and held output on both sides of the limits.

Where the response has no -3 dB band inside the sweep (real poles, or a
strongly negative damping), fc is taken at the magnitude peak and Q from the
phase slope alone, Q = -(fc / 2) dphi/df, and the measures flo and fhi are
listed as may_fail.

Results
-------

``signoff run signoff/gmc_biquad.toml`` on the sized design gave:

=========  =======  =======  ========  ======  =======  ========  ===========  ===========
corner     VDDC     VDDQ     fc error  Q       power    gain      ringing      CM shift
=========  =======  =======  ========  ======  =======  ========  ===========  ===========
tt         1.0741   1.0980   0.0026%   10.000  0.597    1.90 dB   1.8e-6 mV    0.0005 mV
ss_cold    1.2228   1.2372   0.0010%   9.999   0.646    1.91 dB   1.6e-6 mV    0.0002 mV
ff_hot     0.8966   0.9415   0.0010%   10.002  0.578    1.91 dB   2.0e-6 mV    0.0003 mV
=========  =======  =======  ========  ======  =======  ========  ===========  ===========

Supplies are in V and power in mW. The tuned supplies lie within 0.5 mV of
those that ``rubiq predict`` gave (doc/sizing.rst).

Over the 30 mismatch samples at tt of the same run every sample tuned to Q
between 9.996 and 10.003 and settled, with ringing under 2.5e-6 mV and a common-mode shift
under 0.0005 mV. The tuned VDDC ranged from 1.0685 to 1.0836 V (sigma 2.9 mV)
and VDDQ from 1.0908 to 1.1105 V (sigma 5.0 mV). The tool predicted sigmas of
1.8 and 3.7 mV, so it underestimates the spread by about a third. Four sigma
of the measured spread is 11.5 and 20 mV, inside the 50 mV margins.

Run time
--------

The whole ``signoff run``, with both planted faults, took 7 min 11 s of wall
time and 40 min of CPU time on this machine (8 cores): 273 s for the
specification rows and 156 s for the faults. One startup run (tuning and two
1 us transients) takes about 70 s of CPU and up to 150 s where the faulted
block oscillates, one tune run about 21 s, and the boundary and model benches
about 6 and 3 s a corner. On two cores the 33 startup runs of the rows take
about 19 min and the fault runs about 4 min, so the whole CI run is estimated
at 30 min.

Planted faults
--------------

Both faults apply tests/faults/wide_gain_boost.patch to a copy of the
project. It widens the node-1 GEN pair from 6 to 48 fingers, the next whole
number above 1.3 times 36.19 fingers, the width at which the damping of the
biquad changes sign at tt with VDDQ at the 0.8 V floor and VDDC at its fc
point (``rubiq gen1-limit tt``, which solves the GEN count and the fc point
together because the wider pair loads node 1).

======================================  ==========================================  =============================
fault                                   build and check                             caught by
======================================  ==========================================  =============================
wide_gain_boost_oscillates              ``make schematic layout netlist``, which    the no_oscillation row
                                        never re-runs ``rubiq size``
wide_gain_boost_flagged                 ``rubiq check design/gmc_biquad.toml``      exit 1 and "unstable"
======================================  ==========================================  =============================

On the faulted copy the tune bench at tt reached fc with VDDC = 1.162 V but
drove VDDQ to the floor and reported Q = -4.26, and the startup bench rang at
1266 mV peak to peak with a common-mode shift of 76 mV (``signoff sim
signoff/gmc_biquad.toml startup --corner tt --samples 0`` in that copy).
``rubiq check`` reported 32 failed rules and "unstable" at tt, ff_hot, sf and
fs.

In the fault run of ``signoff run signoff/gmc_biquad.toml`` the startup bench
gave:

=========  =======  =======  ======  ==========  ==========  ==========
corner     VDDC     VDDQ     Q       ringing     CM shift    held
=========  =======  =======  ======  ==========  ==========  ==========
tt         1.1617   0.8000   -4.26   1266 mV     75.9 mV     602 mV
ss_cold    1.2682   0.9240   +10.00  1553 mV     46.5 mV     763 mV
ff_hot     0.8000   0.8000   -0.02   0.0 mV      17.9 mV     664 mV
=========  =======  =======  ======  ==========  ==========  ==========

At ss_cold the faulted block tunes to Q = +10, so its operating point is
damped for small signals (its floor boundary lies at 130 fingers), but node 1
alone is regenerative (``rubiq check`` gives T1 = -313 uS) and the power-up
transient still ends in a large oscillation. A damped operating point alone
does not make a safe start-up, which is why the sizing rules keep T1 > 0 and
T2 > 0 as well.

tests/test_faults.py applies the patch to a copy, rebuilds it with the fault
build, extracts the block with ``signoff extract`` and finds 2 x 48 finger
devices of 0.5 um NMOS and 1 um PMOS in the node-1 GEN pair. It also checks
that the width stated in the patch is what ``rubiq gen1-limit tt`` prints.

Crossings
---------

The tune and startup benches were run once outside CI at the crossings that
the ranges of the specification allow, with ``signoff sim
signoff/crossings.toml tune --samples 0`` and the same for startup.
signoff/crossings.toml holds the crossing corners beside the locked ones.

============  =========  ======  ====  =======  =======  =======  ======  =======  ==========
crossing      process    temp    cap   VDDC     VDDQ     fc err   Q       power    start-up
============  =========  ======  ====  =======  =======  =======  ======  =======  ==========
ss_cold_bcs   ss         -40 C   bcs   1.1723   1.1840   0.005%   10.003  0.454    settles
ff_hot_wcs    ff         125 C   wcs   0.9736   1.0278   0.003%   9.998   0.855    settles
ss_hot        ss         125 C   wcs   1.2238   1.2669   0.002%   10.002  1.094    settles
ff_cold       ff         -40 C   bcs   0.9486   0.9641   0.000%   9.999   0.364    settles
ff_hot_floor  ff         125 C   bcs   0.8000   0.8000   23.8%    4.08    0.308    settles
============  =========  ======  ====  =======  =======  =======  ======  =======  ==========

Supplies are in V and power in mW. "settles" means ringing under 2e-6 mV, a
common-mode shift under 0.0005 mV and a held differential output under
1e-7 mV after both supply orders.

* ss_hot misses the power row: the slow devices need VDDC = 1.224 V for fc
  and draw more current hot than cold, 1.094 mW against 1 mW. The sizing
  rules do not run at this corner, and the miss stands in signoff/pending.
* ff_hot_floor pins both knobs at the 0.8 V floor. The block cannot tune
  there (fc 23.8% low, Q 4.1), which no row asks of it, and it starts up
  cleanly, so the floor holds no latch or oscillation.
* Every other row held at every crossing.
