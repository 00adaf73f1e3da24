Layout script broke the kit's generators
========================================

Seen
----

An early layout/ring_vco.tcl defined its own Tcl procedure named snap, to put coordinates on the
manufacturing grid. After it, the kit's device generators (magic::gencell_makecell) no longer
placed their devices as asked.

Cause
-----

Magic's sky130 generators call a procedure of the same name internally, and the script's definition
replaced it for them.

Fix
---

The script's grid procedure is called ongrid, and no procedure of Magic or of the kit is redefined.
