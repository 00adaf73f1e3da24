Divider miscounts at low frequency when hot
===========================================

Seen
----

The divider counted right at 700 MHz at every corner but not at the bottom of the ring's range.
A one-transient copy of benches/divider.sp at ff, 125 °C, 1.89 V, on the schematic, read N = 8 as
4.0 and N = 14 as 8.4 at 150 MHz, and gave wrong ratios for every N at 100 MHz.

Cause
-----

Two effects were found, and each alone was enough to fail at 100 MHz.

The clocked PMOS at minimum length leaks about 190 nA/um at ff and 125 °C (a dc operating point
of one device, 1.89 V across it). In the later cells the clock stays high for 7 to 20 ns at
150 MHz. A stage 1 node that is held low only by its charge during that phase rose to about
0.5 V within 10 ns, which discharged the stage 2 node behind it and flipped the flop.

In the swallow stack of the toggle flop, the series NMOS gated by delayed sat next to toggle_s1.
The node below it was left at about 0.9 V while m or p was low, and when delayed rose it shared
that charge with toggle_s1 and lifted it to 0.6 V. In a short cycle the clock fell before
toggle_s2 was discharged far enough to matter. In a long cycle it was not.

Fix
---

Every PMOS that isolates a floating node (the clocked PMOS of stages 1 and 2 and the output PMOS
of stage 3) has l = 0.18 um. At ff and 125 °C this cuts the leakage to 7.5 nA/um and the on
current by about 10%. The swallow stack now has delayed next to vss and p next to toggle_s1,
because delayed is the only input that switches while the clock is high. To recover the speed
lost to the longer PMOS, the stage 1 PMOS of the toggle flop went from 1.5 to 2.2 um.

A one-transient copy of the bench at ff, 125 °C, 1.89 V then gave every ratio right at 150, 100 and
50 MHz, and the divider bench now checks 50 MHz at each corner (miscounts_50mhz).

Keepers from each flop output back onto its stage 2 node were tried first and dropped. In the
middle cell the mode flop drives the gates of the first cell, so its output fell more slowly than
the keeper discharged its stage 2 node, and the flop stayed high. Each of the two changes above
was also tried alone, and each still failed at 100 MHz.
