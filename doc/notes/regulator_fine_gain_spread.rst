Fine gain spreads against the band step
=======================================

Seen
----

The regulator bench prints a fine gain (vreg over vtune at 10 kHz) of 0.114 at tt, 0.189 at ss
(125 °C), 0.066 at ff (−40 °C), 0.199 at tt and 125 °C and 0.211 at ff and 125 °C (schematic),
while the band step moves from about 25 mV at tt to 31 mV hot and 22 mV cold. The ratio of the fine
gain to the band step, and with it Kvco over the band step, then runs from 2.9 to 6.4 per volt,
about ±40% around tt.

With the local reference of the later regulator the same bench gives 0.109 at tt, 0.240 at ss
(125 °C) and 0.051 at ff (−40 °C), so the spread has grown.

Cause
-----

The fine part is the current of a degenerated NMOS pair (15 kΩ) into the gate node, set against the
input device's transconductance. That transconductance follows the input device's current and
temperature, the pair's follows its resistor and its own devices, and the band step follows the bias
current times the string's resistance. Nothing ties the three together.

Fix
---

Not made. A redesign of the fine part was tried on the schematic in two steps. Neither held the
spread of the fine gain over the band step within 1.6 with the ring as the load, and the first also
slowed the band step, so neither was kept.

The first step changed three things. The fine pair's degeneration went from 15 kΩ to about 60 kΩ
(res_high_po, l = 120), so that its gain is close to 2/R and its tails times the resistor cover the
window at −40 °C. The old pair was steered to one side there, because the string's top (the pair's
other input) sits at 0.55 V cold against 0.9 V hot, while 16 µA times 15 kΩ gives only 0.24 V of
range. A DC sweep of vtune in the scratch deck at tt found the old pair saturated in the
upper half of the window, where vreg moved 21.0 mV from 0.7 to 0.8 V of vtune but 0.45 mV from 1.2
to 1.3 V. The sink became a 12 kΩ res_high_po under its cascode, with the cascode's gate on a copy of
the cascode line filtered by 600 kΩ and 10 pF and bypassed while hold is high. The input device's
current is then the cascode line's offset over a resistor of the string's kind, and follows the
string rather than the NMOS corner. Both fold mirrors got 5 kΩ of source degeneration, since they
gave 59% of vreg's noise at 1 MHz.

A resistor in the input device's source, so that a = 2 R_x / R_f, was tried first. With 0.25 to 2 kΩ
it gave a spread of 1.44 to 1.64 in the scratch deck, but every current at the gate node reaches
vreg through R_x plus the input device's 1/gm (about 2 kΩ), so each kilohm raised the noise at 1 MHz
by about a quarter. It was dropped.

The regulator bench on the first step gave these figures (schematic, the ring as the load). The step
is vreg's move from band 7 to band 8.

+--------------------------------+---------------+-----------------+-----------------+
| Figure                         | tt, 27 °C     | ss, 125 °C      | ff, −40 °C      |
+================================+===============+=================+=================+
| fine gain a                    | 0.0728        | 0.136           | 0.0375          |
+--------------------------------+---------------+-----------------+-----------------+
| step (mV)                      | 22.5          | 33.3            | 13.7            |
+--------------------------------+---------------+-----------------+-----------------+
| a over the step (1/V)          | 3.23          | 4.09            | 2.74            |
+--------------------------------+---------------+-----------------+-----------------+
| fine span a · 0.8 V (steps)    | 2.6           | 3.3             | 2.2             |
+--------------------------------+---------------+-----------------+-----------------+
| flatness to 3.5 MHz (dB, °)    | 0.21, 0.11    | 0.09, −0.26     | 0.35, 0.07      |
+--------------------------------+---------------+-----------------+-----------------+
| settling after en (µs)         | 1.41          | 1.01            | 1.67            |
+--------------------------------+---------------+-----------------+-----------------+
| band step residual (counts)    | 0.10          | 1.05            | 1.09            |
+--------------------------------+---------------+-----------------+-----------------+
| power (mW)                     | 0.197         | 0.172           | 0.222           |
+--------------------------------+---------------+-----------------+-----------------+

Read this way, the spread of a over the step fell from 3.3 to 1.49 over these three conditions. The
scratch deck (the regulator alone on a linear stand-in load of 606 Ω to 0.98 V, every corner at −40,
27 and 125 °C) gave 1.54, and output noise at 1 MHz of 12.7 to 19.7 nV/√Hz against 15.7 to 26.1 for
the old design. The bench gave 49.9, 14.8 and 12.7 nV/√Hz at 100 kHz, 1 MHz and 10 MHz at tt (old
68, 17.5 and 13.3) and 87, 11.6 and 8.4 nV/√Hz at ff, −40 °C (old 106, 14.8 and 9.6). The ring bench
at ff, −40 °C kept its rows (lowest band 164.8 MHz, highest 1329.7 MHz, worst overlap 60.9%), and
the supply bench at tt gave 0.32 ps of supply jitter.

Two regressions stopped it. The band step's residual after four reference cycles passed one count at
ss, 125 °C and at ff, −40 °C (0.67 and 0.12 before), and settling at ff, −40 °C rose from 0.91 to
1.67 µs. The 10 pF of the sink's filter hangs through its bypass switches on the shared cascode
line, which has 30 kΩ of source resistance and also sets the string's cascode, so a kick from the
band step settles over about 0.3 µs. The same bench deck at ff, −40 °C, run without that capacitor,
gave 0.05 counts and 0.94 µs, but 34 nV/√Hz at 1 MHz. The pushing at tt rose from 8.4 to 29.6 MHz/V
against the limit of 30 (at ff from 22.7 to 25.0 MHz/V, with 0.50 ps of supply jitter), and its
cause was not found.

The first step's ratio at ff, −40 °C is flattered. There the 10 pF also pulled the string's current
during the band step, so its DAC step read 17 mV against 22 mV in the scratch deck, and vreg's step
13.7 mV.

In the second step the sink's cascode got a line of its own (a further 10 µA branch of the local
mirror into its own 30 kΩ and diode), so that its filter no longer loads the string's cascode. The
same bench decks, rerun directly with this regulator in place, gave these figures.

+--------------------------------+---------------+-----------------+-----------------+
| Figure                         | tt, 27 °C     | ss, 125 °C      | ff, −40 °C      |
+================================+===============+=================+=================+
| fine gain a                    | 0.0735        | 0.137           | 0.0366          |
+--------------------------------+---------------+-----------------+-----------------+
| step (mV)                      | 25.9          | 37.2            | 20.5            |
+--------------------------------+---------------+-----------------+-----------------+
| a over the step (1/V)          | 2.84          | 3.68            | 1.79            |
+--------------------------------+---------------+-----------------+-----------------+
| settling after en (µs)         | 1.23          | 1.74            | 0.88            |
+--------------------------------+---------------+-----------------+-----------------+
| band step residual (counts)    | 0.25          | 1.05            | 0.13            |
+--------------------------------+---------------+-----------------+-----------------+
| noise at 100 kHz, 1 and 10 MHz | 51, 15.0, 12.8| 52, 23.5, 22.1  | 95, 11.8, 8.4   |
+--------------------------------+---------------+-----------------+-----------------+
| power (mW)                     | 0.210         | 0.192           | 0.228           |
+--------------------------------+---------------+-----------------+-----------------+

The band step at ff, −40 °C is back to its old residual, but the spread of a over the step is 2.06
with the ring as the load, against 1.54 in the scratch deck with its linear load. The ring's share
of the input device's current (the pass mirror's I_load / 64) therefore still moves a by about a
third between the corners, and the residual at ss, 125 °C stays over one count. The next attempt
should hold the input device's current against the load, by a larger pass-mirror ratio or a replica
of the load share added back at the gate node, and judge each step on the regulator bench rather
than on a linear load. The cause of the pushing at tt must be found before the supply bench is run
at every corner. Until then the model bench must judge the bandwidth rows with the measured gain at
each condition.

The figures came from `signoff sim signoff/lulring.toml regulator --corner tt`, the same with
`--corner ss --at temp=125` and `--corner ff --at temp=-40`, `signoff sim signoff/lulring.toml
ring_regulated --corner ff --at temp=-40` and `signoff sim signoff/lulring.toml supply` at
`--corner tt` and `--corner ff`, each on the first step's design in place of ip/regulator.spice. The second step's figures came from
the regulator bench's decks as written by those runs, with the cell replaced, run by ngspice -b. The drift bench, the other conditions of
the ring bench and the supply bench at ss were not run on it.

A third attempt moved the fine part off the gate node, and was not kept either. The old fine part
steers xpin's current, so the whole fine span appears as a change of xpin's vsg. xpin runs in weak
inversion, where ±30 to 40 mV of vsg is about ±1 nUt, so its current, its gm and with them the local
fine gain change by a factor of two to three across the tuning window. That bend adds to the old
pair's own saturation, and it remains whatever the pair does. In the third attempt xntune (w = 320,
l = 0.5, 35 kΩ of source resistor) feeds a PMOS mirror with two outputs. One lifts the string's foot
through a 3.6 kΩ string unit, so every tap and, below the filter's corner, the set line move by the
fine part. The other lifts the foot of the set filter's capacitors through an equal resistor, so the
set line carries the fine part above the corner too. xpin's current then no longer depends on vtune,
there is no balance point to place, and a is a resistor ratio over xntune's degeneration. The old
middle line and pair were removed. For the hold offset the follower got longer devices (input pair
w = 200, l = 2, mirror w = 40, l = 4), and the fold mirrors got the first step's 5 kΩ of degeneration.

A scratch deck of the regulator with the bias cell and a linear load (606 Ω to 0.98 V, schematic)
gave these figures. The slopes are dvreg/dvtune over 0.1 V around 0.5, 0.9 and 1.3 V, and the hold
offset is vreg with hold high minus vreg with hold low at the operating point.

+--------------------------------------+------------+--------------+--------------+-------------+
| Figure                               | tt, 27 °C  | ss, 125 °C   | ff, −40 °C   | tt, −40 °C  |
+======================================+============+==============+==============+=============+
| slope at 0.5, 0.9, 1.3 V             | 0.058,     | 0.065,       | 0.046,       | 0.041,      |
|                                      | 0.080,     | 0.080,       | 0.078,       | 0.078,      |
|                                      | 0.083      | 0.083        | 0.077        | 0.078       |
+--------------------------------------+------------+--------------+--------------+-------------+
| largest over smallest slope          | 1.42       | 1.28         | 1.69         | 1.92        |
+--------------------------------------+------------+--------------+--------------+-------------+
| span 0.5 to 1.3 V (steps)            | 2.54       | 1.87         | 3.32         | 3.15        |
+--------------------------------------+------------+--------------+--------------+-------------+
| span above, below 0.9 V (steps)      | 1.34, 1.20 | 0.98, 0.89   | 1.76, 1.56   | 1.69, 1.46  |
+--------------------------------------+------------+--------------+--------------+-------------+
| a over the step (1/V)                | 3.24       | 2.37         | 4.31         | 4.12        |
+--------------------------------------+------------+--------------+--------------+-------------+
| hold offset (mV)                     | 1.69       | 1.64         | 1.78         | 1.78        |
+--------------------------------------+------------+--------------+--------------+-------------+

Against the old design in the same deck (slope ratio 40, 5.7, 32 and 36, hold offset 9.6 to
10.8 mV) the shape is much straighter, but the low end stays soft when cold, because xntune is
then in weak inversion at 0.5 V and its 1/gm approaches the 35 kΩ.

The regulator bench, with this cell in place of ip/regulator.spice and the ring as the load, gave:

+--------------------------------+----------------+----------------+----------------+
| Figure                         | tt, 27 °C      | ss, 125 °C     | ff, −40 °C     |
+================================+================+================+================+
| fine gain a                    | 0.0784         | 0.0779         | 0.0786         |
+--------------------------------+----------------+----------------+----------------+
| step, vreg band 7 to 8 (mV)    | 24.4           | 33.1           | 19.5           |
+--------------------------------+----------------+----------------+----------------+
| a over the step (1/V)          | 3.21           | 2.35           | 4.03           |
+--------------------------------+----------------+----------------+----------------+
| flatness to 3.5 MHz (dB, °)    | −0.44, −19.0   | −0.39, −20.9   | −0.51, −17.2   |
+--------------------------------+----------------+----------------+----------------+
| offset left after the release  | −1.52          | −0.76          | −1.77          |
| (mV)                           |                |                |                |
+--------------------------------+----------------+----------------+----------------+
| step at the release, peak (mV) | −60.1, 150.6   | −65.7, 154.1   | −56.7, 145.1   |
+--------------------------------+----------------+----------------+----------------+
| band step residual (counts)    | 1.02           | 1.87           | 0.52           |
+--------------------------------+----------------+----------------+----------------+
| settling after en (µs)         | 1.05           | 1.55           | 0.44           |
+--------------------------------+----------------+----------------+----------------+
| noise at 100 kHz, 1 and 10 MHz | 110, 22.5, 19.1| 100, 25.6, 23.2| 125, 20.8, 16.3|
| (nV/√Hz)                       |                |                |                |
+--------------------------------+----------------+----------------+----------------+
| power (mW)                     | 0.213          | 0.207          | 0.232          |
+--------------------------------+----------------+----------------+----------------+

The spread of a over the step is 1.71 with the ring as the load, against 2.06 for the second step
and 8.5 for the design in place, because a no longer depends on xpin's current. The ratio still
follows the step, which moves with the string's current. The supply bench at tt gave 31.1 MHz/V of
pushing (limit 30) and 12.2 ps of supply jitter (limit 1), so the attempt fails the supply rows, the
flatness, the band step residual and the noise, and was not kept.

Two further runs at tt split the losses between the follower and xntune. Each changed one part
back towards the old design:

+-----------------------------------+----------------+-----------------+-----------------+
| Figure, tt                        | as tried       | old follower    | old follower,   |
|                                   |                | pair            | xntune w = 80   |
+===================================+================+=================+=================+
| step at the release (mV)          | −60.1          | −30.9           | −19.3           |
+-----------------------------------+----------------+-----------------+-----------------+
| offset left after the release (mV)| −1.52          | −6.10           | −7.84           |
+-----------------------------------+----------------+-----------------+-----------------+
| flatness to 3.5 MHz (dB, °)       | −0.44, −19.0   | −0.09, −17.8    | −0.04, −10.5    |
+-----------------------------------+----------------+-----------------+-----------------+
| band step residual (counts)       | 1.02           | 0.36            | 0.38            |
+-----------------------------------+----------------+-----------------+-----------------+
| noise at 1 MHz (nV/√Hz)           | 22.5           | 22.9            | 22.7            |
+-----------------------------------+----------------+-----------------+-----------------+
| pushing (MHz/V)                   | 31.1           | 37.0            | 32.8            |
+-----------------------------------+----------------+-----------------+-----------------+
| supply jitter (ps)                | 12.2           | 4.48            | 2.62            |
+-----------------------------------+----------------+-----------------+-----------------+

The old follower pair is w = 40, l = 0.35, with the mirror kept at w = 20, l = 4. The long pair
puts about 400 µm² of gate on the set line, which stays there while the follower is off and
doubles the kick at the release, lowers the gain at 3.5 MHz and nearly triples the supply jitter.
Without it the offset goes back to 6 to 8 mV, so the offset comes mostly from the input pair,
whose drains sit at unequal voltages, and little from the mirror. The follower's offset therefore
wants a cascoded input pair of small gate area, or a switch that shorts xrset once the follower has
let go. The rest of the phase lag is in the new path. In the scratch deck at tt, with xntune at
w = 80, about 7° of it is the pole of the mirror's diode node (three w = 80, l = 0.5 gates on about
12 µA), 2° the input capacitance of xntune behind the deck's 16 kΩ source, and 3° the path from the
set line to vreg. The kick that is left with the old follower was not compared against the design in place.

The pushing, 31 to 37 MHz/V against 8.4 for the design in place, comes partly from the
channel-length modulation of the two l = 0.5 mirror outputs, whose source-drain voltage follows
vdd. With the old follower, xntune at w = 80 and a cascode (w = 80, l = 0.25, gate on the local
mirror line) on each output, the supply bench at tt gave 25.7 MHz/V and 2.41 ps, and with the fold
mirrors' degeneration also removed 23.7 MHz/V and 2.12 ps. Neither change brings the supply
jitter near its limit of 1 ps, and its path was not found. The likeliest is the mirror's diode
node, which cannot follow vdd above its pole, so that vdd moves the copy into the set filter's foot,
and from there the set line, at high frequency. The cascodes also lowered a to 0.066 at tt and
bent the low end further (slope ratio 1.77 at tt and 2.72 at ff, −40 °C, in the scratch deck),
because the outputs were left with about 0.25 V of source-drain voltage.

The bench figures came from `signoff sim signoff/lulring.toml regulator --corner tt`, the same
with `--corner ss --at temp=125` and `--corner ff --at temp=-40`, and `signoff sim
signoff/lulring.toml supply --corner tt`, each with the third attempt in place of
ip/regulator.spice, the same regulator and supply runs at tt for the two variants, and the
supply run at tt for the two cascoded ones. The ring, drift and model benches and the supply
bench at ss and ff were not run on any of them, and the fault patch was only checked to apply
(git apply --check) with its context rebased.
