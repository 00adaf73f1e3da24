Ring loses its swing and its tuning when hot
============================================

Seen
----

In a scratch run of the ring with the final sizes at tt, 125 °C and 1.8 V (bands 5 to 10, vtune
0.5 V, 0.9 V and 1.3 V), band 5 tuned normally from 448 to 629 MHz, but band 6 started at 626 MHz
and band 7 ran at 806 MHz at vtune = 0.5 V and 794 MHz at 0.9 V. In band 6 the stage node n1 swung
only from 0.15 to 1.69 V, against 0.09 to 1.73 V in band 5. The same sizes tune monotonically at
ss, 125 °C, 1.71 V and at tt, −40 °C.

Cause
-----

Not yet established. The nodes of a starved ring only just reach the rails, because the ramp from
mid-swing to the rail takes as long as the ramp to mid-swing. When they fall short, the next edge
starts earlier, less charge is shared from the legs, and the ring settles into a faster state in
which vtune has little effect. The hot tt corner, with low thresholds and the full band current,
appears to be where that state is reached.

Status
------

Open. The drift bench (benches/ring_drift.sp) measures the case that depends on it. Two fixes to
try are a stronger pull of the node to the rail at the end of each edge (lighter starving, as the
tool notes advise) and a lower band current with more tuning span, both of which have to be checked
against the band plan at every corner.
