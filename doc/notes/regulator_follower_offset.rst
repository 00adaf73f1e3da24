Set line follower offset
========================

Seen
----

With the first follower (PMOS pair w=4, l=0.15, NMOS mirror l=0.5) the set line stood 66 mV above
its tap during hold at tt, and a band step settled with a time constant near 60 ns, so the residual
after 80 ns was 8.2 mV, 1.5 counts (bench run at tt on the schematic).

Cause
-----

The set line sits at 0.1 to 0.4 V. The output device of the NMOS mirror ran in triode there while
its diode did not, and the short input pair saw drain voltages 0.4 V apart, which moved its
thresholds by 50 mV through drain-induced barrier lowering. The tail also ran at 17 µA instead of
the intended 80 µA, near threshold on the string's mirror line.

Fix
---

The loads are w=10, l=1 (vdsat near 0.12 V), the input pair w=40, l=0.35 and the tail w=200. The
band step leaves 0.4 mV after 80 ns. About 9 mV of offset remains during hold. It leaves through
xrset with a time constant of about 6.5 µs after hold falls, which the loop follows within its fine
span but which the band search does not see.
