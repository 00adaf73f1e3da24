Reference string followed the supply
====================================

Seen
----

In .ac from vdd at tt (scratch run of the schematic, 3.4 kΩ load) the string top moved by 0.54 V/V
and vreg by −13 dB at 1 kHz, where the filters pass the reference.

Cause
-----

The string's mirror input device sat at a vds of 0.19 V under the kit's long PMOS diode (vsg near
1.4 V at l=2), in triode, so its current followed the diode node and with it vdd. The output PMOS had
no cascode.

Fix
---

The PMOS mirror is l=0.5 (vsg about 1.05 V), the NMOS input has a cascode of l=1 on the ibias line
and the PMOS output a cascode of l=0.15 on its own gate. With the folded input device vreg moves by
−46 dB at 1 kHz at tt, −38 dB at ss and −40 °C and −35 dB at ff and 125 °C (scratch .ac with a
0.4 mA load). The rest at ss and ff is the bias cell's current and the sink's output conductance,
and it misses the −43 dB that the pushing row needs at low frequency at 4.4 GHz/V.
