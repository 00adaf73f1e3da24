Regulated loop gain follows the shape of the fine span
=====================================================

Seen
----

The regulated model bench at tt and −40 °C (schematic, ``signoff sim signoff/lulring.toml
model_regulated --corner tt --at temp=-40``) locked N = 9 to 14 but not N = 8, and read a
bandwidth of 0.18 to 5.89 MHz and a phase margin of 32.7 to 68.2° over N and the three readings
of the band step:

=====  ====  =====  ========  ==========  ==============  ============
N      band  code   vtune, V  Kvco, MHz/V  bandwidth, MHz  margin, deg
=====  ====  =====  ========  ==========  ==============  ============
8      3     5      1.80      6.4         0.18            32.7
9      4     6      1.01      93          1.57            68.2
10     5     6      0.91      186         2.76            63.8
11     6     7      0.85      266         4.10            56.0
12     7     8      0.80      377         5.89            44.6
13     7     8      1.09      54          0.88            65.8
14     8     9      0.94      171         2.72            64.0
=====  ====  =====  ========  ==========  ==============  ============

The regulator's vreg against vtune, loaded by the ring's measured current, is far from a straight
line at this condition. In band 7 it rises by 15 mV from 0.6 to 0.7 V, by 8.8 mV from 0.8 to
0.9 V and by 0.7 mV from 1.1 to 1.2 V, and every band has the same shape. The slope at vdd/2 is
0.049, against 0.058 from the .ac sweep at 1 MHz.

At N = 8 the controller chose band 3, whose top in the tuning window is 396.7 MHz, so vtune ran
to the rail and the loop did not lock within the model's 60 µs.

At ff and −40 °C the same shape left N = 10 and 13 unlocked (bands 3 and 5, vtune at 1.89 V),
and the locked N read 0.20 to 5.61 MHz and 28.0 to 66.8°. The slope at vdd/2 is 0.026 there, and
the .ac path at 3.5 MHz stands 3.0 dB above it. At ss and 125 °C every N locked, but the slope at
vdd/2 is 0.324 against a DAC step of 31.5 mV, so Kvco at lock is 385 to 635 MHz/V and the loop
reads 5.19 to 8.90 MHz and 6.6 to 37.5°, every value outside its row. The fine gain over the DAC
step runs from 1.21 per volt (ff, −40 °C) through 2.35 (tt, −40 °C) to 10.3 (ss, 125 °C), while
the pump-code scale of 212 assumes one value.

Cause
-----

The fine part is a degenerated NMOS pair with 16 µA tails, and it is fully steered a few hundred
millivolts either side of the point where its inputs balance. At tt and −40 °C that point lies near
0.7 V, not at vdd/2, so a band reaches only about 25 MHz above its vdd/2 frequency but about 120 MHz
below it (band 7: 628 MHz at vdd/2, 654 MHz at 1.3 V, 507 MHz at 0.5 V). The controller picks the
band from the vdd/2 frequencies, so a target just under the midpoint of two bands lands in the lower
band at the flat end of its span. Kvco then moves by a factor of seven within one band
(band 7 at N = 12 and 13), which the pump-code rule, seeing only the band step, cannot follow.

Fix
---

Not made here. The pump-code scale cannot cover an 8.5 times spread of the ratio. The fine pair wants its balance
point at vdd/2 over the corners (the middle line taken from a copy of the tuning input's own
bias, for example), and a linear span of at least the tuning window, by larger tails or more
degeneration, before the regulated loop's bandwidth rows can be met.
