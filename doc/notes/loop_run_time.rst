Closed-loop run past its time-out
=================================

Seen
----

A clean-clone CI run on a machine with other load ended SIGNOFF FAIL, because the ff loop ran past
its 25-minute time-out, and a later loop run at tt with the time step cut to 28 ps timed out in the
same way while other simulations shared the machine. A quiet run of the old deck had taken 913 s at
ff.

Cause
-----

The deck settled for 120 reference cycles from vtune = vdd/2, where the preset band sat 2.3 to 5.3%
off 700 MHz, so most of the settling was the frequency error working its way through the R1 C1
zero. Cutting the time step from 40 to 28 ps, which the held and compared windows need, added
about 20% of time points. Runs of the first 400 ns at 20, 28, 40 and 56 ps gave 21,464, 16,204,
13,291 and 11,338 time points, so the time step is not the main cost, and cycles are.

Fix
---

The loop bench now finds the vtune at which the preset band gives 700 MHz by two secant runs of
the ring (60 ns each), and starts the filter there through 10 MΩ from a bench source, with the
filter's precharge switches held open. The loop then only has the 1.5 ns phase error to settle,
which it does in 7 cycles at tt, and 50 cycles of settling are kept before the 20 held ones. The
filter's nodes have no dc path with the precharge open, so the 10 MΩ also gives the operating point
its level. Its pull over the run is under 0.1 ps of static phase error. The block fit for the model
comparison runs beside the transistor loop, on its own ngspice. The time-out is 60 minutes, because
the ff run passed 40 minutes on a machine shared with ten other simulations, where the tt and ss
runs took 34 minutes.
