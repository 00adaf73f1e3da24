Bias
====

The bias is a beta multiplier on res_high_po. Its NMOS pair has a 1:4 ratio
(xnref against xndeg1 to xndeg4, each w 2 um, l 2 um), a 17.6 kOhm degeneration
resistor sits under the wide side, and a 1:1 PMOS mirror (w 4 um, l 2 um)
closes the loop. Each core branch carries 5 uA. Every output is two PMOS units
on the core's gate line (pbias) and sources 10 uA into a diode-connected NMOS in
the user block. There is no cascode, because the unit length of 2 um already
holds an output within 2% for output voltages from 0.3 to 1.3 V (a dc sweep of
one output at the kit's tt, ss and ff sections at 25 C).

=========  ==============  =========================================
Port       Direction       Function
=========  ==============  =========================================
vdd        supply          1.8 V
vss        supply          ground
pd         input           power-down while high
ibias_cp   output          10 uA into the charge pump's diode
ibias_vco  output          10 uA into the ring's diode
ibias_amp  output          10 uA spare, may be left open
=========  ==============  =========================================

Start-up
--------

A weak PMOS (w 0.42 um, l 15 um, gate pd) pulls a sense node high while nbias is
low, and the sense node turns on a kick NMOS that pulls pbias down. Once nbias
has risen, the sense NMOS holds the sense node near vss and the kick device is
off. The pull-up draws about 0.7 uA in operation, which is the only static cost
of the start-up. The kick device is 8 um long so that the outputs overshoot by
less than a factor of 2 while the loop settles. The outputs must be within 2% of their final value 1 us after
pd falls.

Power-down
----------

With pd high, pbias is pulled to vdd, nbias and the sense node to vss, and each
output to vss through a long NMOS (w 0.42 um, l 0.5 um). Every branch is then
off and the user's mirrors are held off. Leaving ibias_amp open does not move
the other outputs measurably (open_amp_shift_pct stays below 1e-8 %).

Results
-------

The figures come from the schematic, with junction areas and wire loads, run by
``signoff sim`` on the bias deck. The rows at -40 C and 125 C and the crossings
were run once in the same way, outside CI. The deck loads each output with an
NMOS diode (w 2 um, l 1 um) and 20 fF of wire, and drives pd through 200 Ohm
with a 100 ps edge. The three outputs give the same current to five digits, so one value is
listed. The peak is the largest output current during start-up, taken from the
same netlist and corner in a 1 us run.

==================  =======  ========  ========  ======  ===========
Corner              Output   Start-up  Peak      Power   Off current
                    uA       us        uA        mW      nA
==================  =======  ========  ========  ======  ===========
tt                  9.98     0.194     13.7      0.073   0.04
ss                  10.32    0.180     10.3      0.071   0.89
ff                  10.26    0.162     19.2      0.080   0.03
tt, -40 C           8.20     0.194     15.0      0.060   0.03
tt, 125 C           12.36    0.126     12.4      0.090   3.3
ss, -40 C           6.88     0.235     11.6      0.048   0.03
ff, 125 C, 1.71 V   15.27    0.196     15.3      0.106   13.1
==================  =======  ========  ========  ======  ===========

The power includes the three output currents. At the fast and hot crossing it
exceeds the 0.1 mW share of bias and loop filter, which is budgeted at tt.

Dependence on resistor and temperature
--------------------------------------

The output does not follow 1/(mu R^2) closely, because the wide side of the
NMOS pair runs in moderate inversion (about 0.1 V above threshold in an
operating-point run at tt). Runs of bias.sp by hand at the kit's hh and ll
sections (typical transistors, resistors high or low) at 25 C give 8.13 uA and
13.04 uA. Against the resistor's value at those sections (+13.8% and -14.7%,
from an operating-point run of the resistor alone), the output goes as about
R^-1.6. The slope over temperature at tt is +0.25%/C from -40 C to 125 C. With
the resistor's own temperature coefficient taken out as R^-1.6, the rest goes
as about T^1.0 in kelvin, where the square law with a mobility falling as
T^-1.5 would give T^1.5.

The transistor corners move the output little. Runs of bias.sp by hand at the
kit's ss and ff sections at 25 C give 10.42 uA and 9.57 uA, which is +1.9% and
-1.6% once the small resistor change of those sections (-1.6% and +1.6%) is
taken out. Most of the spread over the crossings therefore comes from the
resistor and the temperature. The crossings give 6.9 to 15.3 uA, and every
current scaled from the bias (the pump current, for instance) moves with it.
