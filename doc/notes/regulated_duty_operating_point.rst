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

Partly found. The divider's TSPC nodes float while osc is held, and at the operating point they
settle at levels that only leakage and the 1 pS shunt define. At ss, sample 2, x1.toggle sat at
0.92 V and mod2 at 0.80 V. Newton then has no well-conditioned point to converge to, and every
operating point at ss and ff failed both kinds of gmin stepping before source stepping saved it
(about 3.8 s each at ss). A sample has 7 to 16 transients, so operating points are about 40% of
its time.

A nodeset of the divider's, the clock buffer's and the restorer's nodes at the solution of
sample 2 at ss did not let sample 1 converge without source stepping, and did not shorten its
operating points (4.4, 3.8, 3.8 and 4.8 s for four points in a scratch deck). Why source stepping
fails at some points and not at others was not found.

Fix
---

None yet. The deck is unchanged, and the row stays unmeasured at ss samples 3 and 4 and ff
sample 10. The time-out is 8 minutes, 2.5 times the slowest converged sample of the row run
(172 s, three runs side by side). That does not rescue a transient operating point, which ran for
over 1,150 s in the first row run. A start that avoids the divider's floating operating point,
such as uic with a consistent start, was not tried.
