Divider toggle flop retriggers on its own output
================================================

Seen
----

In the first netlist the toggle flop of each 2/3 cell took its own output (toggle) straight back
into stage 1. A one-divider copy of the divider bench at tt, 25 °C, 700 MHz, N = 14, on the
schematic, gave fb periods of 19 and 27 input cycles instead of 14. The first cell occasionally
raised its output in the middle of a cycle, at the falling edge of the clock, which clocked the
second cell once too often.

Cause
-----

When the flop output falls, it does so one gate delay after the clock crosses the NMOS threshold
of stage 3, while the clocked PMOS of stage 1 (xt5) is still conducting. The falling output turns
on the PMOS above xt5, and toggle_s1 was charged to about 0.5 V before xt5 turned off. That level
partly discharged toggle_s2 during the high phase, and when the clock fell the output PMOS,
driven by the half-discharged toggle_s2, pulled toggle high before toggle_s2 was precharged.

Fix
---

The feedback is taken from fo, two inverters after toggle, so that it changes only after the clock
is fully high. With this change every ratio from 8 to 15 was right in the divider bench at tt.
