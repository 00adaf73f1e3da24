Trapezoidal integration tail in bias and filter currents
========================================================

Observed
--------

With ``.option method=trap``, the bias deck gave a start-up time of 1.20 us at
tt, against the 1 us limit. The output voltages were steady after 0.3 us, but
the current through the 0 V sense source of each output drifted from
10.18 uA at 0.3 us to 10.05 uA at 4 us and 9.99 uA at 20 us, while an
operating point of the same circuit gives 9.98 uA. In the filter_hold deck the
same effect read the divider current 3.6% high (88.8 uA against 85.7 uA from
the operating point, at 27 C).

Cause
-----

The trapezoidal method leaves an error in the charge currents of the
MOSFET models after the large surge at start-up or at the hold edge, and that
error decays over microseconds while every node voltage stays put. The circuit
itself had settled, so this is an artefact of the testbench.

Fix
---

Both decks use ``.option method=gear``. The bias deck at tt then gave a
start-up time of 0.137 us and an output of 9.98 uA at 4 us, matching the
operating point, and filter_hold gave the divider current of the operating
point. The
settling times measured on node voltages did not change by more than a few
nanoseconds.
