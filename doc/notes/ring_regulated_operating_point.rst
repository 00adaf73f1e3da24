Operating point hangs at one mismatch sample with the regulated ring
====================================================================

Seen
----

In a scratch duty deck of ring_regulated with clock_buffer and divider (N = 14) at ss, 125 °C,
vreg = 1.155 V, mismatch on and ``.option seed=7``, the operating point failed with
``gminsteps=0 rshunt=1e12`` (source stepping failed), and the transient operating point that
followed had not finished after more than 5 minutes. The other 59 samples of the same decks
converged in seconds. The same deck with only its control section changed to ``op`` converged at
once when the divider was left out, with or without clock_buffer.

Cause
-----

The divider's operating point does not converge at that sample while osc is held near 0 V by the
ring's initial-condition kick. The ring and its restorer converge on their own. The cause inside
the divider has not been traced.

Fix
---

None in ring_regulated. The scratch deck of that sample ran with ``uic`` and gave 699.7 MHz and a
duty cycle of 50.39%. A bench that runs the regulated ring with the divider under mismatch may need
the same, or a time-out on each sample.
