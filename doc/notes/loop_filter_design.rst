Loop filter
===========

The loop filter is a passive third-order network. The charge pump drives vctrl.
R1 in series with C1 runs from vctrl to vss, C2 sits on vctrl, R3 runs from vctrl
to vtune, and C3 sits on vtune beside the ring's tuning input. The capacitors are
cap_mim_m3_1 with their bottom plates on vss, and the resistors are res_high_po.

========  ==============================  ====================
Port      Direction                       Function
========  ==============================  ====================
vdd       supply                          1.8 V
vss       supply                          ground
hold      input                           precharge while high
hold_b    input                           complement of hold
vctrl     input                           charge pump output
vtune     output                          ring tuning voltage
========  ==============================  ====================

=======  =====================================  ===============
Element  Device                                 Value at tt
=======  =====================================  ===============
R1       res_high_po, w 0.69 um, l 32.8 um      16.0 kOhm
C1       16 cap_mim_m3_1 of 29.5 x 29.5 um      28.1 pF
C2       cap_mim_m3_1, 14 x 14 um               0.40 pF
R3       res_high_po, w 0.69 um, l 11.6 um      6.0 kOhm
C3       cap_mim_m3_1, 5.33 x 5.33 um           0.060 pF
=======  =====================================  ===============

C1 is split into units because the kit's device generator draws MiM plates up
to 30 um on a side. The resistors are 0.69 um wide to keep their substrate
capacitance near 3 fF. Each element is its own subcircuit (loop_filter_r1,
loop_filter_c1 and so on), so that a testbench can measure it alone.

Precharge
---------

While hold is high, a divider of two 10 kOhm res_high_po resistors holds the top
plate of C1 at vdd/2. The divider is switched at the rails by a PMOS (w 20 um,
l 0.5 um, gate hold_b) and an NMOS (w 4 um, l 0.5 um, gate hold), where both
switches see the full gate drive at every corner. vctrl and vtune follow through
R1 and R3 within a few nanoseconds. With hold low, both switches are off, the
divider draws no current and no switch junction loads vctrl or vtune. The
filter must settle within 2 us to within 10 mV of the divider's value from any
starting voltage between 0 and vdd. The divider current counts only during
precharge and band search, because hold is low in lock.

Results
-------

The figures below come from the schematic, with junction areas and wire loads,
run by ``signoff sim`` on the decks filter_ac and filter_hold. The crossings
(ss at -40 C, and ff at 125 C and 1.71 V) were run once in the same way,
outside CI.

filter_ac drives vctrl with an ac current, loads vtune with 0.1 pF for the ring
input, and compares vctrl/i and vtune/i from 10 kHz to 100 MHz with the ideal
network built from the element values that the same deck measures. The error
columns are the largest magnitude and phase errors over that band
(z_error_pct and phase_error_deg).

==================  ======  ======  ======  ======  ======  ======  ======
Corner              R1      C1      C2      R3      C3      Error   Phase
                    kOhm    pF      pF      kOhm    pF      %       deg
==================  ======  ======  ======  ======  ======  ======  ======
tt                  15.96   28.13   0.400   5.983   0.0601  2.65    0.78
ss                  18.97   31.57   0.453   7.091   0.0693  2.64    0.72
ff                  13.46   24.88   0.352   5.058   0.0516  2.67    0.83
ss, -40 C           17.40   31.57   0.453   6.529   0.0693  2.59    0.73
ff, 125 C, 1.71 V   14.67   24.88   0.352   5.493   0.0516  2.72    0.83
==================  ======  ======  ======  ======  ======  ======  ======

The error grows with frequency and is largest at 100 MHz. It comes from the
vctrl wire estimate (cw_vctrl, 10 fF) and the resistors' substrate capacitance,
together about 3% of C2. A run of the same deck at tt that lists the error at
each frequency gives under 0.15% from 10 kHz to 3.5 MHz, the top of the loop
bandwidth range.

filter_hold raises hold at t = 0 with vctrl, vtune and the C1 top plate at 0 V
in one instance and at vdd in another. The settling time is the last time at
which any of these nodes is more than 10 mV from the divider's final value.
The leakage is the net current that the switched divider delivers into vctrl
held at vdd/2 with hold low, and positive values flow into vctrl.

==================  =========  ==========  ========  =========
Corner              Settling   Hold        Divider   Leakage
                    us         current uA  V         pA
==================  =========  ==========  ========  =========
tt                  0.69       85.8        0.901     -0.25
ss                  0.92       68.0        0.864     70.8
ff                  0.52       107.4       0.943     -0.001
ss, -40 C           0.83       75.2        0.851     -0.0004
ff, 125 C, 1.71 V   0.57       87.0        0.865     30.1
==================  =========  ==========  ========  =========

The largest leakage, 71 pA at ss, against the smallest pump current of 32 uA
gives a static phase error of about 0.04 ps at the 20 ns reference period.
Lowering ngspice's gmin to 1e-15 S leaves these figures unchanged at tt and
ss. With hold low the supply current of the filter
stays below 0.16 nA at every corner (idle_current_na).
