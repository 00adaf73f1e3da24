Band steps against the mean step
================================

The band steps bench (benches/band_steps.sp) runs the extracted ring at vdd/2 with hold high, as
the band search sees it, and steps the band code from 0 to 15 in one transient. A probe run of
band 15 sets the time step to 50 a cycle, and each band is read over 4 cycles after 3 cycles of
settling (5 for band 0, which starts from the kick). A band without its edges, or one whose read
runs into the next band, prints ``failed`` and the carry figures print ``failed`` with it.

Seen
----

Taken as a share of the mean step (f(15) − f(0))/15, the step at the carry from band 1 to band 2
came to 1.30 at tt, 1.36 at ss and 1.23 at ff on the clean ring, 0.14 short of the half-LSB bound
of 1.5 at ss. Over the whole code the steps at ss ran from 0.66 to 1.38 of the mean step.

Cause
-----

The ring's frequency rises more slowly than its band current, so each unit higher in the code
gives a smaller step (49 MHz from band 0 to band 1 at ss, 24 MHz from band 14 to band 15). This is
the curvature of the band plan in the datasheet and not an error of any leg.

Fix
---

Each step at a major carry (bands 1 to 2, 3 to 4 and 7 to 8) is divided by the mean of the two
steps beside it, which switch band 0's leg alone. The local reference follows the curvature, so
the clean ring lies within 0.07 of 1 at every corner and the bound of 0.5 to 1.5 keeps a margin
of at least 0.43. With band 1's leg sized as band 0's (tests/faults/band_leg_as_neighbour.patch)
the step from band 1 to band 2 vanishes and the steps from band 3 to band 4 and from band 7 to
band 8 double.

.. list-table:: Carry steps, ``signoff sim signoff/lulring.toml band_steps --corner C``, extracted ring, other blocks schematic
   :header-rows: 1

   * - Ring
     - Corner
     - carry_step_low
     - carry_step_high
     - Same carries against the mean step
   * - clean
     - tt
     - 1.011
     - 1.023
     - 0.987 to 1.297
   * - clean
     - ss
     - 1.042
     - 1.064
     - 1.007 to 1.363
   * - clean
     - ff
     - 0.980
     - 1.016
     - 0.976 to 1.233
   * - band 1 as band 0
     - tt
     - −0.002
     - 2.043
     - −0.003 to 2.554
   * - band 1 as band 0
     - ss
     - −0.001
     - 2.112
     - −0.001 to 2.655
   * - band 1 as band 0
     - ff
     - −0.003
     - 2.019
     - −0.004 to 2.468

At tt a run with 10 cycles of settling (12 for band 0) gave every band within 0.09% of the run
with 3, most of them 0.01 to 0.07% lower, and moved the carry figures by at most 0.007. At ss and
ff every band came out 0 to 0.5% above the vdd/2 column of the ring bench in the datasheet (CI run
of 000f856, rounded to 1 MHz), which runs each band from its operating point with the band line
filters in place. That offset was not traced further, since it moves the carry figures far less
than their margin.
