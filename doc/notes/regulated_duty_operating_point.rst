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

Cause
-----

Not found. The mismatch of sample 1 at ss moves the regulator or the restorer to a point that
none of the three stepping methods reaches from the held n1, as source stepping failed in the ring
bench before the decks took gmin stepping first (doc/notes/regulated_ring_start.rst).

Fix
---

None yet. The bench's time-out of 5 minutes ends such a sample, and the row then fails on that
sample rather than passing without it.
