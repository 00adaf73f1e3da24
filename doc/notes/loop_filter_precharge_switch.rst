Loop filter precharge too slow through transmission gates
=========================================================

Observed
--------

The first precharge used transmission gates (NMOS w 2 um, PMOS w 4 um, both
l 0.15 um) from a switched 10 kOhm + 10 kOhm divider to vctrl and vtune. A copy
of the filter_hold deck with that circuit and a 10 us run settled within 10 mV
after 3.1 us at tt and 4.0 us at ss, against the 2 us limit. The figures come
from the schematic.

A second attempt moved the same transmission gate to the top plate of C1. It
settled in 1.2 us at tt and 1.5 us at ss, but at ss, -40 C and 1.71 V (the slow
and cold crossing) the filter was still more than 10 mV away at the end of the
6 us run.

Cause
-----

With the gate on vctrl, C1 charges through R1, and 4.6 R1 C1 is 2.1 us at tt
before the divider and the switch add their own resistance. With the gate on
the C1 top plate, both of its terminals sit at vdd/2, so each device has only
vdd/2 of gate drive. At ss, -40 C and 1.71 V that is close to threshold, and the
last tens of millivolts settle through a subthreshold switch.

Fix
---

The divider is now tapped directly on the C1 top plate, and its switches sit at
the rails (PMOS w 20 um, l 0.5 um, and NMOS w 4 um, l 0.5 um), where they see
the full supply as gate drive. vctrl and vtune follow through R1 and R3, and no
switch junction loads them. filter_hold now settles in 0.52 to 0.92 us at tt,
ss, ff and both crossings. The results are listed in the loop filter note.
