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
* a tuning leg of three units on the tuning lines.

A stage therefore carries (2 + band) units of band current plus the tuning current. The band and
floor units take their gate lines (vnb, vpb) from a reference current set by the vgs of xnm1 across
27 resistor units. The tuning lines (vnt, vpt) come from a source-degenerated NMOS on 4 of the same
resistor units, through mirrors of two units into the three-unit tuning legs. Band step and tuning
span both scale as one over the sheet resistance, so the overlap of adjacent bands holds over the
corners. Both band lines pass through a 600 kΩ, 10 pF low-pass filter (27 kHz), which removes the
noise of the reference from the band current. The filters are bypassed while ``en`` is low or
``hold`` is high, so the lines have settled before the band search and stay settled through it.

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
     - tuning voltage, 0.5 V to vdd − 0.5 V, 24 to 43 fF
   * - band0 to band3
     - input
     - band code, band0 is the least significant bit
   * - ibias
     - input
     - 10 µA sourced by the bias block into an NMOS diode
   * - en
     - input
     - high runs the ring, low stops it with n1, n3, n5 low and n2, n4 high
   * - hold
     - input
     - high keeps the band line filters bypassed
   * - osc
     - output
     - ring output, to divider clk and clock_buffer osc

The vtune capacitance comes from an ac run at tt (scratch run of the schematic) and falls from
43 fF at 0.5 V to 24 fF at 1.3 V, because the degenerated input device follows its gate.

Operation
~~~~~~~~~

With ``en`` low every leg switch is open, the reference and the V-to-I are cut, and the nodes are
held by small reset devices. The ring then draws leakage only (2 nA at tt, 53 nA at ss). When ``en``
rises the reference starts within 320 ns, and with ``hold`` high the band lines settle within about
1 µs of that at the slowest corner (ss, −40 °C). A band step under ``hold`` settles to 0.01% within
20 ns. When ``hold`` falls the filters come in and the frequency moves by at most 0.15%. These
figures come from scratch runs of the schematic at vdd/2, enable runs at band 9 (tt, ss at 125 °C
and −40 °C, ff at −40 °C) and band steps from 8 to 9 (tt, ss at −40 °C).

Devices
~~~~~~~

.. list-table:: Device classes, currents at tt from an operating-point run of the schematic
   :header-rows: 1

   * - Device
     - W/L (µm)
     - Number
     - Current at tt
   * - inverter switches xnsw, xpsw
     - 12/0.15, 24/0.15
     - one pair a stage
     - 417 µA a side during an edge at 700 MHz
   * - tap inverter xntap, xptap
     - 1.5/0.15, 3/0.15
     - one pair a stage
     -
   * - NMOS unit
     - 1.0/0.35
     - 20 a stage, 1 in xnnr, 2 in xnvtd
     - 32.8 µA
   * - PMOS unit
     - 3.0/0.35
     - 20 a stage, 7 in the reference and tuning mirrors
     - 34.4 µA
   * - drain switches, per unit
     - 0.7/0.15 (NMOS), 1.5/0.15 (PMOS)
     - one a leg
     -
   * - tuning leg, three units
     - as the units
     - one a side a stage
     - 23, 80 and 162 µA at vtune 0.5, 0.9 and 1.3 V
   * - xnm1, reference device
     - 0.42/0.5
     - 1
     - 20 µA, twice ibias
   * - xrref, xrdeg, resistor unit
     - 1.41/4.2 res_high_po, about 1.25 kΩ
     - 27 and 4
     - 32 µA in xrref
   * - xnvt, V-to-I
     - 20/0.5
     - 1
     - 1 to 94 µA over the window, with 12 µA of bleed beside it
   * - band line filters
     - 0.35/600 res_high_po and 12 gates of 10/10
     - one a line
     -
   * - vnb bypass gate
     - 20/0.15 both devices
     - 1
     -
   * - xccomp, reference loop
     - 40/50 MIM, 4 pF
     - 1
     -

Band plan
~~~~~~~~~

.. list-table:: Band plan figures, ring bench run by signoff sim at each corner, schematic with junctions and ``cw_`` loads
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - f_low_mhz (band 0, vtune 0.5 V)
     - 146
     - 140
     - 160
   * - f_high_mhz (band 15, vtune vdd − 0.5 V)
     - 1098
     - 930
     - 1364
   * - f_b00_mid_mhz (band 0, vdd/2)
     - 230
     - 202
     - 271
   * - f_b15_mid_mhz (band 15, vdd/2)
     - 1037
     - 898
     - 1260
   * - worst overlap_pct
     - 56.9
     - 39.6
     - 64.5
   * - tuning_monotonic
     - 1
     - 1
     - 1
   * - band_700 and vtune_700
     - 9, 0.78 V
     - 10, 1.02 V
     - 7, 0.86 V
   * - Kvco near 700 MHz (50 mV above vtune_700)
     - 216 MHz/V
     - 114 MHz/V
     - 323 MHz/V
   * - Kvco of band_700, window average
     - 181 MHz/V
     - 121 MHz/V
     - 256 MHz/V
   * - power_mw at 700 MHz
     - 1.42
     - 1.43
     - 1.63

Band 15 reaches 898 MHz at vdd/2 at ss, against at least 800 MHz, and band 0 stays at 271 MHz at
vdd/2 at ff, against at most 350 MHz. At tt, 700 MHz lies in band 9 at vtune = 0.78 V, where the
ring draws 1.42 mW with its reference and V-to-I.

.. csv-table:: Band frequencies in MHz at vtune 0.5 V, vdd/2 and vdd − 0.5 V, ring bench run by signoff sim, schematic
   :header: "Band", "tt 0.5", "tt 0.9", "tt 1.3", "ss 0.5", "ss 0.855", "ss 1.21", "ff 0.5", "ff 0.945", "ff 1.39"

   0, 146, 230, 325, 140, 202, 265, 160, 271, 408
   1, 200, 284, 377, 189, 250, 310, 221, 332, 468
   2, 256, 338, 428, 239, 298, 356, 284, 394, 527
   3, 311, 392, 480, 289, 345, 402, 348, 457, 589
   4, 368, 447, 533, 340, 395, 449, 414, 522, 653
   5, 424, 501, 586, 389, 443, 495, 480, 587, 716
   6, 481, 556, 638, 439, 491, 541, 547, 653, 779
   7, 538, 611, 691, 488, 538, 586, 616, 719, 844
   8, 595, 667, 744, 540, 588, 634, 686, 788, 910
   9, 651, 721, 796, 588, 634, 678, 756, 855, 975
   10, 708, 775, 848, 636, 680, 722, 825, 923, 1041
   11, 763, 829, 899, 683, 725, 764, 895, 990, 1106
   12, 819, 882, 950, 730, 771, 808, 966, 1060, 1171
   13, 874, 934, 1000, 775, 814, 850, 1036, 1126, 1236
   14, 927, 986, 1050, 820, 857, 891, 1106, 1193, 1300
   15, 980, 1037, 1098, 863, 898, 930, 1175, 1260, 1364

The crossings and the hot typical corner were run once in the same way, outside CI.

.. list-table:: Crossings and tt at 125 °C, ring bench run by signoff sim, schematic
   :header-rows: 1

   * - Figure
     - ss, −40 °C, 1.71 V
     - ff, 125 °C, 1.71 V
     - tt, 125 °C
   * - f_low_mhz
     - 131
     - 155
     - 141
   * - f_high_mhz
     - 838
     - 1189
     - 1117
   * - f_b00_mid_mhz
     - 178
     - 244
     - 225
   * - f_b15_mid_mhz
     - 791
     - 1140
     - 1068
   * - worst overlap_pct
     - 53.6
     - 46.4
     - 47.2
   * - tuning_monotonic
     - 1
     - 1
     - 1
   * - band_700 and vtune_700
     - 13, 0.68 V
     - 8, 0.74 V
     - 9, 0.74 V
   * - Kvco near 700 MHz
     - 129 MHz/V
     - 244 MHz/V
     - 202 MHz/V

The slow and cold crossing is the slowest case of the ring. The unit current at ss is nearly the
same when cold (30.9 µA at −40 °C, 30.6 µA at 125 °C), while the ring and the V-to-I give less
frequency for it.

Temperature drift
~~~~~~~~~~~~~~~~~

At tt the loop may lock at −40 °C and the chip then heat to 125 °C with the band frozen, or the
other way round. The drift bench (signoff sim at tt, schematic) chooses band 9 at both extremes. At
the other extreme, 700 MHz lies 6.2% of 700 MHz inside the window of the band chosen cold and 9.8%
inside that of the band chosen hot, so drift_margin_pct is 6.2. Band 9 at vdd/2 runs at 692.6 MHz at
−40 °C and 728.3 MHz at 125 °C, a drift of +304 ppm/°C.

The unit current changes by −2.7% from −40 °C to 125 °C (32.9 µA to 32.1 µA at tt). It stays flat
because xnm1 runs at about 48 µA/µm, where its vgs rises with temperature nearly as fast as the
resistor does.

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

where I is the starved current of one side during an edge, Vov the overdrive of the starving units
(2I/gm, mean of NMOS and PMOS), Vsw the swing and γ ≈ 1. The load capacitance enters through the
current needed for a given frequency. The current was raised until the gates took about a fifth of
the share, within the 2.0 mW budget. The table holds the hand estimate at 700 MHz, with the band and
vtune of the ring bench at each corner and the unit currents and overdrives of an operating-point
run of the schematic.

.. list-table:: Gate-level κ at 700 MHz, hand estimate from the step 3 expression
   :header-rows: 1

   * - Quantity
     - tt, 25 °C
     - ss, 125 °C
     - ff, −40 °C
   * - band and vtune
     - 9, 0.78 V
     - 10, 1.02 V
     - 7, 0.86 V
   * - starved current I
     - 417 µA
     - 464 µA
     - 402 µA
   * - unit overdrive Vov (NMOS, PMOS)
     - 0.35 V, 0.36 V
     - 0.42 V, 0.41 V
     - 0.30 V, 0.33 V
   * - swing Vsw
     - 1.8 V
     - 1.71 V
     - 1.89 V
   * - κ
     - 1.10×10⁻⁸ √s
     - 1.13×10⁻⁸ √s
     - 1.05×10⁻⁸ √s
   * - L(1 MHz) at 700 MHz
     - −102.3 dBc/Hz
     - −102.1 dBc/Hz
     - −102.7 dBc/Hz

Step 4 sets the centre frequency last, with the band code.

What changed in SKY130
~~~~~~~~~~~~~~~~~~~~~~

A SKY130 ring moves by a factor of 2 to 2.5 between ss at 125 °C and 1.71 V and ff at −40 °C and
1.89 V, so vtune alone cannot cover 400 to 700 MHz. The centre frequency of step 4 is therefore a
4-bit band code beside the control voltage, and the band plan is set at the corners. Band 15 at
vdd/2 must reach at least 800 MHz at ss, and band 0 at vdd/2 must stay at or below 350 MHz at ff,
which leaves about 15% for the extracted layout at both ends.

Further changes come from the kit:

* The legs hang on the inverter's source nodes, and their channel and junction charge is shared
  with the output at every edge. Long legs put the ring into a fast state that the current no
  longer sets, which opened gaps between the upper bands at ss and stopped the tuning at tt and
  125 °C. The units are therefore 0.35 µm long at about 33 µA, the drain switches are minimum
  length, and the inverter grows with the current (ring_charge_sharing.rst).
* The long PMOS devices need a vsg of 1.1 to 1.4 V, so no node can sit under a PMOS diode and
  still carry a degeneration voltage. The tuning mirror is held up by a level shifter, and the
  reference senses a vgs with a gain stage instead of a follower (ring_pmos_headroom.rst).
* The reference voltage is the vgs of xnm1 at about 48 µA/µm, which rises with temperature nearly
  as fast as res_high_po, so the band current is flat over temperature. xnm1 takes a fixed current
  from ibias, because fed from the loop it let the reference latch (ring_reference_latch.rst), and
  ref_b carries 4 pF to keep the loop stable without the filter capacitors
  (ring_reference_oscillation.rst).
* vnb sits near 1 V, where a small transmission gate hardly conducts at ss and −40 °C. The vnb
  bypass is 20 µm wide on both devices (ring_band_line_bypass.rst).

The gain near 700 MHz spreads from 114 MHz/V at ss to 323 MHz/V at ff, because the V-to-I follows
the sheet resistance and the window, and the ring's frequency per unit of current differs between
corners. The loop must be designed for that spread.

Verification
~~~~~~~~~~~~

The ring bench (benches/ring.sp) loads ``osc`` with the real clock_buffer (into 200 fF) and divider
(N = 14), drives the band bits through 200 ohm and vtune from a source through 6 kohm, and holds
``en`` high and ``hold`` low. For every band it measures the frequency on ``osc`` at vtune = 0.5 V,
vdd/2 and vdd − 0.5 V, over four cycles from the second rising edge after an initial-condition kick,
at 50 steps a cycle. It prints the table as f_bBB_lo_mhz, f_bBB_mid_mhz and f_bBB_hi_mhz,
f_low_mhz, f_high_mhz, tuning_monotonic (1 when every band rises from its low point through its
middle point to its high point) and the 15 values of overlap_pct. The overlap of band b is
100 (f_top(b) − f_bottom(b + 1))/(f_top(b) − f_bottom(b)), with f_bottom at vtune = 0.5 V and
f_top at vtune = vdd − 0.5 V. It then chooses band_700 as the band whose vdd/2 point is closest to
700 MHz, interpolates vtune_700, and measures power_mw on the ring's own supply and
kvco_700_mhz_per_v over 50 mV above that point. A corner takes 1.5 to 4 minutes on one core.

The drift bench (benches/ring_drift.sp) sets its own temperatures, −40 °C and 125 °C. At each it
searches the band at vdd/2 as the controller does, binary over four bits and then against the
upper neighbour, and then measures the window of that band at the other temperature. It prints
drift_margin_pct, the worse of the two distances of 700 MHz inside the window as a share of
700 MHz (negative outside), and drift_ppm_per_c at the cold band and vdd/2.
