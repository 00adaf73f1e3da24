Divider
=======

The divider is a chain of three 2/3 cells in the modular form of Vaucher, built from true
single-phase clock (TSPC) flip-flops with the mode logic in their first stage. It divides osc by
N = 8 + 4 n2 + 2 n1 + n0, which covers 8 to 15 (the loop uses 8 to 14). Two inverters bring clk into
the first cell, and fb is the mode output of the first cell through two more inverters. fb is high
for one clk cycle in every N, and its rising edge is the one the pfd uses.

=========  ==========  ===============================================
Port       Direction   Function
=========  ==========  ===============================================
vdd        supply      1.8 V
vss        supply      ground
clk        input       ring tap (osc), full swing
n0         input       ratio bit, weight 1
n1         input       ratio bit, weight 2
n2         input       ratio bit, weight 4
fb         output      divided clock to the pfd and the lock counter
=========  ==========  ===============================================

The ratio bits are CMOS levels from the control logic, which changes them only while hold is high.

2/3 cell
--------

Each cell (divider_cell) has three flops on the rising edge of its clock ck.

=========  ======================  ==============================================
Flop       Next value              Use
=========  ======================  ==============================================
toggle     not(fo + delayed.m.p)   buffered to fo, the clock of the next cell
delayed    toggle                  marks the second cycle of each output cycle
mode       delayed.m               mo, the mode output to the previous cell
=========  ======================  ==============================================

With m low, toggle alternates and fo lasts two ck cycles. When m and p are both high in the cycle
in which delayed is set, toggle stays low for one more cycle and that output cycle lasts three.
The mode flop raises mo for one ck cycle in each cycle of m, and the previous cell takes it as m
for one of its own output cycles. The last cell has m tied to vdd, so it swallows in every cycle
when n2 is set and the cycles add up to N at the first cell.

Each flop is a TSPC flip-flop of three stages: a first stage with a clocked PMOS in series that
holds the logic function, a second stage precharged while ck is low, and a clocked output stage.
The toggle flop, which sets the speed, has 2.2 um PMOS in its first stage, a 1.26 um NMOS swallow
stack, and about 1 um devices behind them. The delayed and mode flops use 0.42 to 1 um devices.
fo is buffered by two inverters (2 um and 1 um at the output) because it clocks about 15 fF of
gates in the next cell.

The dynamic nodes of a TSPC flop hold their level by charge, and the later cells see clock phases
of up to 20 ns at the bottom of the ring's range. The following measures keep the count right at
low frequency and at every corner:

- The toggle flop takes its own state back from fo, two inverters after its output, so that the
  feedback moves only after ck is fully high.
- The delayed and mode flops take their inputs three inverters after the flop that drives them,
  which gives them hold time against the edge that changes those inputs.
- Every PMOS that isolates a floating node is 0.18 um long, which cuts its leakage at ff and
  125 °C by about 25 times.
- In the swallow stack, delayed, which switches while ck is high, is next to vss.
- The mode flop holds mo and not its complement, so its output is never high across an edge, and
  fb shows no dip.

The failures behind these measures are described in divider_toggle_feedback_race.rst,
divider_floating_nodes.rst and divider_hold_race.rst.

Results
-------

The figures below come from benches/divider.sp on the schematic. The tt, ss and ff columns were run
with the sign-off command. The two crossings were run with ngspice on a copy of the deck at the
kit's ss and ff sections with the temperature and supply shown. The block contains no resistor or
capacitor of the kit, so the resistor and capacitor corners do not apply to it.

The bench drives eight dividers, one for each N, from a 0 to vdd pulse with 80 ps edges through
200 ohm, with 10 fF on each fb. A ratio is read from the fb rising edges between input cycles 15
and 60, and a divider counts right when its ratio is within 0.05 of N. fb_high_ns is the shortest
fb pulse of the eight at 700 MHz, power_mw is taken at N = 14 and 700 MHz, and cin_ff is the charge
drawn from clk over a rising half cycle divided by vdd. f_max_mhz is the highest frequency of a
five-step bisection between 700 MHz and 5 GHz at which all eight count right, so it is a lower
bound within about 6%. miscounts_50mhz is the number of dividers that miscount at 50 MHz.

======================  ======  ======  ======  ================  =================
Figure                  tt      ss      ff      ss, -40 °C        ff, 125 °C, 1.71 V
======================  ======  ======  ======  ================  =================
ratio_n08 to ratio_n15  N       N       N       N                 N
fb_high_ns              1.359   1.348   1.377   1.320             1.374
power_mw                0.199   0.186   0.215   0.171             0.192
cin_ff                  1.87    1.89    1.89    1.73              1.98
f_max_mhz               3058    2249    3910    2249              3252
miscounts_50mhz         0       0       0       0                 0
======================  ======  ======  ======  ================  =================

At ff, 125 °C and 1.89 V the same bench gave the same ratios, f_max_mhz = 3910 and
miscounts_50mhz = 0. The first failing step of the bisection was 3252 MHz at tt, 2392 MHz at ss and
4158 MHz at ff.

Start-up
--------

The divider has no reset. One-transient copies of the bench at 700 MHz were started at tt, ss and
ff from four initial states of every flop node and every net between the cells (all low, all high,
and two random sets). In each of the 96 starts, every divider counted right from input cycle 15 on.
