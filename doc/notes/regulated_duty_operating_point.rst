Operating points of the regulated duty bench at ss
==================================================

Seen
----

In the row run of the regulated duty bench (``signoff sim signoff/lulring.toml duty_regulated
--corner tt,ss,ff --samples 10 -j 2``, regulator of revision bb20602, ring_regulated of revision
45742bb), the ten samples at tt took 58 to 101 s each and every operating point converged. At ss,
sample 1 failed dynamic gmin stepping, true gmin stepping and source stepping at its first two
operating points and fell back to transient operating points, and after 370 s it had not started
its first duty run. Samples 2 to 6 at ss took 63 to 113 s.

In a later row run of the same command with -j 3 at revision 02e615d, every sample at tt
converged (65 to 96 s each) and so did samples 1 and 2 at ss, which had taken about 131 s each in
a run of two samples. Samples 3 and 4 at ss and sample 10 at ff failed dynamic gmin stepping, true
gmin stepping and source stepping and fell back to a transient operating point, at their first,
fourth and seventh transient, and the time-out of 5 minutes ended them. So the failure moves
between samples and between runs of the same sample.

.. list-table:: Row run with -j 3, schematic, wall time from the run folder's file times
   :header-rows: 1

   * - Corner
     - Converged samples
     - duty_pct
     - Wall time a sample
   * - tt
     - 10 of 10
     - 48.55 to 50.31%
     - 65 to 96 s
   * - ss
     - 8 of 10 (3 and 4 timed out)
     - 49.05 to 50.77%
     - 118 to 155 s
   * - ff
     - 9 of 10 (10 timed out after two targets)
     - 47.84 to 50.27%
     - 96 to 172 s

Cause
-----

The divider's TSPC nodes float while osc is held, and at the operating point they settle at
levels that only leakage and the 1 pS shunt define. At ss, sample 2, x1.toggle sat at 0.92 V and
mod2 at 0.80 V. The restorer's own operating point is analog as well. Its NAND sits at its
self-biased trip point and leaves sharp in its linear region (1.08 V at ss, 125 °C, sample 3, band
8), so osc hangs on a stage of high gain, and with osc free Newton has no well-conditioned point
for the divider's latches. Every method then failed at some samples and bands, and a transient
operating point ran for minutes.

The failures show only in signoff's own runs, which use one thread and the HSPICE compatibility
mode set by signoff's ngspice start-up file. The same deck run without that file converged at
ss sample 3's first operating point by source stepping.

In a scratch deck of that sample with signoff's start-up file, an operating point at each band
and at vtune 0.5 V, vdd/2 and vdd − 0.5 V fell back to a transient operating point at 14 of the
first 38 points. The same deck with a nodeset of osc at 0 V fell back at none of the 41 points
it reached, and a nodeset of all the ring's nodes or of all the divider's nodes did as well. At
tt, 125 °C and at ff, −40 °C, sample 10, no point fell back with or without the nodeset, because
the failures of the ring bench there came after earlier transients.

An iteration limit of 1,000 in place of 100 (itl1) did not help. The ring bench at tt, 125 °C and
ss samples 3 and 4 of the duty bench still fell back to transient operating points.

Fix
---

The regulated ring, drift and duty decks set a nodeset of osc at 0 V beside the kick of n1, and
let each gmin or source stepping point take 200 iterations (itl2) in place of 50. The nodeset holds
osc only while the operating point is found, so the transients are unchanged.

The nodeset alone was not enough. In the row run of the duty bench with it
(``signoff sim signoff/lulring.toml duty_regulated --corner C --samples 10 -j 3``, regulator with
its local reference), every operating point of tt and ss converged, but ff sample 8 fell back to a
transient operating point at its first point and timed out. A scratch deck of that sample, with
an operating point at each band and at vtune 0.5 V, vdd/2 and vdd − 0.5 V, fell back at 12 of its
48 points. With itl2=200 it fell back at none of 41 points, and a sample at ss, 125 °C and the tt,
125 °C condition at none of 48 each. Looser tolerances (abstol 1e-10, vntol 1e-5) fell back at 17
of 48 at ff, and a shunt of 10 or 100 pS on every node did not rescue ff sample 8's first point.

With both, and with the search's eight runs a target (regulated_duty_search), every operating
point of the next row run converged at all 30 samples, and the row read 48.45 to 50.51% at tt,
49.00 to 50.92% at ss and 47.90 to 50.50% at ff. The ring bench converged at every corner and both
temperatures, and the drift bench at tt.
