Ring loses its swing and its tuning when hot
============================================

Seen
----

In a scratch run of the first ring at tt, 125 °C and 1.8 V (bands 5 to 10, vtune 0.5 V, 0.9 V and
1.3 V), band 5 tuned normally from 448 to 629 MHz, but band 6 started at 626 MHz and band 7 ran at
806 MHz at vtune = 0.5 V and 794 MHz at 0.9 V. In band 6 the stage node n1 swung only from 0.15 to
1.69 V, against 0.09 to 1.73 V in band 5. A later run of band 7 at 125 °C gave 815 MHz at 0.5 V and
849 MHz at 1.3 V, where the same band ran from 635 to 801 MHz at 25 °C.

Cause
-----

The waveforms of that run showed the falling edge of each node passing mid-swing during the charge
sharing with the stage's source node, which rose to 0.53 V at the start of the edge. The rest of
the swing followed as a slow tail, and the next edge began before it ended. The ring ran in the
fast state described in ring_charge_sharing.rst, in which the charge on the source nodes and the
drive of the switches set the period and the starving current hardly moves it. The hot corner,
with the lowest thresholds, reached that state first, at band 6.

Fix
---

The fix of ring_charge_sharing.rst removes the cause. In the ring bench at tt and 125 °C (signoff
sim with temp=125, schematic) every band now tunes monotonically over the window, the overlap of
adjacent bands is 47% to 69%, and band 7 runs from 535 to 682 MHz.
