Coarse time step for the loop's settling
========================================

Seen
----

The loop bench's settling was to run at a coarser time step than the held and compared windows,
as a first transient to the end of settling and a second one started from its node state with
the fine step. Before the restart was built, the free-running ring was timed at the preset of the
tt loop (band 7, vtune 1.042 V, model/pll.py's ring deck, 220 ns, extracted ring, scratch runs
outside CI) at four limits of the time step:

.. list-table::
   :header-rows: 1

   * - Largest time step
     - Ring frequency
     - Against 28 ps
   * - 20 ps
     - 700.22 MHz
     - +0.15%
   * - 28 ps
     - 699.17 MHz
     -
   * - 40 ps
     - 697.56 MHz
     - −0.23%
   * - 56 ps
     - 695.26 MHz
     - −0.56%

Cause
-----

The trapezoidal rule shortens the ring's period in proportion to the square of the step between
the edges, so the simulated ring runs at a frequency that depends on the step. A loop settled at
56 ps holds the vtune that gives 700 MHz at 56 ps. At a seam to 28 ps the ring would jump by
about 3.9 MHz, which the loop then has to pull back as a new transient. The linear loop of
model/loop.py at the tt preset (fc 1.92 MHz, from the loop bench's own fit) answers that jump with
a phase excursion of 460 ps, eight cycles after the seam, and the 1.6 MHz jump from 40 ps with
190 ps, both far over the 5 ps tail that the settling is meant to leave.

Fix
---

The restart is not used. The whole closed-loop run keeps the 28 ps step, and its cost is held
down by the settling length, which follows the loop at the corner, and by the fit, which measures
only the preset band near the lock (doc/notes/loop_settling_tail.rst). No loop run with a coarse
settling step was made, so no held error or model_error_pct from one is given.
