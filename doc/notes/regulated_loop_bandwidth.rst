Regulated loop too fast at the lock point
=========================================

Seen
----

Since the searched band cannot reach 700 MHz at tt (regulated_loop_held_offset), the loop bench was
run once with ``--variant regulated --band 8`` (schematic, tt, N = 14, outside sign-off), which
locks in the band above the searched one with the searched pump code. The searched step was
43 counts, which gives code 9 at the provisional scale of 212. Band 8, read with hold low, gave
616.27, 671.50, 708.70, 732.12, 745.75 and 750.69 MHz at vtune 0.7 to 1.2 V, and the preset vtune
was 0.869 V.

.. list-table::
   :header-rows: 1

   * - Figure
     - Band 8, code 9
     - Limit
   * - lock_error_ps
     - 9.17
     - 150
   * - power_mw
     - 2.29
     - 9
   * - model_error_pct
     - 7.80
     - 20
   * - transistor_bandwidth_mhz
     - 5.38
     - 1.2 to 3.5
   * - bandwidth_mhz, phase_margin_deg (linear loop from the fit)
     - 4.72, 49.3
     - 1.2 to 3.5, 55
   * - gain_fit_error_pct
     - 42.1
     -

The run took 775 s of wall time, 592 s of it in the closed-loop transient.

Cause
-----

The fine part's gain falls steadily across the tuning window. Between grid points, band 8 moves by
552, 372, 234, 136 and 49 MHz/V from 0.7 to 1.2 V, so Kvco at the lock point depends on where in
the fine span 700 MHz falls, over a range of about 11 to 1. The pump-code rule sees only the band
step, which is read at vdd/2 with hold high. At this lock point Kvco is about 370 MHz/V, and code 9
puts the loop at 4.7 MHz against 3.5 MHz, with 49° of phase margin.

Fix
---

Not made. Holding the loop within 1.2 to 3.5 MHz over the window needs a fine part whose gain stays
near constant over the tuning window, which also settles the held offset's case. The pump-code
scale alone would need about two thirds of the present pump current at this lock point, and less
where the lock falls lower in the fine span.
