Regulated ring's restorer shortens the high phase
=================================================

Seen
----

With the first restorer (nand pfets w=2, osc driver pfet w=3 and nfet w=1.5), the duty cycle at
clk_out was 45.9% at ss, −40 °C and 712 MHz and 48.3% at ff, 125 °C and 709 MHz, without
mismatch (scratch transient decks, schematic, clock_buffer into 200 fF). Read stage by stage, the
nand's output lost 1.0 points of its high phase against its input's low phase, the osc driver
1.5 points and clock_buffer another 1.15 points at ss.

Cause
-----

The pfets of the nand and of the osc driver were too weak for their loads, so every rising edge
came later than the falling edge. The self-bias of the nand cancels its offset but not the
difference between its edges.

Fix
---

The nand's pfets are w=2.8 and the osc driver's pfet w=4.2. Without mismatch the duty cycle at
clk_out is now 49.3% at ss, −40 °C and 700 MHz, 50.6% at ff, 125 °C and 700 MHz, and 48.4 to
50.6% over the seven conditions at 400 and 700 MHz, which leaves room for mismatch and for
clock_buffer's own loss.
