Drawn ring runs at 0.57 of the schematic
========================================

Seen
----

The first full extraction of layout/ring_vco.tcl (signoff extract, capacitance only) put 27 to
30 fF of wiring on each ring node n1 to n5, 15 fF on the inverter's nmos source node and 24 fF on
its pmos source node, about 3.7 pF in all. The schematic had carried 2 fF on each stage output and
15 fF on each tuning line. In the ring_alone bench at ss, −40 °C and 1.71 V, band 15 of the drawn
ring ran at 0.57 of the schematic's frequency.

Cause
-----

The ring nodes are long. Each stage is a strip of the full block width, so that the units of every
leg sit in one row and their weights track, and each ring node runs on a vertical spine in the left
margin from one strip to the next. The spine and its tracks, not the devices, load the node.

Fix
---

The ring is re-centred for the drawn load, and the schematic's wire estimates are removed, because
every bench of lulring.toml simulates the extracted ring.

=====================  ==========  ==========  ================================================
Part                   Before      Now         Effect
=====================  ==========  ==========  ================================================
xrref                  27 units    16 units    unit current about 1.7 times, about 55 uA at tt
xpvtm                  2 units     3 units     tuning current 1.5 times the V-to-I's
inverter xnsw, xpsw    12, 24 um   8, 16 um    less gate and junction charge on each node
=====================  ==========  ==========  ================================================

With these, ring_alone gave 767.7 MHz in band 15 at ss, −40 °C and 1.71 V on Magic's extracted
netlist, and 767.5 MHz on the merged extraction that the benches now use
(doc/notes/extracted_ring_run_time.rst), against 700 MHz needed (ring_range_high).
