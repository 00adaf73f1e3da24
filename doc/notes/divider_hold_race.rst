Divider loses a bit at low frequency and low supply
===================================================

Seen
----

With the floating-node fixes in place, benches/divider.sp at ff, 125 °C, 1.71 V, on the schematic,
counted right at 700 MHz and up to 4.2 GHz but gave miscounts_50mhz = 8, so every ratio was wrong
at 50 MHz.

Cause
-----

The delayed flop took its input from toggle_b, one inverter after toggle. Toggle falls one gate
delay after the clock edge, so the input of the delayed flop fell two gate delays after the same
edge that had to capture its old value. In the last cell the stage 2 node of the delayed flop
stopped at 1.0 V instead of reaching vss, and the flop output stayed low. In long cycles the node
between the two series NMOS of stage 2 is charged to about 1.3 V, and stage 2 must remove that
charge too, which is the likely reason the race was lost only at low frequency. The mode flop,
which took delayed_b, is exposed to the same race.

Fix
---

The delayed flop now takes fo_b, three inverters after toggle, and the mode flop takes delayed_d,
three inverters after delayed. All of the divider bench passed at ff, 125 °C, 1.71 V afterwards,
including 50 MHz. The inverters lengthen the setup path of both flops, and the top speed at ff fell
from above 4.2 GHz (one transient at 4.2 GHz, all ratios right) to 3.9 GHz (f_max_mhz in the
divider bench). That is still 1.2 times the 3.2 GHz required at ff.