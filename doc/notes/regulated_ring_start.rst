Start of the regulated ring decks
=================================

Seen
----

The ring decks kick the bare ring into oscillation by holding its stage nodes at 0 and vdd for the
operating point. The same .ic on ring_regulated's stage nodes, in a scratch transient of
ring_vco_regulated at tt (band 6, vtune 0.9 V, loaded by clock_buffer and divider as in the ring
bench), put vreg at 1.72 V at the operating point against 1.16 V when running. The first cycles ran
at 2.1 GHz, vreg fell to its running level within about 20 ns, and the frequency then crept up by
0.35% over the next 170 ns.

Cause
-----

ring_regulated's stage pfets sit in wells on vreg. A node held at vdd forward-biases its drain
junction, and the source that holds it drives vreg up through that junction while the operating
point is solved.

Fix
---

The regulated decks hold the high nodes at vdd/2, which lies below vreg at every band and above the
stages' threshold. In the same transient vreg then started at 1.170 V, settled at 1.188 V within
about 7 ns, and the frequency stayed within ±0.05% of 655.4 MHz from 7 to 197 ns, which is the
spread that the time points give a single cycle.

The kicked ring still draws no current from vreg at the operating point, so the regulator takes up
the ring's current in the first nanoseconds of every run. The ring, drift and supply decks of the
regulated variant read the ring only 10 ns after the start (settle_time), and the bare decks keep a
settle time of zero, which leaves their figures as they were.

ring_regulated's restorer couples the last tap into a self-biased NAND through 53 fF, and that
capacitor starts each run away from its running charge. In the same transient clk_out's duty cycle
was 43.2% in the first cycle, 48.9% after 11 ns, 49.60% after 20 ns and 49.72% from 29 ns on, within
0.05 points of that from 24 ns. The duty runs of the regulated variant therefore wait 20 ns
(duty_settle_time) before their own 3 cycles of settling, which puts their first measured cycle at
least 24 ns after the start.

These runs used the working netlists of regulator and ring_regulated of 24 December, before either
was committed.
