Held band loses the target after a move of temperature or supply
=================================================================

Seen
----

The controller chooses the band once, after reset, and holds it. The band hold bench
(benches/band_hold.py, row band_hold_margin) chooses the band for N = 8 to 14 at vdd/2 as the
controller does, at one temperature and supply, and measures the tuning window of that band (vtune
0.5 V to vdd − 0.5 V) at another. On the extracted ring as first drawn the target fell outside the
window at every corner (``signoff sim signoff/lulring.toml band_hold --corner C``):

======  ==============================  ================================================
Corner  hold_margin_pct                 Worst case
======  ==============================  ================================================
tt      −4.71                           25 °C, 1.8 to 1.71 V, N = 14, band 7 tops out at
                                        667.1 MHz
ss      −8.40                           −40 to 125 °C, N = 9, band 6 runs 487.8 MHz at
                                        0.5 V
ff      −1.60                           −40 °C, 1.8 to 1.71 V, N = 14
======  ==============================  ================================================

ring_drift had passed, because it runs only at tt, for 700 MHz and between the two temperature
ends, and no bench moved the supply after the band was chosen.

Cause
-----

With band and vtune fixed, the extracted ring moves further than a band tunes. Scratch runs of
the ring with the bias cell, buffer and divider, band and vtune held:

===========================================  ==========  ==========
Move                                         tt, band 8  ss, band 12
===========================================  ==========  ==========
−40 to 125 °C, corner supply                 +6.4%       +7.9%
1.8 to 1.71 V, 25 °C                         −6.7%       −8.0%
unit current, −40 to 125 °C                  +7.7%       +7.1%
tuning current at vdd/2, −40 to 125 °C       +41%        +47%
===========================================  ==========  ==========

The lock lies within half a band step of vdd/2, and each band spanned only 1.3 to 2.2 band steps
over the window (the ring bench's overlap of 24.5 to 55%), so half a step plus a drift of 6 to 8%
did not fit at ss, where a step is about 4% of 700 MHz.

Two parts of the drift were traced. The tuning current came from vtune less the vgs of xnvt,
which falls by about 0.2 V from −40 to 125 °C, so the tuning current at a fixed vtune rose by
over 40%, and the band unit current rose by 7% more. The supply moves the ring through its
inverters: the legs are lightly starved, so the pull-up and pull-down follow the switches' gate
drive. In scratch runs the pushing was the same with the legs twice as wide (so they leave
saturation later), fell by a third with the inverter switches twice as wide at the cost of a ring
25% slower, and turned to −5.5% for a 90 mV step with ideal starving currents in place of the
legs. The supply part cannot be taken out of the bias, because the ring's frequency follows its
stage current only as about its 0.4th power, so a flat frequency would need the current to fall
by 15 to 20% for every 90 mV.
