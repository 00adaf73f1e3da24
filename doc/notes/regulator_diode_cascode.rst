Cascoded mirror diode clamps the pass gate below vreg
=====================================================

Seen
----

To match the drain voltage of the pass device's mirror diode to vreg, the diode was given a PMOS
cascode on the set line. At ff and 125 °C with a light load vreg sat at 1.31 V for code 0, where
0.88 V was asked for, and the code sweep was no longer monotonic (scratch run of the schematic).

Cause
-----

The cascode's drain is the pass gate, so the gate can never rise above the diode's drain, which sits
near vreg. The pass device then always has a vsg at least as large as its vsd, and when vdd − vreg
exceeds the vsg that the load needs it delivers too much current and vreg rises.

Fix
---

The mirror diode is a plain diode to vdd. Supply rejection comes instead from the folded input
device, whose drain sits on a diode to ground (see regulator_gate_headroom), and a 0.25 µm pass
device.
