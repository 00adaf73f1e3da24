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

Fix
---

A band must tune over half a band step plus the drift on each side of its lock point. Two changes
to ring_vco give it that, and the loop gain is brought back in the charge pump and the controller.

* Seven tuning units a leg in place of three, so that a band tunes over about ten band steps a volt
  (8.8 to 12.6 at 700 MHz over the corners and temperatures, ring bench) in place of 2.4 to 4.0.
* The V-to-I is referred to vdd/2. A replica of xnvt and its resistors (xnvr, xrrep) takes its
  gate from a divider of two 600 kΩ resistors between vdd and vss (vcm, filtered near 80 kHz) and
  takes its current out of vt_d again through a PMOS mirror (xpvr, xpvrm). The tuning current at
  vtune = vdd/2 is then the bleed's, two devices of about 19 µA on the band line, and the vgs of xnvt
  moves only the bottom of the window. The middle of the window follows the supply.
* xnm1 is 1.68 µm wide in place of 0.42 µm, so that the band unit current falls by about 7% from
  −40 to 125 °C and takes out part of the ring's own speed-up.
* The charge pump's reference diode is 8 cells in place of 2.5, so that a pump cell carries 2.1 µA
  in place of 6.8 µA, and the controller's ICP_SCALE is 123 in place of 168, chosen so that the
  model bench's unity-gain frequencies over every N, reading and condition sit inside 1.2 to
  3.5 MHz with the same ratio of room at both ends. The regulated variant keeps ICP_SCALE 212, so
  its loop runs at about a third of its former gain.

With the wider tuning the bare ring's pushing fell from 480 to 229 MHz/V at tt (supply bench,
``signoff sim signoff/lulring.toml supply --corner tt``), because the replica's divider lowers the
tuning current as vdd rises.

The choice came from scratch runs of the band hold bench on the extracted netlist with the tuning
units, the replica, the bleed and xnm1 edited (benches.band_hold with its points spread over
threads, without signoff's .spiceinit):

===============================================================  ======  ======  ======
Ring                                                             tt      ss      ff
===============================================================  ======  ======  ======
as drawn                                                         −4.72   −8.64   −1.63
six tuning units                                                 +0.10   −4.88
nine tuning units                                                        −3.73
six units, replica, bleed ×3                                             −7.54
nine units, replica, bleed ×3, xnm1 1.68 µm                      −2.29   +1.93   −18.3
nine units, replica, bleed ×2, xnm1 1.68 µm                      +11.5   +5.57   +20.3
six units, replica, bleed ×2, xnm1 1.68 µm                       +5.43   +1.40
seven units, replica, bleed ×2, xnm1 1.68 µm                     +9.60   +2.00   +13.6
six units, replica, bleed ×2, xnm1 2.52 µm                       +7.28   +0.36
===============================================================  ======  ======  ======

The replica is what made the wider tuning pay. With more tuning units alone the tuning current's
temperature slope grows with them, as doc/notes/tuning_leg_density.rst found, and the ss margin
stayed under zero. A bleed of three units put band 0 above 400 MHz at 0.5 V at tt and ff. Nine
units met the row widely but gave 640 to 750 MHz/V near 700 MHz, which the pump code cannot take
out. The drawn ring with six units gave +0.38% at ss, so seven were drawn.

Result
------

In the clean-clone CI run of revision 19e2b13 (``signoff run signoff/lulring.toml``, extracted ring)
every case holds:

======  ===============  ===========================  =============================
Corner  hold_margin_pct  Worst temperature move       Worst case
======  ===============  ===========================  =============================
tt      +7.44            +16.30, 25 to 125 °C         25 °C, 1.8 to 1.71 V, N = 14
ss      +2.74            +6.03, 125 or 25 to −40 °C   125 °C, 1.8 to 1.71 V, N = 14
ff      +16.25           +25.22, to 125 °C            125 °C, 1.8 to 1.71 V, N = 14
======  ===============  ===========================  =============================

ring_drift, at tt for 700 MHz, rose from 0.54% to 17.15%, and the ring bench's overlap of adjacent
bands from 24.5% to 75.6% at its worst. Every other row of the bare variant held at every corner
in the same run, except search_start at ss, whose deck failed its operating point
(ring_start_extraction_order.rst).

The repair has costs, each within its limit:

* The jitter estimate rose from 3.04 to 4.19 ps to 5.91 to 11.29 ps (model bench, same run),
  against 15 ps and the 12 ps stretch. The V-to-I and tuning mirrors are now the largest term,
  4.40 to 9.49 ps, because the seven-unit legs carry the shared tuning path's noise at 7/3 of its
  former gain and the replica adds its own.
* With pump cells of 2.17 µA the static phase error under mismatch spreads to −33.7 to 98.4 ps
  (pfdcp, 10 samples a corner), from −24.2 to 44.5 ps, against ±150 ps.
* The drawn ring grew from 39,028 to 47,925 µm².
* The bare ring's pushing fell from 480 to 229 MHz/V at tt (supply bench), and its
  supply-induced jitter from 13.9 to 6.6 ps.

The regulated variant shares the charge pump. Its ring's gain is about a third of ring_vco's, and
with the bare core's pump cells its model bench gave 14.0 to 29.2 ps of jitter at −40 °C where it
had given 7.9 to 11.8 ps. The pump's reference therefore takes its finger count as a parameter,
reference_fingers, which pll_core leaves at 32 and pll_core_regulated sets to 10, so the regulated
core keeps its cells of 6.9 µA and its figures (``signoff sim`` runs of model_regulated at all six
conditions and of loop_regulated at tt on the present revision).
