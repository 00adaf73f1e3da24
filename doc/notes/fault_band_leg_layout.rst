Band leg fault lost on the extracted ring
=========================================

Seen
----

In the clean-clone CI run of revision 66f32ad the planted fault band_leg_as_neighbour was not
caught: every ring run under it stopped on signoff's pex check, which found build/gds/ring_vco.spice
unlike the patched schematic (xstage1/xnband1_sw 0.7 µm wide in the schematic, 1.4 µm in the
layout), so band_overlap gave no value rather than failing.

Cause
-----

The patch changed ip/ring_vco.spice alone. Since the benches simulate the extracted ring, a slip in
the ring must be drawn to reach the simulation, and a schematic that differs from the layout is
refused before any bench runs.

Fix
---

The patch now makes the same slip in layout/ring_vco.tcl, band 1 drawn with one unit and the 1x
switches of band 0, and the fault rebuilds the layout (build = "make layout"). The patched schematic
and layout match in lvs and pex (a copy of the project with the patch applied).
