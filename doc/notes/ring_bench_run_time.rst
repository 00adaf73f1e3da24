Ring bench run time
===================

Seen
----

The ring bench took 172 s of ngspice time at ss and −40 °C, 229 s and 310 s at tt (−40 and
125 °C) and 339 s at ss and 125 °C, on a machine shared with other simulations. Each condition
runs 51 transients: the 48 band points, the first try of band 0 at its 100 MHz guess and the two
runs at 700 MHz. A point at tt and −40 °C, timed on its own, spends 0.3 s on the reset, 1.1 to
1.5 s on the operating point (about 1,800 iterations) and 1.5 s on its 7 cycles (about 420 time
points).

Cause
-----

The operating point fails Newton and dynamic gmin stepping at every point. At tt and at ss and
−40 °C it is reached by true gmin stepping. At ss and 125 °C true gmin stepping fails as well and
every point falls back to source stepping, and a point in band 8 there spent 5.8 s on its
operating point (about 4,500 iterations) and 2.6 s on its transient. The kick by .ic is what makes
that case hard, because the same point without it converges by dynamic gmin stepping in 1.1 s. At tt
and −40 °C the operating point fails in the same way when every node is given a nodeset at the
solution of the neighbouring point, and with a 1 pS shunt on every node dynamic gmin stepping
completes, so there it is the last Newton pass at zero diagonal gmin that does not converge.

Stepping vtune between its three levels inside one transient per band cannot replace the separate
runs. Every step couples charge into the band lines, which are held by 600 kΩ and 10 pF (6 µs), so
vnb and vpb stay off their dc values for the rest of the run and the frequency does not return to
the value that a run from the operating point gives. Both runs below use the same time step and
measure the same cycles of each level (the last 12 of 30).

.. list-table:: Frequency after a vtune step against a run from the operating point
   :header-rows: 1

   * - Condition
     - Band
     - vtune
     - Frequency offset
     - vnb offset
   * - tt, −40 °C
     - 0
     - vdd/2
     - +0.097%
     - +0.44 mV
   * - tt, −40 °C
     - 0
     - vdd − 0.5 V
     - +0.114%
     - +1.09 mV
   * - tt, 125 °C
     - 8
     - vdd/2
     - +0.063%
     - +0.80 mV
   * - tt, 125 °C
     - 8
     - vdd − 0.5 V
     - +0.096%
     - +1.66 mV

At ss and −40 °C the offset at vdd/2 was about 0.05% in band 15 and 0.13% in band 0, with vnb
0.32 mV and 0.85 mV above its dc value after the first and second step, and the tuning path rang
for about 12 ns after each step before it settled. A shared transient also takes its time step
from the fastest level, which raises the slower ones. Band 0 at vtune = 0.5 V came out 0.07%
higher at 79 steps a cycle than at 50.

Fix
---

The decks are unchanged. The vtune steps and a 1 pS gshunt were not kept. A gshunt moved band
frequencies by up to 0.041% and overlap_pct by up to 0.15 points without saving time at 125 °C.

A kick on n1 alone, as the block fit, the jitter runs and the loop use, was tried in ring.sp,
duty.sp and ring_drift.sp. In the nominal runs below every operating point at ss and 125 °C then
converged by true gmin stepping, with the same band lines and bias outputs to 1 µV. In a clean-clone
CI run of revision 468ccc3, though, the duty run of the third mismatch sample at ss failed gmin and
source stepping at its first operating point and fell to ngspice's transient operating point, which
it had not left after 10 minutes. The same point with the kick on all five stage nodes converges by
source stepping in 11 s, so the five-node kick stays. The CI run was stopped there.

At 50 steps a cycle the 4-cycle frequency of one run varies by about ±0.03% from window to window.
The overlap figure divides a difference of such frequencies by the band's span, which multiplies
their relative change by 3 to 19 at ss and −40 °C, so any change of the time points moves
overlap_pct by up to about 0.25 points, and the one-node kick did so too.

.. list-table:: Runs before and after the one-node kick, on a machine shared with other simulations
   :header-rows: 1

   * - Run
     - Wall time
     - Operating points by source stepping
     - Figures
   * - ring, ss, 125 °C
     - 343 s and 236 s
     - 51 and 0
     - f_high_mhz 807.13 and 807.12, worst overlap 24.87% and 24.79%
   * - ring, tt, −40 and 125 °C side by side
     - 313 s and 243 s
     - 0 and 0
     - worst overlap 48.76% and 48.52% at −40 °C, 33.33% and 33.28% at 125 °C
   * - duty, ss, nominal
     - 180 s and 155 s
     - 26 and 0
     - duty_pct within 0.007 points, the same bands, frequencies within 0.03%
   * - duty, tt, nominal
     - 122 s and 151 s
     - 0 and 0
     - duty_pct within 0.009 points, the same bands, frequencies within 0.06%

The duty run at tt made 28 transients against 26. ring_drift.sp was not run on its own with the
one-node kick.

The figures come from ``signoff sim signoff/lulring.toml ring --corner tt``, ``--corner ss --at
temp=-40`` (before it only) and ``--corner ss --at temp=125``, and ``signoff sim
signoff/lulring.toml duty --corner C --samples 0`` at tt and ss, before and after the one-node
kick. The vtune-step, gshunt and timing figures come from ngspice runs of the decks that signoff
wrote for those runs, with their control sections replaced. No run at ff was made.

The decks later went to source stepping at once with a 1 pS shunt on every node, and the ring
bench to alter in place of reset (doc/notes/ring_operating_points.rst).
