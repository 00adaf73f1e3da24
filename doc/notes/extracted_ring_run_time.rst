Extracted ring doubled the simulation time
==========================================

Seen
----

With ring_vco's layout key in lulring.toml, every bench that holds the ring ran on Magic's
extraction, and CI did not finish within its 7200 s. The ring-alone bench at tt took 30 s of
ngspice time on that netlist against 28 s on the schematic, and the ring-table runs of the model
bench were slower in the same measure.

Cause
-----

The layout draws each band leg from repeated unit devices so that the weights track, and Magic
lists every unit and every finger as a device of its own: 466 transistors against the schematic's
142, with 1,282 capacitors. The band units of one leg share gate, source and drain, so ngspice
evaluates eight or more identical devices where one with m set gives the same currents and
charges.

Fix
---

layout/extract.tcl, run by make layout, extracts the same flattened GDS with Magic's settings as
signoff uses (ext2spice lvs, cthresh 0, no resistance) and merges parallel devices of equal size
and nets (ext2spice merge conservative), which leaves 278 device lines. Both configurations name
it as the ring's extracted netlist, and signoff's pex check matches it against the schematic and
checks that it holds Magic's capacitance before any bench uses it. The inner nets that benches probe (n1
to n5, vnb, vpb, vnt and vpt) carry labels in the top cell, so the netlist keeps their names.
On ring_alone at tt the merged netlist gave 1008.5 and 1018.4 MHz against 1008.8 and 1018.7 MHz
from Magic's unmerged one, in 16 s of ngspice time against 30 s.
