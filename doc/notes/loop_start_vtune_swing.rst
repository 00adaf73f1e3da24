vtune beyond the fitted band row on the start transient
=======================================================

Seen
----

With the model compared on the start transient in place of the 1 ns reference step, the loop
bench stopped at ss and ff before the comparison (``signoff sim signoff/lulring.toml loop``):

.. list-table::
   :header-rows: 1

   * - Corner
     - Preset vtune (V)
     - vtune over the compared cycles (V)
     - Fitted band row (V)
   * - tt
     - 1.048
     - 1.039 to 1.189
     - 0.90 to 1.20
   * - ss
     - 1.087
     - 1.077 to 1.295
     - 0.95 to 1.23
   * - ff
     - 0.882
     - 0.872 to 1.002
     - 0.70 to 0.99

The tt run passed the check with 11 mV to spare.

Cause
-----

The fit measured the preset band at the two vtune grid points around the preset and one more on
each side, which covered the few tens of mV that a 1 ns step from lock moves vtune. At the start
the feedback edge lags by 1.5 ns, and the first up pulses charge C2 and C3 through R1 and R3 with
the pump near its full current, so vtune rises by up to 0.21 V (ss, pump code 15) before the loop
pulls it back. It falls by only about 10 mV under the preset.

Fix
---

The band row now runs from one grid point under the pair around the preset up to the first grid
point at or over the preset plus 0.3 V, six points at every corner in place of four. The check
that vtune stays on the fitted row is kept, so a wider swing still stops the bench.
