Bias start-up pull-up without a valid ss model
==============================================

Observed
--------

The first start-up pull-up was a pfet_01v8 of w 0.42 um and l 20 um. An
operating-point run of the bias at the kit's ss section and 125 C stopped with
``Fatal: Pclm = -0.00102272 is not positive``, while the same bias ran at tt
and ff. The device alone in a one-transistor deck failed in the same way at ss.

Cause
-----

The kit's ss parameters for the bin that holds w 0.42 um and l 20 um give a
negative channel-length modulation coefficient, which BSIM4 refuses.

Fix
---

The pull-up is now w 0.42 um and l 15 um. Alone, with its gate at vss and its
source at 1.8 V, it draws 0.61 to 0.86 uA over tt, ss and ff at -40 C and
125 C without any fatal message, which keeps the start-up's static current
near 0.7 uA.
