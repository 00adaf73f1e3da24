lulring datasheet
=================

Ring oscillator (ring_vco)
--------------------------

The oscillator is a five-stage current-starved inverter ring. Every stage node drives one identical
tap inverter, and the tap of the fifth stage is ``osc``, which drives the divider clock and the
clock buffer. Each stage is starved on both sides by legs of repeated unit devices, hung below the
inverter switches and switched on their drain side:

* a floor leg of two units,
* four band legs of 1, 2, 4 and 8 units, selected by ``band0`` to ``band3``,
* a tuning leg of three units on the tuning line, and a tuning companion of about half a unit
  beside every band unit.

The band and floor units take their gate lines from a reference current set by the Vgs of a
sensing device across 28 resistor units. The tuning lines come from a source-degenerated NMOS on
7 of the same resistor units, so the band step and the tuning span scale together with the sheet
resistance. Both band lines pass through a 600 kohm, 10 pF low-pass filter (27 kHz), which removes
the noise of the reference from about 90% of the stage current. The filter resistors are bypassed
while ``en`` is low or ``hold`` is high, so the lines have settled before the band search and stay
there through it. The filter comes in when the loop is released.

Ports
~~~~~

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - vdd, vss
     - supply
     - 1.8 V ±5%
   * - vtune
     - input
     - tuning voltage, 0.5 V to vdd - 0.5 V
   * - band0 to band3
     - input
     - band code, band0 is the least significant bit
   * - ibias
     - input
     - 10 uA sourced by the bias block into an NMOS diode, starts the reference
   * - en
     - input
     - high runs the ring, low stops it with n1, n3, n5 low and n2, n4 high
   * - hold
     - input
     - high keeps the band line filters bypassed
   * - osc
     - output
     - ring output, to divider clk and clock_buffer osc

With ``en`` low every leg switch is open, the reference loop is held off and the V-to-I branch is
cut, so the stages carry leakage only and the nodes are held by small reset devices.

Design by the κ procedure
~~~~~~~~~~~~~~~~~~~~~~~~~

The ring follows the κ procedure of J. A. McNeill and D. S. Ricketts, *The Designer's Guide to
Jitter in Ring Oscillators* (Springer, 2009), Chapter 8, steps 1 to 4.

Step 1 refers the jitter goal to κ. The ring's share of the 15 ps limit is κ ≤ 2.5×10⁻⁸ √s at
the worst corner, from σ = κ/√(4π fc) with fc as low as 1.2 MHz and with peaking, after shares for
the pump, the resistors, the bias mirrors and flicker. With L(Δf) = f0² κ²/Δf² this is
L(1 MHz) = −95.1 dBc/Hz at 700 MHz.

Step 2 takes the same figure as the gate-level κ, because κ does not depend on the number of
stages (Chapter 6).

Step 3 sizes the gate. The expression used here adds the thermal noise of the starving devices,
integrated over the transition, to the kT/C noise of the node at the start of the transition:

   κ² ≈ (2kT/I)·(2γ/Vov + 1/Vsw)

where I is the starved current of one side during an edge, Vov the overdrive of the starving units,
Vsw the swing and γ ≈ 1. The load capacitance enters only through the current needed for a given
frequency (I ≈ 5 f C Vsw). The table holds the hand estimate for the design at 700 MHz.

.. list-table:: Gate-level κ, hand estimate from the step 3 expression
   :header-rows: 1

   * - Quantity
     - tt, 25 °C
     - ss, 125 °C
   * - starved current I at 700 MHz
     - 150 uA
     - 150 uA
   * - unit overdrive Vov (NMOS, PMOS)
     - 0.27 V, 0.18 V
     - 0.30 V, 0.20 V
   * - swing Vsw
     - 1.8 V
     - 1.71 V
   * - κ
     - 2.3×10⁻⁸ √s
     - 2.5×10⁻⁸ √s
   * - L(1 MHz) at 700 MHz
     - −95.8 dBc/Hz
     - −95.1 dBc/Hz

The gates alone use the whole ring share at ss, so the present sizing does not yet leave room for
the V-to-I, the tuning mirrors and flicker. The ring draws 0.72 mW at 700 MHz at tt (ring bench,
tt, schematic), against 2.0 mW, and the stage current can be doubled within the budget by scaling
every stage device and halving both resistor strings, which keeps the band plan. That scaling has
not been made or simulated yet.

Step 4 sets the centre frequency last, with the band code.

What changed in SKY130
~~~~~~~~~~~~~~~~~~~~~~

A SKY130 ring moves by a factor of 2 to 2.5 between ss at 125 °C and 1.71 V and ff at −40 °C and
1.89 V, so vtune alone cannot cover 400 to 700 MHz. The centre frequency of step 4 is therefore a
4-bit band code beside the control voltage, and the band plan is set at the corners. Band 15 at
vdd/2 must reach at least 800 MHz at ss, and band 0 at vdd/2 must stay at or below 350 MHz at ff,
which leaves about 15% for the extracted layout at both ends.

Three further changes come from the kit:

* The inverter switches use the minimum length of 0.15 um, because the ring reaches 800 MHz at ss
  only with it. The starving units use 0.5 um and the NMOS drain switches 0.3 um.
* The long PMOS devices need about 1.1 to 1.3 V of |Vgs|, so no node can sit under a PMOS diode
  and still carry a degeneration voltage. The tuning mirror is held up by a level shifter, and the
  reference senses a Vgs with a gain stage instead of a follower.
* Charge shared from the drains of the switched legs makes a band step worth more than the same
  current from vtune, increasingly so at high codes. The tuning companions beside every band unit
  keep the overlap of adjacent bands near half a span.

The reference voltage is the Vgs of xnm1 at about 3 uA per square. Its negative temperature slope,
together with the positive slope of the resistors, gives a band current that falls with
temperature, against a ring that runs faster when hot at constant current.

Band plan
~~~~~~~~~

.. list-table:: Band plan, ring bench, schematic with junctions and cw_ loads
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - f_low_mhz (band 0, vtune 0.5 V)
     - 107
     - pending
     - pending
   * - f_high_mhz (band 15, vtune vdd − 0.5 V)
     - 1409
     - pending
     - pending
   * - worst overlap_pct
     - 31
     - pending
     - pending
   * - band containing 700 MHz
     - 7
     - pending
     - pending
   * - Kvco of that band, window average
     - 206 MHz/V
     - pending
     - pending

.. list-table:: Band frequencies at tt (ring bench, tt, schematic), MHz
   :header-rows: 1

   * - Band
     - vtune 0.5 V
     - vtune 1.3 V
   * - 0
     - 107
     - 219
   * - 1
     - 160
     - 292
   * - 2
     - 219
     - 370
   * - 3
     - 286
     - 452
   * - 4
     - 362
     - 539
   * - 5
     - 446
     - 626
   * - 6
     - 539
     - 713
   * - 7
     - 635
     - 801
   * - 8
     - 737
     - 891
   * - 9
     - 832
     - 973
   * - 10
     - 923
     - 1053
   * - 11
     - 1008
     - 1130
   * - 12
     - 1092
     - 1208
   * - 13
     - 1167
     - 1277
   * - 14
     - 1240
     - 1345
   * - 15
     - 1306
     - 1409

The ss and ff columns are pending: their ring bench runs had not finished when this section was
written. Power at 700 MHz at tt is 0.72 mW for the ring alone, with its bias lines (ring bench, tt,
schematic).

Verification
~~~~~~~~~~~~

The ring bench (benches/ring.sp) loads ``osc`` with the real clock_buffer (into 200 fF) and divider
(N = 14), drives the band bits through 200 ohm and vtune from a source through 6 kohm, and measures
the frequency on ``osc`` over four cycles after an initial-condition kick, at 50 steps a cycle. It
prints every band edge as f_bBB_lo_mhz and f_bBB_hi_mhz, f_low_mhz, f_high_mhz, the 15 values of
overlap_pct, the band and vtune nearest 700 MHz, and power_mw there. The overlap of band b is
100 (f_top(b) − f_bottom(b + 1))/(f_top(b) − f_bottom(b)), with f_bottom at vtune = 0.5 V and
f_top at vtune = vdd − 0.5 V.

The drift bench (benches/ring_drift.sp) picks, at −40 °C, the band closest to 700 MHz at vdd/2 and
measures its window at 125 °C, and the other way round. It prints drift_margin_pct, the worse of
the two distances of 700 MHz inside the window as a share of 700 MHz (negative outside), and
drift_ppm_per_c at the cold band and vdd/2.
