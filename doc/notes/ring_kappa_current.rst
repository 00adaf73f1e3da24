Ring gate current too low for the κ share
=========================================

Seen
----

The hand estimate of step 3 of the κ procedure, κ² ≈ (2kT/I)·(2γ/Vov + 1/Vsw), gives
κ ≈ 2.3×10⁻⁸ √s at tt and 2.5×10⁻⁸ √s at ss, 125 °C, for the gate alone at 700 MHz, with a starved
current of about 150 uA and unit overdrives of 0.2 to 0.3 V. The ring's whole share is
2.5×10⁻⁸ √s, which must also cover the V-to-I, the tuning mirrors and flicker.

Cause
-----

The sizes were set by the band plan and the overlap first. The ring draws 0.72 mW at 700 MHz at tt
(ring bench, tt, schematic), well under its 2.0 mW, so the current was never raised to the level
that the noise needs.

Fix
---

Not yet made. Scaling every stage device by two (inverters, units, companions, switches) and
halving both resistor strings doubles the current at the same frequencies and lowers κ by √2, to
about 1.8×10⁻⁸ √s at ss, for about 1.4 mW. The band plan has to be run again after the change,
because the fixed wire and load capacitances do not scale.
