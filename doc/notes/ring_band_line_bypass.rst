NMOS band line bypass too weak when slow and cold
=================================================

Seen
----

In an enable run at ss, −40 °C and 1.71 V (band 9, vdd/2, hold high, scratch run of the schematic),
vnb reached 0.70 V 100 ns after the reference started and 0.874 V after 1.1 µs, against 0.989 V on
vnr. The ring ran at 352 MHz where the settled line gives 560 MHz, so a band search at that corner
would have chosen its band on an unsettled line.

Cause
-----

With the denser units vnr sits near 1 V. At 1.71 V the NMOS pass device of the bypass then has a
vgs of 0.72 V with its source 1 V above the substrate, and the PMOS pass device a vsg of 0.99 V with
its well at vdd. At ss and −40 °C both are near threshold, so the 1 µm and 2 µm devices settled the
10 pF line with a time constant near 1 µs.

A switched copy of the vnr diode was tried next. It settled the line in 400 ns, but its off
switches see the full supply and leaked about 150 nA into the 600 kΩ filter at ff and 125 °C. That
lifted vnb by 93 mV and band 0 by 25%.

Fix
---

The vnb transmission gate is 20 µm wide on both devices. Its channels carry no current once the
line has settled, so they cannot leak into the filter. At ss and −40 °C vnb is within 3 mV of vnr
1 µs after the reference starts, which is inside the 2 µs precharge, and the frequency moves by
0.03% when hold falls. The larger gate injects about 0.4 mV into vnb at tt when hold falls
(0.05% of frequency) and 0.7 mV at ff and −40 °C (0.15%).
