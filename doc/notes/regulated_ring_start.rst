Start of the regulated ring decks
=================================

Seen
----

The ring decks kick the bare ring into oscillation by holding its five stage nodes at 0 and vdd
for the operating point. The same .ic on ring_regulated's stage nodes, in a scratch transient of
ring_vco_regulated at tt (band 6, vtune 0.9 V, loaded by clock_buffer and divider as in the ring
bench), put vreg at 1.72 V at the operating point against 1.16 V when running. The first cycles
ran at 2.1 GHz, vreg fell to its running level within about 20 ns, and the frequency then crept up
by 0.35% over the next 170 ns.

With the high nodes held at vdd/2 instead, vreg started at its running level, but the ring bench
at ff and −40 °C failed source stepping at its first point (band 0, vtune 0.5 V) and fell back to
a transient operating point that was still running after ten minutes. Allowing gmin stepping
again (gminsteps=10) failed there as well, and a 1 nS shunt on every node (rshunt=1e9) converged
at 20 points and failed at the 21st.

Holding n1 alone converged at all 51 points at ff and −40 °C, but with the committed regulator
the ring bench at tt and 125 °C failed source stepping at its third point (band 0, vtune
vdd − 0.5 V) and again ran a transient operating point for minutes. Run alone, the same point
converged, so the start that the earlier runs leave matters. A transient operating point cut to
100 ns (optran 0 0 1 1n 100n 0) rescued the 12 points of that condition that failed, but read band
0 flat from vdd/2 to its top (347.78 MHz at both) and an overlap of −146%, because 100 ns leaves
the regulator's filtered lines unsettled.

Cause
-----

ring_regulated's stage pfets sit in wells on vreg. A node held at vdd forward-biases its drain
junction, and the source that holds it drives vreg up through that junction while the operating
point is solved. Five held nodes that the ring's own stages contradict (n4 and n5 both high) also
leave the regulator's loop and the stages fighting the held sources, and at ff and −40 °C source
stepping does not find that point reliably.

Why the earlier runs of a deck change the outcome of source stepping was not found.

Fix
---

The regulated decks hold n1 alone, at 0. The rest of the ring settles as a chain of inverters
from it, and at ff and −40 °C all 51 operating points of the ring bench converged by source
stepping. The bare decks keep their own kick.

The regulated decks also solve their operating points by gmin stepping first (gminsteps=1), with
source stepping left as the fallback. At tt and 125 °C every point of the ring bench then
converged by true gmin stepping, in about 3 s each against under 1 s by source stepping, and the
band table was monotonic with overlaps of 38.6 to 80.1%.

The held ring still draws no current from vreg at the operating point, so the regulator takes up
the ring's current in the first nanoseconds of every run. With the committed regulator and
ring_regulated, the scratch transient above read 657.2 MHz in its first cycle, 668.6 MHz at
10 ns, 669.2 MHz at 14 ns and 669.5 MHz from 19 ns to 120 ns, the last within ±0.01%. The ring,
drift and supply decks of the regulated variant therefore read the ring 15 ns after the start
(settle_time), and the bare decks keep a settle time of zero, which leaves their figures as they
were.

ring_regulated's restorer couples the last tap into a self-biased NAND through 53 fF, and that
capacitor starts each run away from its running charge. In the same transient clk_out's duty
cycle was 59.8% in the first cycle, 50.9% at 10 ns, 49.92% at 19 ns and 49.74 to 49.75% from
32 ns on, within 0.05 points of that from 27 ns. The duty runs of the regulated variant therefore
wait 25 ns (duty_settle_time) before their own 3 cycles of settling.
