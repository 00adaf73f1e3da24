Charge pump cascode bias that could not start
=============================================

Observed
--------

In the first pump, ibias flowed into a low-voltage cascode diode whose cascode
gate was vcn. vcn came from a diode fed by a PMOS on the UP gate line, and that
line came from NMOS cells whose cascodes also sat on vcn. The operating point
at tt put ibias at 87 V, with the ideal 10 uA source of the pump deck driving a
node that nothing would sink, and every leg carried nothing. The figures come
from the schematic, in a pump-only dc deck run by hand.

Cause
-----

Each bias line needed another to conduct first. With vcn at 0 V no cascode
conducts, so no current reaches the PMOS reference, and the PMOS that feeds the
vcn diode stays off. The all-off state is a valid solution, and the operating
point found it.

Fix
---

vcp and vcn now come from plain, uncascoded mirrors. A single NMOS on ibias
sinks about 4 uA from the vcp diode, and a PMOS copy of that diode feeds the
vcn diode. Neither path passes through a cascode, so both lines follow ibias
as soon as it flows. The cascode error of these plain mirrors only moves the
cascode gate voltages, never a leg current.
