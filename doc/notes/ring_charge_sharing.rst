Ring band step outgrows the tuning span
=======================================

Seen
----

With the tuning legs sized as three units and every band leg made of plain units, the schematic
ring bench (scratch run at tt, 25 °C, and at ss, 125 °C, 1.71 V) gave a tuning span that fell
from 180 MHz in band 0 to 76 MHz in band 14 at tt, while the band step stayed between 65 and
85 MHz. At ss the overlap of adjacent bands went negative above band 10 (down to -20%).

Cause
-----

The legs hang below the inverter switches. Between edges the legs pull the switch source node and
their own drains to the rail, and at the next edge the output shares its charge with that node
before the legs carry any current. Every band unit that is switched in adds its drain capacitance
to the shared node, so a band step buys speed both from current and from shared charge. The
tuning legs add current only, and current buys less frequency as the code rises. A cascode under
the switches did not help, because its source node is discharged between edges as well.

Fix
---

Every band unit now carries a tuning companion, a device of about half a unit on the tuning line
in the same switched leg. The tuning current therefore grows with the code (three units at band 0,
ten and a half at band 15), which matches the growing share of charge sharing. The PMOS drain
switches were cut to 1 um per unit at minimum length to reduce the shared capacitance. The
overlap then stays between 31% and 56% at tt in the ring bench.
