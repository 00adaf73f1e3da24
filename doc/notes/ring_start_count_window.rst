Start deck missed its count at ss and −40 °C
============================================

Seen
----

``make crossings`` stopped benches/ring_start.sp at ss and −40 °C with "count equals what?",
so the row search_start had no value there. At tt, ss, ff and the fast and hot crossing the deck
had run.

Cause
-----

The deck counted 80 cycles of clk_out from 3.08 µs within a run that ends at 3.22 µs. Band 8 is
slow enough at ss and −40 °C that the 81st rising edge falls after the end, so the measure failed,
and the figures built on it were never made.

Fix
---

Both counts take 40 cycles, which fit in the 140 ns window down to about 290 MHz and in the 180 ns
of the settled run down to about 225 MHz.
