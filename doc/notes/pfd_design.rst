Phase-frequency detector
========================

The pfd is a tri-state phase-frequency detector of NAND gates. Each input
passes through its own inverter into an edge-set latch of four gates, which
raises the output of that side on the rising edge of its input. When both
sides are set, a four-input NAND starts the reset, which clears both latches
after a delay of a poly resistor charging a gate capacitor. The outputs then
stay high together for the reset pulse, so the charge pump never sits in a
dead zone. Each side drives a complementary output pair for the pump's
steering switches.

=======  =========  ==========================================
Port     Direction  Function
=======  =========  ==========================================
vdd      supply     1.8 V
vss      supply     ground
ref      input      reference clock, 50 MHz
fb       input      divided clock from the divider
hold     input      holds both latches cleared while high
up       output     high while ref leads, and during the reset
up_b     output     complement of up
down     output     high while fb leads, and during the reset
down_b   output     complement of down
=======  =========  ==========================================

Input paths
-----------

The ref and fb paths are identical. Each input sees one inverter (NMOS
0.65 um, PMOS 1.3 um, l 0.15 um), and each inverter drives one NAND input of
its latch and nothing else, so both latches see the same buffer delay and the
same load. The input capacitance at fb is 2.3 to 2.4 fF at every corner
(pfdcp_dc, run by hand at tt, ss, ff and both crossings, schematic), and ref
has the same buffer.

Reset delay
-----------

The reset pulse is the time that up and down are both high. A chain of
inverters in the reset path gave 222 ps at ff and 382 ps at ss, a spread that
does not fit the 200 to 350 ps window (pfd_reset_spread). The delay therefore
comes mostly from an RC ramp. The four-input NAND turns on a PMOS (w 3 um),
which charges a gate capacitor (PMOS, w 1 um, l 1 um, in inversion) through a
res_high_po of w 0.35 um and l 8.5 um (about 8.2 kOhm). The ramp drives a NOR
with a wide NMOS (w 2 um) and a weak series pull-up (w 1 um), which trips near
0.4 vdd, where the ramp is steep and the trip point matters least. The second
NOR input is hold, so hold high keeps both latches cleared. An NMOS (w 1 um)
empties the ramp as soon as the NAND output rises, so each cycle starts from
0 V and only the rising ramp sets the pulse.

The gate capacitor follows the oxide thickness, which moves less over the
corners than the MIM capacitance, and its value does not depend on the
resistor and capacitor corners. The resistor still moves with them, and the
logic around it moves with the transistors, so the ratio of the slowest to the
fastest corner is about 1.5.

Outputs
-------

Each latch output goes through an inverter and then splits into two paths of
equal depth. One path is an inverter (PMOS widened to 1.8 um), the other a
transmission gate (NMOS 0.5 um, PMOS 1 um), and each ends in a driver inverter
(NMOS 1 um, PMOS 2 um). The transmission gate stands in for an inverter delay,
so up and up_b switch together. Skew between a pair and its complement turns
into charge in the pump at about 1 to 2 ps of phase error for each ps of skew,
because the pump's steering switches cross at the wrong moment. An untuned
version of this stage, with 12 to 14 ps of skew on one edge, moved the static
phase error by 20 ps at tt.

Results
-------

The figures come from the schematic, with junction areas and wire loads, on
the pfdcp deck (pfd, charge_pump and loop_filter, icp = 14, vctrl at the
centre of the window). The nominal rows were run by hand at the corner's
models, the mismatch rows by ``signoff sim`` with 10 samples. The skew is the
larger of the rising and falling crossing differences of a pair.

==================  ===========  ===========  =========  ===========
Corner              Reset pulse  Reset pulse  up skew    down skew
                    nominal ps   10 samples   ps         ps
==================  ===========  ===========  =========  ===========
tt                  263          250 to 265   2.8        6.0
ss                  328          310 to 331   5.0        9.6
ff                  215          206 to 217   1.9        3.8
ss, -40 C           303          285 to 305   13.6       9.7
ff, 125 C, 1.71 V   252          240 to 255   1.6        2.5
==================  ===========  ===========  =========  ===========

The pfd draws about 20 uA at 50 MHz (36 uW at tt), most of it in switching.
