Band step read a count high
===========================

Seen
----

The pump code comes from the band step, the count of the upper band of the pair less the count
of the lower, each over 128 reference cycles with the divider at 8. Each count is a whole number
that falls either side of the true ratio with the phase of fb_clk, which is random on silicon, so
the step can be read a count high or low. The model bench judged the bandwidth at one reading
only. Read with the linear loop at the locked band and vtune of every condition and N (model
fitted to the extracted ring by ``signoff sim signoff/lulring.toml model`` at tt, ss and ff, each
at −40 and 125 °C), the unity-gain frequency spread as follows.

.. list-table::
   :header-rows: 1

   * - Readings of the step
     - Unity-gain frequency over all conditions and N = 8 to 14
     - Lowest, at
   * - as measured
     - 1.230 to 3.121 MHz
     - ss, 125 °C, N = 14 (band 11, step 10, code 15)
   * - as measured, a count high and a count low
     - 1.072 to 3.263 MHz
     - ss, 125 °C, N = 14, a count high (step 11, code 13)

Cause
-----

At ss and 125 °C the band step is 10 counts, so one count is 10% of the loop gain, and the pump
code of 15 sits at its top. A count high takes the code down by two steps. Where the step is
larger the code is small (4 to 7 at ff), and a count either way can tip the rounding by a whole
code, up to 25% at code 4.

Fix
---

The two counts of the step run over 256 cycles in place of 128, with ICP_SCALE doubled to 168 so
that the code is unchanged at the true step. A count is then half the share of the step, and a
count either way no longer tips the code at the ends. The lock time from reset grows by 256
cycles, 5.1 µs. With the same fits, run offline through the model with the new controller:

.. list-table::
   :header-rows: 1

   * - Design
     - Unity-gain frequency, three readings, all conditions and N
     - Lock time
   * - 128-cycle counts
     - 1.072 to 3.263 MHz
     - 16.75 to 17.39 µs
   * - 256-cycle counts
     - 1.230 to 3.121 MHz
     - 21.86 to 22.50 µs

The longer counts leave 2.5% over the 1.2 MHz floor at ss, 125 °C, N = 14. Two ways to raise the
loop gain there were tried and not kept, because each took the filter fit of the model bench at
ff and 125 °C over its 3% tolerance, so that the bench stopped before it judged anything:

.. list-table::
   :header-rows: 1

   * - Change
     - Unity-gain frequency, offline
     - Filter fit at ff, 125 °C
   * - R1 × 1.08 and C2 / 1.08, which keeps the R1·C2 pole
     - 1.323 to 3.360 MHz
     - 3.1% from the simulated impedance
   * - pump current × 1.08
     - not recorded
     - 3.0% from the simulated impedance

The model bench prints every reading's bandwidth and phase margin, and the logic bench's
step_resolution case checks the step that the controller reads against the one that two
256-cycle counts give (rtl/README.rst).
