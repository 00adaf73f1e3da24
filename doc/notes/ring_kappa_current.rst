Ring gate current too low for the κ share
=========================================

Seen
----

The hand estimate of step 3 of the κ procedure, κ² ≈ (2kT/I)·(2γ/Vov + 1/Vsw), gave
κ ≈ 2.3×10⁻⁸ √s at tt and 2.5×10⁻⁸ √s at ss, 125 °C, for the gate alone at 700 MHz in the first
ring, with a starved current of about 150 µA and unit overdrives of 0.2 to 0.3 V. The ring's whole
share is 2.5×10⁻⁸ √s, which must also cover the V-to-I, the tuning mirrors and flicker.

Cause
-----

The sizes were set by the band plan and the overlap first. The first ring drew 0.72 mW at 700 MHz
at tt (ring bench, tt, schematic), well under its 2.0 mW, so the current was never raised to the
level that the noise needs. Part of its speed also came from charge sharing on the source nodes
(ring_charge_sharing.rst), which the starving current does not control.

Fix
---

The inverter switches are twice as wide, and each unit carries about 33 µA at an overdrive near
0.35 V. At 700 MHz a side of a stage now starves at 417 µA at tt and 464 µA at ss, and the hand
estimate gives the figures below. The gates take about a fifth of the ring's κ² share, which
leaves the rest for the V-to-I, the mirrors and flicker.

.. list-table:: Gate-level κ at 700 MHz, hand estimate
   :header-rows: 1

   * - Corner
     - I
     - Vov (mean of NMOS and PMOS)
     - κ
   * - tt
     - 417 µA
     - 0.36 V
     - 1.10×10⁻⁸ √s
   * - ss
     - 464 µA
     - 0.42 V
     - 1.13×10⁻⁸ √s

The ring then draws 1.42 mW at 700 MHz at tt (ring bench, tt, schematic), within its 2.0 mW.
