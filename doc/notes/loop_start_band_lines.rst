Loop decks started with the band lines unsettled
================================================

Seen
----

The first preset runs of the loop bench at tt raised vco_en 1 ns into the transient. Over the
60 ns of each run the ring's period kept falling (3.40 ns to 3.02 ns at band 7), so the binary
search picked bands 13 and 14 for 700 MHz where band 7 gives it.

Cause
-----

With en low the ring's band reference is off, and the operating point starts the filtered band
lines at their off level. Raising en with hold low ends the bypass of the 600 kΩ filter resistors
at once, so the lines then settle with a time constant of about 6 µs. This is the start-up case of
the second review (S2) in a bench: the bypass must last until the lines have settled.

Fix
---

The loop bench's decks hold en high from the operating point, so the lines start settled, and
start the ring by an initial condition on one stage node. The product sequence keeps the bypass
through the precharge and the band search, because ring_vco bypasses the filter while hold is high
as well as while en is low.
