Low codes stop at about 1 V when hot
====================================

Seen
----

With the input device's drain on the pass gate, a code sweep at 125 °C with a light load gave
1.020, 1.024, 1.030 and 1.038 V for codes 0 to 3 at tt and 1.080 V for code 0 at ff, where the
codes above stepped by 30 mV (scratch runs of the schematic, 700 Ω to 0.95 V as the load). The
ring needs 0.92 V for 400 MHz at ff and 125 °C.

Cause
-----

The input device's drain must sit below its source, vreg, so the pass gate could never rise above
vreg. The pass device then has a vsg of at least vdd − vreg, which at 1.89 V and a low vreg is
more than the ring's current needs, and vreg rises until the two meet. The same limit took the
gain out of the loop at those codes.

Fix
---

The input device's current is folded through an NMOS mirror (xnfold_diode, xnfold) and a PMOS
mirror (xpfold) into the gate node, which may now sit anywhere up to vdd. The codes are evenly
stepped at every corner and temperature, and the input device's drain no longer moves with vdd,
which raised the rejection at 1 MHz from −32 to −52 dB at tt in .ac with the same load. The folded
branch costs about 40 µA, so the sink was cut from 60 to 30 µA.
