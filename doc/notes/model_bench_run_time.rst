Model bench slow at ff and −40 °C
=================================

Seen
----

The model bench (``python3 -m model.pll model``) took 1,059 s at ff and −40 °C on a quiet machine,
against 515 s at tt and −40 °C, and 1,575 s at ff and −40 °C in a CI run. The fault
pump_bits_reversed reruns the bench at all six conditions, so the slowest one also set the length
of the faults' stage. Almost all of the difference was the ring table of model/fit.py. Its one
tier ran 224 points in 883 s of ngspice time at ff against 208 points in 354 s at tt, with nearly
the same number of time steps (76,098 and 71,532).

Cause
-----

Every point of the ring table starts its transient from its own operating point, which a .nodeset
taken from the band 15 probe is meant to guide. At ff and −40 °C, Newton's method never converged
from that nodeset, so every point fell back to gmin stepping (dynamic gmin stepping failed, true
gmin stepping completed). A point then took about 1,700 iterations for its operating point against
about 40 at tt, or 2.2 s of its 3.9 s.

The nodeset had two faults. Node names holding # were left out to skip device nodes (#body,
#dbody, #sbody) and branch currents, which also left out the extracted ring's unlabelled nets,
whose names Magic ends in # (xring.a_100_33782#). About 160 nets of the ring thus started from 0 V.
The nodeset also held the band lines, vtune and the divider's ratio inputs at the probe's values
(band 15, vtune = vdd − 0.3 V), against the point's own level sources behind 200 Ω. At tt Newton
converged in spite of both. At ff and −40 °C it failed from every nodeset tried, even from the
point's own operating point, as long as the ring's unlabelled nets were missing.

Fix
---

The operating point that seeds the nodeset keeps the nets whose names end in #, and the nodeset
leaves out every node that a level source of the deck sets. Every point at ff and −40 °C then
converges without gmin stepping, to the same operating point (within 0.3 mV on one divider node).

The window of each point also allows the ring to run 5% below its estimate (SLOW_MARGIN), where it
allowed 30%. The estimates, drawn between the band 0 and band 15 probes, lie between 0.5% above
and 11.3% below the measured frequency at both conditions, so the time step keeps its 30% margin
above the estimate and stays at 50 steps a cycle or more. The transient of a point is about 20%
shorter. A point whose window holds no whole period is still run again in a later tier.

Results
-------

Times are the wall time of ``signoff sim signoff/lulring.toml model --corner C --at temp=-40`` on a
quiet machine, with the ring table's ngspice analysis time from fit_log.txt. Every run uses the
schematic blocks with the extracted ring.

.. list-table::
   :header-rows: 1

   * - Condition
     - Run
     - Ring table
     - Whole bench
   * - ff, −40 °C
     - before (model_ff_m40)
     - 883 s, 76,098 steps
     - 1,059 s
   * - ff, −40 °C
     - nodeset fixed (after1_ff_m40)
     - 363 s, 76,089 steps
     - 539 s
   * - ff, −40 °C
     - nodeset and window (after2_ff_m40)
     - 283 s, 61,743 steps
     - 451 s
   * - tt, −40 °C
     - before (before_tt_m40)
     - 354 s, 71,532 steps
     - 515 s
   * - tt, −40 °C
     - nodeset fixed (after1_tt_m40)
     - 327 s, 71,529 steps
     - 487 s
   * - tt, −40 °C
     - nodeset and window (after2_tt_m40)
     - 260 s, 58,054 steps
     - 411 s

The rest of the bench at tt and −40 °C after the fix: pump table 12 s, detector 3 s, filter 2 s,
precharge 0.2 s, bias 2 s, ring probe 9 s, Verilator build 17 s, model runs for N = 8 to 14 4 s
and the jitter estimate 100 s (the kick transient 45 s, line gains 14 s, stage noise 14 s, free
run 7 s, path noise 4 s). At ff the probe takes 13 s, because its own operating points still
converge only by gmin stepping.

Against the runs before, the nodeset alone moved the vco table by at most 0.008% and the divider
delay by 0.013%. With the window as well, the vco table moved by at most 0.073% (ff, band 2) and
0.039% (tt), the divider delay by 0.03%, the bandwidth by at most 0.41% and the phase margin by
at most 0.05°. jitter_ps went from 4.328 to 4.322 ps at ff and from 3.492 to 3.493 ps at tt. lock_us
held 16.745 µs except at tt and N = 14, where the model's lock indicator asserted one count window
later (17.385 µs, the same band and pump code). The pump table and the filter did not move.
