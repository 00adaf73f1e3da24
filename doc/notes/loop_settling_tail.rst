Start transient left in the held window at ss
=============================================

Seen
----

The loop bench held 146.2 ps of phase error at ss against 150 ps, after 50 reference cycles of
settling from its 1.5 ns start (clean-clone CI run of revision 000f856, extracted ring, other
blocks schematic). At tt it held 61.2 ps.

Cause
-----

The settling was a fixed count, while the loop's unity-gain frequency spreads from 1.2 to 2.7 MHz
over the corners at the loop's lock point, and the R1 C1 zero leaves a slow mode that decays over
tens of cycles. The linear loop of model/loop.py at the ss preset (band 11, code 15, vtune
1.087 V, fc 1.21 MHz from the bench's own fit) still holds 102 ps of the start error in cycles 50
to 69, and at tt (fc 1.93 MHz) 46 ps. So most of the held error was the start's tail, not the
detector's static error.

Fix
---

The loop bench fits the blocks it uses before the closed-loop run: the pump table, the detector,
the filter, the precharge and bias start, and the preset band at the four vtune grid points
around its preset vtune, with the divider delay at N = 14 (about 1 minute, against over 17
minutes for the whole fit at ff). The fit file declares that it holds band 11 (or whichever band
is preset) alone, and both the Python reader and model_fit.sv refuse a lookup of any other band.
From that fit the linear loop at the preset band, code and vtune gives the phase error after the
1.5 ns start, and the settling length is the first cycle from which it stays within 5 ps
(TAIL_BOUND_S, under a ninth of the detector's static error under mismatch). The bench prints
that length (settle_cycles), the modelled tail over the held cycles (tail_ps), the held error
and its mean (held_mean_ps).

The whole run keeps the 28 ps time step, since a coarser step for the settling moves the ring's
frequency (doc/notes/loop_settling_restart.rst).

Result
------

``signoff sim signoff/lulring.toml loop --corner C``, extracted ring, other blocks schematic, on
a machine shared with other simulations:

.. list-table::
   :header-rows: 1

   * - Corner
     - fc (MHz)
     - settle_cycles
     - tail_ps
     - lock_error_ps
     - held_mean_ps
     - model_error_pct
     - Wall time (s)
   * - tt
     - 1.93
     - 105
     - 4.8
     - 26.5
     - −23.6
     - 6.4
     - 1555
   * - ss
     - 1.21
     - 144
     - 5.0
     - 24.5
     - −22.6
     - 10.8
     - 1575
   * - ff
     - 2.71
     - 77
     - 4.9
     - 13.1
     - −11.0
     - 7.5
     - 1341
   * - ss, R1 × 0.95
     - 1.15
     - 139
     - 4.9
     - 23.8
     - −21.9
     - 11.3
     - 1322

The last row is a copy of the tree with R1's length scaled by 0.95 (ip/loop_filter.spice, l =
40.47 µm), run once at ss. Its fit gives 4.5% less fc, the bench chooses its own settling length,
and the held error stays at 23.8 ps against 150 ps.

Over the settling the measured error follows the linear loop to within a few tens of picoseconds
after the first ten cycles (at ss, cycle 88: −35.4 ps measured against −30.6 ps modelled, each
from the held mean). What is left in the held window is nearly constant. Part of it is not the
detector: through the held cycles vtune keeps falling (C1 by 1.29 mV/µs at tt and 0.41 mV/µs at
ss), so the ring's frequency at a fixed vtune is still drifting, and the loop tracks that ramp
with a net pump current of 37 nA at tt (about −12 ps of phase error at code 10). The source of
that drift was not identified. The ring's band-line filters, released with hold and filtered at
30 kHz, act on the matching time scale. The drift is absent from the model's static ring table,
so the model started from the transistors' state keeps moving over its own held cycles (−26 to
−118 ps at ss), which is what model_error_pct now shows (10.8% at ss, from 8.1%).
