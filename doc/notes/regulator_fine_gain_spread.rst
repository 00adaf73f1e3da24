Fine gain spreads against the band step
=======================================

Seen
----

The regulator bench prints a fine gain (vreg over vtune at 10 kHz) of 0.114 at tt, 0.189 at ss
(125 °C), 0.066 at ff (−40 °C), 0.199 at tt and 125 °C and 0.211 at ff and 125 °C (schematic),
while the band step moves from about 25 mV at tt to 31 mV hot and 22 mV cold. The ratio of the
fine gain to the band step, and with it Kvco over the band step, then runs from 2.9 to 6.4 per volt,
about ±40% around tt.

With the local reference of the later regulator the same bench gives 0.109 at tt, 0.240 at ss
(125 °C) and 0.051 at ff (−40 °C), so the spread has grown.

Cause
-----

The fine part is the current of a degenerated NMOS pair (15 kΩ) into the gate node, set against
the input device's transconductance. That transconductance follows the input device's current and
temperature, the pair's follows its resistor and its own devices, and the band step follows the
bias current times the string's resistance. Nothing ties the three together.

Fix
---

Not made. The pump-code rule sees only the band step, so this spread lands on the loop's
bandwidth. A fine part whose gain is a ratio of like elements, for example a fine pair degenerated
by the same res_high_po as the string and a tail taken from the string's current, is the way to
try next, and the model bench must judge the bandwidth rows with the measured gain at each
condition meanwhile.
