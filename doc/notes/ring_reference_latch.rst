Band reference latched with vpr near ground
===========================================

Seen
----

xnm1 was moved to about 50 µA/µm (0.42/0.5 µm) to give the reference voltage a positive
temperature slope, still fed from vpr by a PMOS of half a unit. The operating point at tt then
settled with ref_a at 1.67 V, ref_b at 1.39 V and vpr at 0.16 V. Every PMOS on vpr was in triode
and the band lines carried several times their current. At ff and −40 °C the same netlist found the
intended point, with ref_a at 1.11 V.

Cause
-----

The loop has a second stable state near the rails. There the PMOS that feeds xnm1 supplies more
current than xnm1 can sink, so ref_b stays high and holds vpr down. A device at low overdrive gains
current faster towards the rails than one at high overdrive, and the PMOS now ran at the lower
overdrive of the two. In the first ring xnm1 ran at about 1 µA/µm and always won.

Fix
---

xnm1 is fed a fixed 20 µA, twice the 10 µA of ibias, through xnbm and the PMOS mirror xpbd and xpbm.
Its current no longer grows with the loop, so ref_a has one operating point, at the vgs of xnm1 at
that current. The start device xnstart is no longer needed, because the fixed current pulls ref_b
up as soon as en rises. Operating points at tt, ss at −40 °C and 125 °C, ff at −40 °C and ff at
125 °C and 1.71 V give ref_a between 1.01 V and 1.18 V.
