Start deck split at the stopped interval
========================================

Seen
----

benches/ring_start.sp took 443 to 663 s a corner in the clean-clone CI run of revision 1e2511d.
Its first transient ran the whole sequence from pd falling to the end of the first count, 3.22 µs,
at a 40 ps largest step. The first 1.01 µs has the ring stopped (vco_en low), with the bias
starting from pd falling at 10 ns and the filter precharging with hold high, and it took about
25,000 of the run's 83,000 to 93,000 time points.

Cause
-----

ngspice keeps one largest step for a whole transient, and the step that the running ring needs
(50 points a cycle) was also spent on the stopped interval, where nothing moves faster than the
bias start-up.

Fix
---

The sequence is run in two transients. The first runs from pd falling to 1 µs, 10 ns before
vco_en rises, at a 1 ns largest step, and takes about 1,020 points. The second starts at 1 µs
from its own operating point with pd low and vco_en low, with the slow states held by .ic at the
values that the first run ended with: the filter's c1_top, vctrl and vtune, the bias cell's
pbias, pline and sense_ref, and the ring's band lines vpb and vnb. It then raises vco_en 10 ns
later, at 1.01 µs of the sequence, so no ring runs across the seam, and the count starts at
2.08 µs of the second run, which is 3.08 µs after the sequence's start. The settled run still
starts with everything on at its operating point. The deck echoes, for each run, the largest
change of a held node at its first point, which was below 1e-15 V in every run here.

The .ic values are parameters set by alterparam before a reset. An .if block that would leave the
.ic lines out of the other two runs stops ngspice from reading the kit's parameters ("Undefined
parameter [rrdl]" and others from the kit's resistor and capacitor files), so the .ic lines stay
in every run, and the stopped and settled runs hold the same nodes at their own dc values, taken
by op first. The two extra operating points and the three resets cost a few seconds a corner.

The seam state does not depend on the coarse step. At tt the eight nodes at 1 µs agreed to 1 µV
between a 1 ns and a 40 ps largest step (25,016 points). The band lines are still settling there
(vpb 1.4329 V at the seam against 1.43009 V at dc with pd low and vco_en low, vnb 0.23726 V against
0.236907 V), so the second run cannot start from a plain operating point.

Two nets inside the drawn ring carry slow states that the deck cannot name. The band reference's
mirror nodes bias_s and bias_d float while vco_en is low (xnbmen is off), and at ff they were
108 mV and 74 mV from their dc values at the seam on the schematic ring, and about 122 mV and
30 mV on the extracted ring. Magic names them after the drawing in the extracted netlist
(a_1170_22138# and a_710_25216# in the current layout), so the deck cannot hold them by name.
Once layout/ring_vco.tcl labels them bias_s and bias_d, they belong in the carried list.

The settled run changed as well, although its operating point agreed with the single deck's to
16 µV. It starts from the ring's metastable point, and its 40 counted cycles moved by up to 0.05%
between variants of the .ic set at ff. Both frequencies therefore scatter by a few hundredths of a
percent with the start, against a row of ±1%.

.. list-table:: Single transient (before) against the split runs (after), ``signoff sim
   signoff/lulring.toml ring_start --corner C`` on the extracted ring, on a machine shared with
   other simulations
   :header-rows: 1

   * - Corner
     - f_count_mhz
     - f_settled_mhz
     - count_error_pct
     - Time points
     - Wall time
   * - tt
     - 724.966 and 724.992
     - 725.053 and 725.103
     - −0.0120 and −0.0153
     - 93,258 and 69,260
     - 454 s and 492 s
   * - ss
     - 594.301 and 594.301
     - 594.228 and 594.200
     - 0.0123 and 0.0169
     - 88,498 and 64,549
     - 387 s and 377 s
   * - ff
     - 899.099 and 899.422
     - 898.891 and 899.072
     - 0.0232 and 0.0389
     - 100,164 and 76,198
     - 796 s and 675 s

At ff two more .ic sets were run and not kept. With vnt and vpt added, f_count_mhz was 899.281,
f_settled_mhz 899.382 and count_error_pct −0.0113. With vnt, vpt and the two unnamed nets added,
they were 899.038, 899.098 and −0.0067.
