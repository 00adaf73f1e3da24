Operating points of the ring decks
==================================

Seen
----

In the clean-clone CI run of revision 0e2e4f0 the ring bench took 302 to 673 s a condition, the
longest at ss and 125 °C, and the duty bench 5,996 s over its 30 samples. A duty sample at ss
has 26 transients, and 184 of the 265 operating points of the ten samples at ss failed dynamic
and then true gmin stepping before source stepping converged. The ring bench also reset the
circuit before each of its 51 runs.

Cause
-----

Each transient of ring.sp, duty.sp and ring_drift.sp starts from an operating point with the
five stage nodes held by .ic. Newton does not converge there from the default start, and neither
gmin stepping nor any partial nodeset tried (the ring's nodes, or the others) made it converge.
A nodeset of every node at the solution gave the point in 0.2 s, but Magic's names of the
extracted ring's nets follow the drawing, so that cannot stand in a deck. At ss most points fail
both kinds of gmin stepping and are saved by source stepping, which alone takes about 1 s.

Source stepping from the start (gminsteps=0) is not safe alone. In the ring bench at ss and
−40 °C its first point failed source stepping and ngspice fell back to its transient operating
point, which took 369 s and leaves a note that a node may float. Under the start-up file that
signoff writes (ngbehavior=hsa) that point fails the same way on its own, with srcsteps=5, 20
or 100 and with itl1=300. With rshunt=1e12 as well it converges by source stepping.

Fix
---

ring.sp, duty.sp and ring_drift.sp run with ``.option gminsteps=0 rshunt=1e12``. rshunt puts
1 pS from every node to ground, 1 pA at 1 V. In a transient that is negligible against the
nodes' drive, but at dc it picks another of the states that the divider's floating nodes may
hold, as a larger gmin does (doc/notes/duty_bench_run_time.rst), so the first cycles load the
ring a little differently. ring.sp now sets band and vtune on their sources by alter in place of
alterparam and reset, as duty.sp does. divider.sp sets its clock period on the pulse sources by
alter in place of alterparam and reset.

.. list-table:: Runs with the new options, ``signoff sim signoff/lulring.toml BENCH --corner C``,
   eight or more runs side by side on the 8-core machine
   :header-rows: 1

   * - Bench
     - Conditions
     - Operating points
     - Wall time a run
     - Figures, and those of the CI run of 0e2e4f0
   * - ring
     - tt, ss and ff at −40 and 125 °C
     - 306, all by source stepping
     - 182 to 220 s, against 302 to 673 s
     - lowest band 172.62 to 268.70 MHz (172.6 to 268.8), highest 767.17 to 1309.6 MHz
       (767.2 to 1309.7), worst overlap 24.886% (24.9%)
   * - duty
     - tt, 10 samples
     - 262, all by source stepping
     - 1,256 s for the ten, 100 to 140 s each
     - 47.44 to 49.37% (47.4 to 49.4%)
   * - duty
     - ff, 10 samples
     - 276, all by source stepping
     - 1,347 s for the ten
     - 47.43 to 49.55% (47.4 to 49.6%)
   * - duty
     - ss, 10 samples
     - 265, all by source stepping
     - 1,066 s for the ten
     - 47.50 to 49.52% (47.5 to 49.5%)
   * - ring_drift
     - tt
     - all by source stepping
     - 96 s
     - 0.546% (0.54%)
   * - divider
     - tt
     - 7
     - 464 s
     - every figure as before, f_max_mhz 3058.5

A sample at ss timed on its own (ngspice on the deck that signoff wrote for sample 1, beside one
other run) took 206 s of CPU with the old options and 126 s with gminsteps=0. Its ten samples with
gminsteps=0 and without rshunt gave duty_pct within 0.006 points of the old deck, the same bands
and frequencies within 0.11 MHz. In the ring bench at tt and −40 °C the new deck gives band
frequencies within 0.04% of the deck with reset and the overlaps within 0.1 points, inside the
±0.03% by which a 4-cycle reading moves with its time points (doc/notes/ring_bench_run_time.rst).
kvco_700_mhz_per_v, a difference of two such readings 50 mV apart, moved by 0.9%.

The divider's run was not timed on a quiet machine, so its share of the saving is not known. No
run of the loop or model decks was changed: they start each point from a nodeset of the probe's
operating point (model/fit.py) or run one long transient.

In the clean-clone CI run of revision 1e2511d all 1,129 operating points of the ring, duty and
ring_drift runs converged by source stepping, and so did the 318 of the ring rerun under the
planted fault band_leg_as_neighbour. The ring bench took 271 to 327 s a condition there and the
duty bench 3,492 s over its 30 samples, against 302 to 673 s and 5,996 s in the run of 0e2e4f0,
with the figures in the README.
