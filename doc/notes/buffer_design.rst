Clock buffer
============

The clock buffer is a chain of four inverters from osc to clk_out, which drives the 200 fF clock
spine. The stages taper by about 3, and the even count keeps clk_out in phase with osc. The first
stage is small because osc is a ring tap shared with the divider. The PMOS to NMOS ratio of the
third stage is 2.8, against 2.3 to 2.7 in the others, which brings the rise and fall delays of the
chain within a few picoseconds of each other at tt. Every device has minimum length, and each
internal net carries an estimated wire load of 1 to 2 fF.

=========  ==========  ===================================
Port       Direction   Function
=========  ==========  ===================================
vdd        supply      1.8 V
vss        supply      ground
osc        input       ring tap, full swing
clk_out    output      clock spine, 200 fF
=========  ==========  ===================================

=====  =================  =================  ==========
Stage  NMOS w (um)        PMOS w (um)        Output net
=====  =================  =================  ==========
1      0.6                1.4                stage1
2      1.8                4.4                stage2
3      4.6 (2 fingers)    13 (2 fingers)     stage3
4      12 (4 fingers)     32 (4 fingers)     clk_out
=====  =================  =================  ==========

Results
-------

The figures below come from benches/buffer.sp on the schematic, run with the sign-off command at
each corner (ss at -40 °C and ff at 125 °C and 1.71 V through its temperature and supply options).
The input is a 700 MHz, 50% pulse with 80 ps edges through 200 ohm, and the spine is an ideal
200 fF capacitor. Edges are 20 to 80% at clk_out, the delay mismatch is the difference of the
rising and falling delays from osc to clk_out, and the input capacitance is the charge drawn from
osc over a rising half cycle divided by vdd.

======================  ======  ======  ======  ================  =================
Figure                  tt      ss      ff      ss, -40 °C        ff, 125 °C, 1.71 V
======================  ======  ======  ======  ================  =================
rise_ps                 55.0    65.0    46.1    70.7              55.2
fall_ps                 49.1    66.8    39.0    52.1              53.2
duty_pct                50.17   49.72   50.74   50.13             50.33
delay_mismatch_ps       2.4     3.9     10.6    1.8               4.7
power_mw                0.763   0.698   0.834   0.677             0.711
cin_ff                  2.51    2.54    2.54    2.33              2.66
======================  ======  ======  ======  ================  =================

With ten mismatch samples at each corner (the same bench, sign-off command, fixed seeds) duty_pct
stays between 49.06% and 50.98%, and delay_mismatch_ps reaches 14.0 ps at ff. Of the 0.76 mW at
tt, about 0.45 mW charges the spine itself.
