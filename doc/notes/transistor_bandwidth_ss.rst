Transistor loop's bandwidth under its floor at ss
=================================================

Seen
----

The loop bench fits the linear loop's gain to the transistor loop's response
(``signoff sim signoff/lulring.toml loop``, extracted ring, schematic blocks, N = 14). Fitted on
the start transient, it gave a unity-gain frequency of 1.04 MHz at ss, 125 °C. Fitted on a
0.25 ns reference step after the held cycles, which keeps vtune within a few mV of the lock, it
gave 1.193 MHz, still under the 1.2 MHz floor of the transistor_bandwidth row.

.. list-table:: Gain fit with the design of revision fdcce4e
   :header-rows: 1

   * - Corner
     - Model's fc (MHz)
     - Factor, start fit
     - fc, start fit (MHz)
     - Factor, 0.25 ns step
     - fc, 0.25 ns step (MHz)
     - Largest residual, step fit
   * - tt, 25 °C
     - 1.93
     - 0.90
     - 1.74
     - 1.17
     - 2.24
     - 15.3%
   * - ss, 125 °C
     - 1.21
     - 0.86
     - 1.04
     - 0.99
     - 1.193
     - 9.1%
   * - ff, −40 °C
     - 2.70
     - 0.99
     - 2.69
     - 1.14
     - 3.07
     - 22.7%

Cause
-----

At ss and 125 °C band 11 locks in its flat top (48 MHz/V at the preset vtune of 1.09 V), and
the pump code is at its top of 15, so the pump rule cannot raise the gain there and the model's
own fc at the preset is 1.206 MHz, 0.5% over the floor. The start transient lifts vtune by up to
0.21 V over the preset, where the band's gain falls to 35 MHz/V, so the start fit read a lower
gain than the lock has. The step fit stays in the lock's linear range, and found the transistor
loop within 1.2% of the model at ss. Nothing was left for that 1.2%.

The step fit's residual comes from the linear loop's detector, taken as a delay of half a period
plus 1 ns. The transistor loop corrects 46 ps of the 250 ps step in the first reference cycle at
tt, the linear loop 8 ps, and the transistor loop's overshoot is larger and slower (45 ps against
27 ps at tt). With the gain its only free parameter, the fit trades the two, so the factor carries
an uncertainty of the order of its residual.

Fix
---

The bias cell's pump output ibias_cp is 3.2 units of its mirror in place of 3 (xpcp3 at
w = 4.8 µm), about 17 µA in place of 16 µA. The pump's current at code 15 rose from 98.5 µA to
103.9 µA at tt (pfdcp_dc), 5.4%, which raises every corner's loop gain by as much, and the
linear loop's phase margin at the ss preset moved by under 0.2°. Two earlier ways of raising the
gain, R1 × 1.08 with C2 / 1.08, and the pump current × 1.08, took the model bench's filter fit
at ff and 125 °C over its 3% tolerance (doc/notes/band_step_resolution.rst). The filter fit
runs with the pump's bias in place, and with the new reference its error at ff and 125 °C rose
from 2.905% to 2.976%, 0.024 points under the tolerance. That fit has no room left for a further
change of the pump or the filter.

.. list-table:: Clean-clone CI run of revision afa2a87, extracted ring, other blocks schematic
   :header-rows: 1

   * - Corner
     - bandwidth_mhz
     - loop_gain_ratio
     - transistor_bandwidth_mhz
     - gain_fit_error_pct
   * - tt, 25 °C
     - 2.03
     - 1.16
     - 2.33
     - 17.0
   * - ss, 125 °C
     - 1.27
     - 0.99
     - 1.255
     - 9.6
   * - ff, −40 °C
     - 2.85
     - 1.16
     - 3.29
     - 23.0

The model bench's unity-gain frequency now lies within 1.296 to 3.287 MHz over the six
conditions, N = 8 to 14 and the three readings of the band step, and its phase margin within
59.9 to 68.8°, in the same run.
