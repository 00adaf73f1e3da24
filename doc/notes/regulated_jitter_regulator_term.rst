Regulator noise sets the regulated variant's jitter
===================================================

Seen
----

The regulated model bench estimates the jitter at 700 MHz from simulated device noise (schematic,
N = 14, locked band and code of the model). The terms, in ps rms over 10 kHz to 25 MHz:

==============  =====  ============  ==========  ===========  ====  =====  =====
condition       ring   ring flicker  regulator   loop filter  pump  total  fc, MHz
==============  =====  ============  ==========  ===========  ====  =====  =====
tt, −40 °C      2.21   0.50          9.09        0.72         0.78  9.43   2.72
ff, −40 °C      2.65   0.77          11.39       0.58         0.64  11.75  1.86
ss, 125 °C      3.13   1.27          17.03       3.91         3.77  18.19  8.22
==============  =====  ============  ==========  ===========  ====  =====  =====

The total misses the 15 ps row and the 12 ps stretch at ss and 125 °C. The regulator's output
noise at 1 MHz is 14.9, 14.1 and 36.4 nV/√Hz at the three conditions, with S of 3.2, 3.4 and
2.0 GHz/V at 700 MHz.

Cause
-----

The regulator's noise reaches the ring through S and is suppressed only below the loop's fc,
so its share grows with both its density and fc. At ss and 125 °C the density is largest and the
loop runs at 8.2 MHz, far above its row (doc/notes/regulated_fine_span_shape.rst), which also lets the
loop filter's and the pump's noise through.

Fix
---

Not made here. Bringing fc into its row at ss and 125 °C lowers every term but the ring's own,
and the regulator's noise budget of 5 nV/√Hz (doc/notes/regulator_noise_budget.rst) would take its term
to about 4 ps or less at every condition.
