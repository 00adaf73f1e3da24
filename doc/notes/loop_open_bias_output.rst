Open bias output stopped the behavioural loop
=============================================

Seen
----

The first closed loop on behavioural blocks stopped ngspice with a segmentation fault before any
output, or with "timestep too small" at the initial point when the .ic lines were removed.

Cause
-----

The behavioural bias drove ibias_amp with an ideal 10 µA source. In the loop ibias_amp is left open
for the chip, so the source drove a node with no other path, and the operating point had no
solution.

Fix
---

Each output of the behavioural bias now falls off within about 0.1 V of vdd, as a PMOS mirror
output does. The transistor bias needs no change: its open output rises to vdd and carries no
current (bias bench, open_amp_shift_pct).
