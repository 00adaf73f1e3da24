Edge count misses setup at the slow corner
==========================================

Seen
----

The controller synthesised in Yosys onto ss_100C_1v60 and timed in OpenSTA with ideal clocks, no
wires and a 5% derate missed setup by 1.10 ns, and by 2.68 ns on ss_n40C_1v60. The failing path
ran from the Gray code's synchroniser through the decode, the window subtraction and the compare
to the state flops. tt and ff passed.

Cause
-----

Both flops of the synchroniser sampled on the falling edge of ref_clk, so the arithmetic behind
the second flop had only half a reference period before the rising-edge logic sampled it.

Fix
---

The first flop still captures the Gray code on the falling edge, half a period away from the
fb_clk edges of a locked loop, and the second now samples on the rising edge, so the arithmetic
gets a whole period. The rising-edge logic still sees each sample 1.5 cycles after it was
captured, so the counts did not change. In a scratch Icarus run of cold_start_n8 the edge count
and the window count were equal at every rising edge before and after the change, and the logic
bench (``bash tb/run.sh``) passed its 24 cases unchanged.

On the routed controller, from the flow bench, the worst setup slack is 1.82 ns at the slow
corner, in the fb_clk domain, and the count path has 8.30 ns of slack there (a scratch
report_checks on the flow's final database and parasitics).
