Held filter lines drift to the leakage balance
==============================================

Seen
----

A first regulator held its set, middle and bias lines on small capacitors behind pairs of
diode-connected PMOS devices (tens of gigaohms near zero volts) in place of filter resistors. In the
operating point at tt with hold low the set line sat at 0.938 V against 1.087 V on its tap, and the
middle line 0.45 V below its source. With the bypass device changed to a PMOS whose well is the held
line, the lines came back to their taps, but .ac from vdd showed 7.4% of the supply on the set line
at 1 kHz (scratch runs of the schematic).

Cause
-----

At a conductance of 1e-12 S and below, the held line is set by every other path: the simulator's
junction gmin on the bypass switch, the well junctions in silicon, and the gate-to-channel
capacitance of the off bypass, whose gate sits at vdd. The PMOS bypass also stops conducting once
the set line falls below its threshold, which the lower codes need.

Fix
---

Each line is a plain RC filter of a 600 kΩ res_high_po and a capacitor, as the bare ring's band
lines are. The set line is charged through a follower while hold is high (see
regulator_follower_offset), the middle and bias lines through transmission gates. The price is
noise at 100 kHz, where a 25 kHz filter passes its resistor's noise.
