lulring datasheet
=================

lulring is an integer-N charge-pump PLL that multiplies a 50 MHz reference by N = 8 to 14 and
drives 400 to 700 MHz into a 200 fF clock spine. A NAND-based tri-state detector drives a
current-steering charge pump into a passive third-order filter, which tunes a five-stage
current-starved ring. A Vaucher divider of TSPC 2/3 cells closes the loop, and a tapered buffer
drives the spine. A beta-multiplier bias feeds the ring, and a voltage-over-resistor reference
matched to the filter's R1 feeds the pump. The ring's range is set by a 4-bit band code, which the
control logic chooses by a binary search while the filter is precharged, because a SKY130 ring
moves by a factor of 2 to 2.5 over the corners. The control logic then sets the pump code from the
band step it has measured, which holds the loop bandwidth over process, temperature and N.

The ring is drawn in Magic, and the benches that hold it simulate its extracted netlist
(capacitance only) with the other blocks as their schematics (the SPICE netlists of ip/, with
junction areas and estimated wire loads, simulated in ngspice with the kit's models). Every figure
in this datasheet comes from the extracted ring, from the schematic or from the real-number model
fitted to them, and says which.
Each figure names the run that made it. ``signoff sim`` runs are the sign-off command's own runs of
a bench at one corner. Runs called scratch runs were made by hand on the same netlists and are not
repeated by CI.

Loop
----

.. list-table::
   :header-rows: 1

   * - Parameter
     - Value
     - Source
   * - Reference
     - 50 MHz
     -
   * - Division ratio N
     - 8 to 14 (the divider counts 8 to 15)
     -
   * - Tuning window
     - 0.5 V to vdd − 0.5 V on vtune
     -
   * - Oscillator gain near 700 MHz
     - 229 to 785 MHz/V, at the band and vtune that the controller chooses for 700 MHz
     - ring bench, extracted ring, CI run of 19e2b13 at each corner, −40 and 125 °C
   * - Pump current
     - icp × 2.17 µA at tt, icp = round(15.375 N / STEP) set by the controller from the 256-cycle band step (17.4 µA at icp = 8, tt)
     - pfdcp_dc bench, CI run of 19e2b13 at tt
   * - R1, C1, C2
     - 20.57 kΩ, 28.13 pF, 0.310 pF at tt
     - filter_ac bench, ``signoff sim`` at tt
   * - R3, C3
     - 5.98 kΩ, 0.060 pF at tt, plus the ring's input on vtune (Ring oscillator, Ports)
     - filter_ac bench

On the extracted ring the oscillator gain near 700 MHz spreads by a factor of 3.4 over the
corners and temperatures, and the controller's pump code, set from the band step, takes out most
of it (doc/notes/loop_gain_drawn_ring.rst). The bandwidth and phase margin over corners and N
are in Loop gain over corners, from the model.

Ports of pll_core
~~~~~~~~~~~~~~~~~

ip/pll_core.spice connects the blocks and their estimated wire loads. It is not a sign-off cell.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - vdd, vss
     - supply
     - 1.8 V ±5%
   * - pd
     - input
     - powers the bias down while high
   * - ref_clk
     - input
     - 50 MHz reference
   * - hold, hold_b
     - input
     - precharge and band search while hold is high: the filter is tied to vdd/2, the pump is
       parked, the pfd is held in reset and the ring's band line filters are bypassed
   * - vco_en
     - input
     - runs the ring while high
   * - band0 to band3
     - input
     - band code
   * - icp0 to icp3
     - input
     - pump code, 2.17 µA a step at tt
   * - n0 to n2
     - input
     - N − 8
   * - clk_out
     - output
     - clock spine, 200 fF
   * - fb_clk
     - output
     - divided clock, for the lock detector's counter
   * - ibias_amp
     - output
     - spare 10 µA from the bias, may be left open

Operation
~~~~~~~~~

The control logic lowers pd, waits 50 reference cycles for the bias, raises vco_en and holds hold
high for 100 cycles of precharge and for the band search. The ring's band lines settle while hold
keeps their filters bypassed. The start deck (benches/ring_start.sp) follows this sequence from pd
falling and finds the ring within 0.08% of its settled frequency at the start of the first count
at every corner (767.11 MHz against 767.68 MHz at tt, and −0.075%, −0.079% and −0.074% at tt, ss
and ff, extracted ring, from the clean-clone CI run of revision 46eddc8). The deck runs the interval with
the ring stopped as its own transient at a 1 ns step and starts the running ring from the state it
ends with (doc/notes/ring_start_seam.rst). The settled run holds the ring's nodes at their stopped
levels in its operating point, and pins them there through 1 Ω in the ``op`` that gives its held
nodes, because from the ring's metastable point both failed to converge at ss with some orderings
of the extracted netlist. ``make layout`` writes the extracted capacitors in a fixed order, so every
build of the layout gives the same netlist (doc/notes/ring_start_extraction_order.rst). hold falls
on a reference edge, which releases the pfd, the pump and the ring's filters together and closes
the loop.

Closed loop at the typical corner
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The loop bench (benches/loop.py, ``python3 -m benches.loop``) runs the whole loop on transistors,
the ring on its extracted netlist and the other blocks as schematics, at N = 14 unless
``--ratio N`` (8 to 14) asks for another. It first finds the band that the controller would
choose for 50 MHz × N, the closer of the searched band and its upper neighbour at vdd/2, and the
band step between those two in the controller's 256-cycle counts, from which it takes the pump
code as the controller does. Two more runs of the ring find the vtune at which that band gives
the output frequency. The closed-loop run starts from the operating point with hold high, the
pump parked and the pfd in reset, and the filter at that vtune: its precharge switches are held
open and a bench source sets its level through 10 MΩ, which moves the static phase error by under
0.1 ps. hold falls on the reference's falling edge before the first compared rising edge, which
leads the divider's edge by 1.5 ns. The loop settles for settle_cycles reference cycles and holds
20, over which the phase error, the reference spur and the power are measured. settle_cycles is
the first cycle from which the linear loop of model/loop.py, at the preset band, code and vtune
of the bench's own fit, keeps the 1.5 ns start within 5 ps (doc/notes/loop_settling_tail.rst).
After the held cycles the reference is delayed by 0.25 ns for fit_cycles cycles, 20 or as many as
the linear loop needs to bring that step within 10%. The whole run steps at most 28 ps, 51 points
a cycle at 700 MHz. The reference comes through 200 Ω with 100 ps edges, and the control inputs
through 200 Ω.

Before the transistor run the bench fits what the settling and the comparison use, at the same
corner: the pump table, the detector, the filter, the precharge and bias start, and the preset
band at the vtune grid points from one under the pair around the preset to 0.3 V over it, with
the divider delay at the run's N. Its fit file declares that band alone, and the Python reader
and model_fit.sv both refuse a lookup of any other band. The model then starts from the
transistors' state one oscillator cycle before the first feedback edge after the release (band,
code, vctrl, the C1 plate and vtune, and the time to the next reference edge) and runs the same
start. model_error_pct is the largest difference of the two responses over the settling and held
cycles, each taken from its own mean over the last five held cycles, as a share of the start
error from that mean (doc/notes/loop_start_comparison.rst).

The response to the 0.25 ns step gives the transistor loop's own bandwidth. The linear loop of
the bench's fit, with the gain as its one free parameter, is fitted to that response by least
squares from the mean of the last five held cycles. loop_gain_ratio is the fitted factor,
transistor_bandwidth_mhz the scaled loop's unity-gain frequency, bandwidth_ratio its ratio to
bandwidth_mhz, and gain_fit_error_pct the largest residual as a share of the step. The linear
loop takes the detector as a delay of half a period plus 1 ns, while the transistors correct
more of the step in its first cycle and overshoot more, so the residual is 9 to 23% and the
factor is good to about as much (doc/notes/transistor_bandwidth_ss.rst).

A noiseless run has a numerical floor under which its spur means nothing. The spur of a ring
that nothing modulates, read over 20 reference cycles at the loop's time step, is −67.8 dBc at
28 ps and −57.3 dBc at 40 ps (``python3 -m benches.loop --floor`` at tt, once, outside CI). spur_dbc
is printed as that floor where the spur read in the held window lies under it, and spur_raw_dbc
keeps the reading.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss
     - ff
   * - start_error_ps, phase error at the first compared edge
     - at least 1000
     - 1503
     - 1484
     - 1517
   * - lock_error_ps, largest phase error over the 20 held cycles
     - at most 150
     - 2.6
     - 3.6
     - 19.8
   * - held_mean_ps, mean phase error over the held cycles
     - 
     - 2.2
     - 2.6
     - 18.2
   * - tail_ps, the linear loop's start error left in the held cycles
     - 
     - 4.9
     - 4.9
     - 4.7
   * - settle_cycles, settling length chosen
     - 
     - 105
     - 134
     - 82
   * - settle_us, from the first compared edge to the last excursion over 150 ps
     - 
     - 0.16
     - 0.54
     - 0.16
   * - bandwidth_mhz, linear loop at the preset
     - 
     - 1.87
     - 1.79
     - 1.83
   * - phase_margin_deg, linear loop at the preset
     - 
     - 66.4
     - 66.7
     - 65.4
   * - loop_gain_ratio, fitted factor on the linear loop's gain
     - 
     - 1.18
     - 1.11
     - 1.15
   * - transistor_bandwidth_mhz, unity-gain frequency of the fitted loop
     - 1.2 to 3.5
     - 2.20
     - 1.98
     - 2.09
   * - gain_fit_error_pct, largest residual of the fit, share of the 0.25 ns step
     - 
     - 15.9
     - 12.6
     - 17.6
   * - fit_cycles, cycles after the 0.25 ns step
     - 
     - 22
     - 20
     - 26
   * - spur_raw_dbc, reference spur at clk_out over the held cycles
     - at most −35
     - −69.4
     - −77.9
     - −68.0
   * - spur_dbc, as judged (the floor where the reading lies under it)
     - at most −35
     - −67.8
     - −67.8
     - −67.8
   * - power_mw, all blocks at 700 MHz with the spine
     - at most 9 at tt (stretch 6)
     - 3.03
     - 2.72
     - 3.41
   * - model_error_pct, model against transistors over the start
     - at most 20
     - 5.3
     - 9.6
     - 8.6
   * - band
     - 
     - 6
     - 11
     - 3
   * - band_step_counts, the controller's STEP over 256 cycles
     - 
     - 26
     - 16
     - 40
   * - pump_code
     - 
     - 8
     - 13
     - 5
   * - start_offset_ppm, band at vdd/2 against 700 MHz
     - 
     - −19016
     - 11436
     - −27417
   * - preset_vtune_v
     - 
     - 0.928
     - 0.823
     - 0.970
   * - loop_cpu_s, ngspice's own analysis time of the closed loop
     - 
     - 1038
     - 1076
     - 1055
   * - wall_s, the bench's wall time
     - 66 min time-out
     - 1374
     - 1422
     - 1388

These come from the loop bench in the clean-clone CI run of revision 19e2b13 (``signoff run
signoff/lulring.toml``), extracted ring, other blocks schematic, N = 14. Each corner runs at its
own temperature and supply: tt at 25 °C and 1.8 V, ss at 125 °C and 1.71 V, ff at −40 °C and
1.89 V. One corner alone runs as ``signoff sim signoff/lulring.toml loop --corner C``, and tt is
``make``. The band step is 16 counts at ss and 40 at ff, and the pump code of 13 and 5 that the
controller sets from it holds the preset's unity-gain frequency within 1.79 to 1.87 MHz over the
three corners. The times are from that CI run, where other benches shared the machine, and move
from run to run.

Of the held error, the settling leaves at most 5 ps of the start (tail_ps) at every corner, and
the rest is nearly constant over the 20 cycles (held_mean_ps). The detector and pump alone give
the static phase errors of the pfdcp rows below, which with a pump cell of 2.17 µA spread to
about 100 ps under mismatch. The held mean at ff, 18.2 ps, lies within the nominal pfdcp figures
there. The spur is taken from the timing of clk_out's rising edges over the 20 held cycles, as
the 50 MHz component of their phase, and at every corner the reading lies under the floor.
ngspice's devices are silent in transient, so this run says nothing about random jitter.

.. image:: lock_transient.png

The lock transient at tt (drawn by doc/plots.py's lock_transient from the loop bench of the
clean-clone CI run of 19e2b13, extracted ring): the phase error at each reference edge, and vtune
over the whole run, with the 0.25 ns step of the reference after 125 cycles (105 settling and 20
held).

The loop was closed on behavioural stand-ins first (benches/behavioural.spice), and the blocks were
put on transistors a few at a time. These were scratch runs of the same script at tt, on earlier
versions of the ring and the start. The first three used a vtune preset by initial condition in
place of the precharge, so their figures are not comparable with the last rows in every column.

.. list-table::
   :header-rows: 1

   * - Blocks on transistors
     - Ring
     - lock_error_ps
     - spur_dbc
     - power_mw
     - loop_cpu_s
   * - none
     - stand-in
     - 4.0
     - −81.3
     - 0.04
     - 5.9
   * - bias, loop_filter
     - stand-in
     - 2.8
     - −93.0
     - 0.06
     - 53
   * - and pfd, charge_pump
     - stand-in
     - 12.2
     - −83.6
     - 0.24
     - 335
   * - and divider, clock_buffer
     - stand-in
     - 4.1
     - −76.4
     - 1.20
     - 734
   * - all seven
     - first pass
     - 18.5
     - −66.2
     - 1.94
     - 922
   * - all seven
     - final
     - 10.5
     - −70.1
     - 2.66
     - 638

Loop gain over corners
----------------------

The unity-gain frequency goes as Icp·R1·Kvco/N. Icp·R1 follows only the vgs of the pump's
reference, and the controller sets the code from the band step it measures, which follows the
ring's frequency per unit current as the average gain of a band does
(doc/notes/loop_gain_spread.rst). With seven tuning units a band spans several band steps over
the window, so the lock point half a band step from vdd/2 lies in the straight part of its curve,
and a code set from the band step leaves the unity-gain frequency spread by a factor of 2.2 over
every N and condition. R1 and C2 are set for 1.3 times the first plan's loop gain, and ICP_SCALE
is 123, chosen so that both ends of that spread keep room to the limits. The table gives the
unity-gain frequency and the phase margin for each N at the band, code and vtune at which the
model locks from reset, with the band search and the count errors of the controller's own counts.
They come from the model bench in one run of ``bash .ci/run`` on a clean clone of revision 19e2b13
(``signoff run
signoff/lulring.toml``), model fitted at the corner to the extracted ring. The bench fits every
block at that corner and temperature, the ring on its extracted netlist and the other blocks as
schematics, and keeps the corner's supply and resistor and capacitor corner at both temperatures.
One condition alone runs as ``signoff sim signoff/lulring.toml model --corner C --at temp=T``.

.. list-table:: Unity-gain frequency (MHz) and phase margin (°) with the step as measured, the frequency with the step a count high and a count low, and band, code and locked vtune, model bench, model fitted at the corner to the extracted ring
   :header-rows: 1

   * - N
     - tt, −40 °C
     - tt, 125 °C
     - ss, −40 °C
     - ss, 125 °C
     - ff, −40 °C
     - ff, 125 °C
   * - 8
     - 2.03, 65.8°; 2.03 high, 2.03 low (band 0, step 32, code 4, 0.92 V)
     - 2.69, 62.0°; 2.69 high, 2.69 low (band 0, step 34, code 4, 0.90 V)
     - 1.58, 67.8°; 1.58 high, 1.89 low (band 2, step 23, code 5, 0.89 V)
     - 2.00, 65.4°; 2.00 high, 2.00 low (band 1, step 26, code 5, 0.90 V)
     - 2.41, 64.0°; 2.41 high, 2.41 low (band 0, step 42, code 3, 0.85 V)
     - 3.12, 60.7°; 3.12 high, 3.12 low (band 0, step 43, code 3, 0.89 V)
   * - 9
     - 1.74, 66.8°; 1.74 high, 1.74 low (band 1, step 32, code 4, 0.92 V)
     - 2.28, 64.5°; 2.28 high, 2.28 low (band 1, step 34, code 4, 0.90 V)
     - 1.53, 68.0°; 1.53 high, 1.53 low (band 4, step 24, code 6, 0.83 V)
     - 2.08, 64.9°; 2.08 high, 2.08 low (band 3, step 24, code 6, 0.84 V)
     - 2.07, 65.0°; 2.07 high, 2.07 low (band 0, step 42, code 3, 0.90 V)
     - 2.63, 63.1°; 2.63 high, 2.63 low (band 0, step 43, code 3, 0.94 V)
   * - 10
     - 1.87, 66.4°; 1.87 high, 1.87 low (band 2, step 30, code 5, 0.92 V)
     - 2.42, 63.7°; 2.42 high, 2.42 low (band 2, step 33, code 5, 0.89 V)
     - 1.52, 68.1°; 1.52 high, 1.73 low (band 5, step 21, code 7, 0.88 V)
     - 1.94, 65.8°; 1.94 high, 2.20 low (band 4, step 21, code 7, 0.87 V)
     - 2.35, 64.2°; 2.35 high, 2.35 low (band 0, step 42, code 4, 0.96 V)
     - 2.86, 62.0°; 2.17 high, 2.86 low (band 0, step 43, code 4, 0.99 V)
   * - 11
     - 1.62, 67.1°; 1.62 high, 1.94 low (band 3, step 31, code 5, 0.93 V)
     - 2.06, 65.6°; 2.06 high, 2.46 low (band 3, step 31, code 5, 0.89 V)
     - 1.45, 68.3°; 1.45 high, 1.62 low (band 7, step 20, code 8, 0.83 V)
     - 1.93, 65.9°; 1.70 high, 1.93 low (band 6, step 22, code 8, 0.82 V)
     - 2.09, 64.9°; 2.09 high, 2.09 low (band 1, step 42, code 4, 0.94 V)
     - 2.56, 63.5°; 2.56 high, 2.56 low (band 1, step 43, code 4, 0.97 V)
   * - 12
     - 1.96, 66.1°; 1.69 high, 1.96 low (band 4, step 28, code 7, 0.93 V)
     - 2.12, 65.4°; 2.12 high, 2.12 low (band 4, step 32, code 6, 0.89 V)
     - 1.56, 67.9°; 1.56 high, 1.71 low (band 8, step 18, code 10, 0.89 V)
     - 1.69, 67.2°; 1.51 high, 1.69 low (band 7, step 21, code 9, 0.88 V)
     - 1.88, 65.4°; 1.88 high, 2.32 low (band 2, step 42, code 4, 0.92 V)
     - 2.85, 62.1°; 2.85 high, 2.85 low (band 2, step 40, code 5, 0.95 V)
   * - 13
     - 1.74, 66.9°; 1.74 high, 1.74 low (band 6, step 29, code 7, 0.86 V)
     - 2.10, 65.4°; 2.10 high, 2.10 low (band 5, step 29, code 7, 0.90 V)
     - 1.56, 67.9°; 1.44 high, 1.56 low (band 10, step 17, code 12, 0.87 V)
     - 1.78, 66.7°; 1.78 high, 1.94 low (band 9, step 18, code 11, 0.84 V)
     - 2.08, 65.0°; 2.08 high, 2.08 low (band 3, step 40, code 5, 0.91 V)
     - 2.56, 63.5°; 2.56 high, 2.56 low (band 3, step 40, code 5, 0.94 V)
   * - 14
     - 1.74, 66.8°; 1.74 high, 1.95 low (band 7, step 26, code 8, 0.87 V)
     - 2.28, 64.5°; 2.03 high, 2.28 low (band 6, step 25, code 9, 0.92 V)
     - 1.43, 68.4°; 1.43 high, 1.53 low (band 12, step 16, code 13, 0.86 V)
     - 1.79, 66.7°; 1.79 high, 1.92 low (band 11, step 16, code 13, 0.82 V)
     - 2.18, 64.7°; 1.83 high, 2.18 low (band 3, step 39, code 6, 0.97 V)
     - 2.31, 64.6°; 2.31 high, 2.31 low (band 4, step 41, code 5, 0.92 V)

Over all six conditions, N = 8 to 14 and the three readings of the band step, the unity-gain
frequency lies within 1.426 to 3.123 MHz, against 1.2 to 3.5 MHz, and the margin within 60.7 to
68.4°, against at least 55°. A count either way moves the code by at most one step
(doc/notes/band_step_resolution.rst), and the codes run from 3 (ff, N = 8) to 13 (ss and 125 °C,
N = 14), so none reaches the top of 15. The lowest frequency is N = 14 at ss and −40 °C in band
12, 19% over the floor, and the highest N = 8 at ff and 125 °C in band 0 with code 3, 11% under
the ceiling, where one code is a third of the loop gain. The lock time from reset, band search and
the two 256-cycle counts of the band step included, is 21.86 to 22.50 µs, against 25 µs.

Jitter
------

ngspice has no periodic noise analysis and its devices are silent in transient, so the jitter is
an estimate from simulated device noise (model/jitter.py), made by the model bench at every
corner and temperature at 700 MHz, N = 14, at the band, code and vtune at which the model locks.
The ring's impulse sensitivity comes from 24 small charge kicks (and 4 of half the charge, which
show the kicks stay linear) on one stage node in one transient at 200 points a cycle. The noise
of every stage device comes from .noise with the stage nodes held at the voltages of 24 points of
the cycle. The white part is converted to κ through the impulse sensitivity, and the flicker part
is carried as its own 1/f³ term through the sensitivity's mean, as in J. A. McNeill and D. S.
Ricketts, *The Designer's Guide to Jitter in Ring Oscillators*, Chapters 5 to 7. The shared paths
that set the ring's current (the band-line filter resistors, the band and floor mirrors with their
reference, and the V-to-I with its tuning mirrors) come from .noise of each path referred to the
ring's frequency through the measured gains of its lines. The pump's output noise is weighted by
its duty, and the loop filter's resistors by their own transfer. The closed-loop phase noise of
every term is integrated from 10 kHz to 25 MHz.

The kicks and the gains of the lines are read on the extracted ring, but the noise of the ring's
own devices and of its shared paths is read on the schematic ring at the same band and vtune
(schematic_ring in model/jitter.py), because extraction renumbers the devices and .noise names
each source by its device. The figures below are therefore the device noise of the schematic ring
with the gain of the extracted ring.

.. list-table:: Integrated jitter in ps rms at 700 MHz, 10 kHz to 25 MHz, estimated from simulated device noise, model bench, model fitted at the corner to the extracted ring, device noise of the schematic ring
   :header-rows: 1

   * - Term
     - tt, −40 °C
     - tt, 125 °C
     - ss, −40 °C
     - ss, 125 °C
     - ff, −40 °C
     - ff, 125 °C
   * - ring, white
     - 2.08
     - 2.38
     - 1.92
     - 2.24
     - 2.10
     - 2.79
   * - ring, flicker
     - 3.40
     - 2.00
     - 2.75
     - 1.95
     - 3.50
     - 2.39
   * - band-line filter resistors
     - 1.42
     - 0.77
     - 1.33
     - 0.81
     - 1.08
     - 0.97
   * - bias and band mirrors
     - 2.46
     - 1.22
     - 2.43
     - 1.35
     - 1.77
     - 1.50
   * - V-to-I and tuning mirrors
     - 7.22
     - 6.22
     - 4.74
     - 4.40
     - 8.88
     - 9.49
   * - loop filter resistors
     - 2.04
     - 2.49
     - 1.21
     - 1.63
     - 2.78
     - 4.05
   * - charge pump
     - 1.37
     - 1.67
     - 0.93
     - 1.28
     - 1.59
     - 2.06
   * - total
     - 9.06
     - 7.71
     - 6.62
     - 5.91
     - 10.49
     - 11.29
   * - band, code and vtune at N = 14
     - 7, 8, 0.87 V
     - 6, 9, 0.92 V
     - 12, 13, 0.86 V
     - 11, 13, 0.82 V
     - 3, 6, 0.97 V
     - 4, 5, 0.92 V
   * - fc at N = 14 (MHz)
     - 1.74
     - 2.28
     - 1.43
     - 1.79
     - 2.18
     - 2.31
   * - κ of the whole ring (√s)
     - 2.16×10⁻⁸
     - 2.65×10⁻⁸
     - 1.34×10⁻⁸
     - 1.80×10⁻⁸
     - 2.90×10⁻⁸
     - 3.96×10⁻⁸
   * - L(1 MHz), free-running (dBc/Hz)
     - −91.6
     - −92.2
     - −95.8
     - −95.8
     - −88.7
     - −88.7
   * - 1/f³ corner (MHz)
     - 2.1
     - 0.7
     - 2.0
     - 0.6
     - 2.4
     - 0.7

These come from the model bench in the same run of ``bash .ci/run`` on a clean clone of revision
19e2b13 (``signoff run signoff/lulring.toml``). Over the six conditions the worst estimate is
11.29 ps at ff, 125 °C, against 15 ps (stretch 12 ps). The V-to-I and tuning mirrors are the
largest term at every condition, 4.40 to 9.49 ps: the seven-unit legs carry the shared tuning
path's noise at 7/3 of its former gain, and the replica adds the noise of its own device, its
resistors and its mirror, referred to vdd/2. On the ring with three tuning units the same bench
gave 3.04 to 4.19 ps, with the ring's flicker the largest term (doc/notes/band_hold_drift.rst). The
shared tuning path is three times a unit's length for its flicker
(doc/notes/tuning_path_flicker.rst). The estimate with the loop forced to the 1.2 MHz bandwidth
floor has not been run on the extracted ring.

.. image:: phase_noise.png

Closed-loop phase noise by source at ff, 125 °C, the worst of the six conditions (drawn by
doc/phase_noise.py from the model bench's phase_noise.txt in the CI run of 19e2b13, an estimate from simulated device noise, with the ring's device noise read on its
schematic and its gain on the extracted ring).


Real-number model
-----------------

The model (model/\*.sv) is a real-number SystemVerilog loop with one module a block, each taking
its parameters from a fit file that the model bench writes at the corner and temperature. The
controller (rtl/lulring_control.sv) is instantiated in it unchanged, so the logic bench and the
lock-time runs close their loops around the same RTL that the chip holds. It compiles in
Verilator and in Icarus, which give the same edge times on the same fit.

.. list-table::
   :header-rows: 1

   * - Module
     - Equation
     - Fitted from
   * - bias_model
     - the ring may run bias_start_s after pd falls
     - the bias cell's start-up transient
   * - pfd_model
     - up rises pfd_delay_s after a ref_clk edge, down after an fb_clk edge; both fall
       reset_delay_s after both are high; held in reset while hold is high
     - a pfd transient with real edges
   * - charge_pump_model
     - i = IUP(icp, vctrl) up − IDOWN(icp, vctrl) down, zero while hold is high
     - dc currents of every code on a vctrl grid, the pump fed by the bias cell
   * - loop_filter_model
     - C2 dvctrl/dt = i − (vctrl − c1_top)/R1 − (vctrl − vtune)/R3,
       C1 dc1_top/dt = (vctrl − c1_top)/R1 + hold (precharge_v − c1_top)/precharge_ohm,
       C3 dvtune/dt = (vctrl − vtune)/R3
     - an ac fit of loop_filter loaded by the ring's vtune input, and the precharge tap
   * - ring_model
     - f = f(band, vtune), interpolated in the table; the phase is the integral of f
     - one transient a point of every band on a 0.1 V vtune grid that spans the tuning window
   * - divider_model
     - an fb_clk edge every N oscillator cycles, divider_delay_s late
     - osc to fb_clk in the same ring transients

The filter is solved exactly between events for a piecewise-constant pump current, and each
oscillator half cycle is planned on that exact vtune, so edge times are exact to well under a
picosecond. Assertions count any change of band or N while hold is low, vtune outside the window
after lock, and a phase error over 1 ns or a frequency error over 1% while lock is asserted. The
model bench fails on any of them.

model/loop.py gives the linear loop from the same fit: the open-loop gain
G(s) = (Icp/2π) Z(s) (2π Kvco/s) / N e^(−s Td), with Z(s) the pump-to-vtune impedance of the full
filter and Td half a reference period plus 1 ns for the detector's sampling. Kvco is the table's
local slope at the locked band and vtune, and Icp the mean of IUP and IDOWN at the locked code.
The unity-gain frequency and the phase margin are read from G for each N at the band, vtune and
code that the model locks at.

.. include:: ../rtl/README.rst

Controller implementation
-------------------------

Each variant builds the controller with its own scale of the pump-code rule, the parameter
ICP_SCALE, so that icp = round(ICP_SCALE N / (8 STEP)) follows that variant's ratio of Kvco to
band step. Both values are kept in model/control.py (ICP_SCALES).

.. list-table::
   :header-rows: 1

   * - Variant
     - Core
     - ICP_SCALE
     - Auto code
   * - bare ring
     - pll_core
     - 123
     - round(15.375 N / STEP)
   * - supply-regulated ring
     - pll_core_regulated
     - 212
     - round(26.5 N / STEP)

The controller is placed and routed by the kit's stock OpenROAD flow scripts for sky130hd, run by
flow/run.sh with flow/config.mk and flow/constraint.sdc in build/flow (or in the run folder of the
flow bench). ref_clk is constrained at 20 ns. fb_clk is constrained at 4.66 ns, the drawn ring's
top band at ff (1430.8 MHz) divided by 8 with 20% margin, and the two clocks are asynchronous,
because fb_clk reaches the ref_clk domain only through the Gray code's synchroniser. The bus
inputs and all outputs are given 20% of the reference period outside the block. Synthesis maps
without ABC, and the flow repairs setup and hold at the slow corner (ss_100C_1v60) and the fast
corner (ff_n40C_1v95) together, with a hold margin of 0.1 ns. Cell and net delays are derated by
5%, early and late.

The flow bench (flow/run.sh) hardens the controller once at each ICP_SCALE, side by side in its
own folders with one core each, and the rows take the worst figure of the two. The figures below
come from the flow bench in the clean-clone CI run of revision 19e2b13, which took 8.1 minutes of
wall time on two cores. The slacks are timed on the routed layout with OpenRCX parasitics, one corner at a
time, and include the recovery and removal checks of the reset synchronisers' outputs.

.. list-table::
   :header-rows: 1

   * - Figure
     - ICP_SCALE 123, slow, ss_100C_1v60
     - ICP_SCALE 123, fast, ff_n40C_1v95
     - ICP_SCALE 212, slow
     - ICP_SCALE 212, fast
   * - setup slack, worst path group
     - 1.38 ns (fb_clk)
     - 3.61 ns (fb_clk)
     - 1.31 ns (fb_clk)
     - 3.63 ns (fb_clk)
   * - hold slack, worst path group
     - 0.30 ns (removal)
     - 0.15 ns (removal)
     - 0.32 ns (removal)
     - 0.15 ns (removal)
   * - derate on cell and net delays, early and late
     - 5%
     - 5%
     - 5%
     - 5%
   * - standard cells, without tap and fill cells
     - 1,553, of which 190 flip-flops
     -
     - 1,605, of which 190 flip-flops
     -
   * - cell area with tap cells
     - 15,844 µm², 41% of a 39,007 µm² core
     -
     - 16,072 µm², 40% of a 39,823 µm² core
     -
   * - violations after detailed routing
     - 0
     -
     - 0
     -

The worst setup path is the fb_clk domain's counter and Gray register, whose period fell from
5.08 to 4.66 ns with the ring's faster top band. The count path from the synchroniser's second flop
to the sequencer had 8.30 ns of slack at the slow corner in a scratch report on the routed database
of revision 7303a1b, where both flops on the falling edge had missed by 1.10 ns before routing
(doc/notes/count_synchroniser_half_period.rst).

Ring oscillator (ring_vco)
--------------------------

The oscillator is a five-stage current-starved inverter ring. Every stage node drives one identical
tap inverter, and the tap of the fifth stage is ``osc``, which drives the divider clock and the
clock buffer. Each stage is starved on both sides by legs of repeated unit devices, hung below the
inverter switches and switched on their drain side:

* a floor leg of two units,
* four band legs of 1, 2, 4 and 8 units, selected by ``band0`` to ``band3``,
* a tuning leg of seven units on the tuning lines.

A stage therefore carries (2 + band) units of band current plus the tuning current. The band and
floor units take their gate lines (vnb, vpb) from a reference current set by the vgs of xnm1 across
16 resistor units. The tuning lines (vnt, vpt) come from a source-degenerated NMOS (xnvt) on 4 of
the same resistor units, through mirrors of two units into the seven-unit tuning legs. A replica of
xnvt and its resistors (xnvr, xrrep), with its gate on vcm, takes the V-to-I's current at vtune =
vdd/2 out of its drain node again through a PMOS mirror, so that the tuning current at the middle
of the window is that of two bleed devices on the band line (xnbleed), and the vgs of xnvt, which
falls by about 0.2 V from −40 to 125 °C, moves only the bottom of the window. vcm is vdd/2 from two
600 kΩ resistors, filtered near 80 kHz, so the middle of the window follows the supply. Band step
and tuning span both scale as one over the sheet resistance, so the overlap of adjacent bands holds
over the corners. A band tunes over about ten band steps a volt, 8.9 to 12.7 at 700 MHz over the
corners and temperatures (the ring bench's kvco_700_mhz_per_v over the band step there), so the band
held after calibration still reaches its target when the die or the supply moves (Temperature
drift, below). Both band lines pass through a 600 kΩ, 10 pF low-pass filter (27 kHz), which removes the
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
     - tuning voltage, 0.5 V to vdd − 0.5 V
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

vtune drives the gate of xnvt alone. On the ring with three tuning units, before the replica was
added, an ac run at tt (scratch run of the schematic) gave 43 fF at 0.5 V falling to 24 fF at
1.3 V, because the degenerated input device follows its gate. xnvt and its resistors are unchanged,
but that run has not been repeated on the present ring.

Operation
~~~~~~~~~

With ``en`` low every leg switch is open, the reference and the V-to-I are cut, and the nodes are
held by small reset devices. The vcm divider stays on, 1.5 µA at 1.8 V, so that vcm has settled
through its 80 kHz filter when ``en`` rises. On the ring with three tuning units, before the replica
and the divider were added, the disabled ring drew leakage only (2 nA at tt, 53 nA at ss), the
reference started within 320 ns of ``en`` rising, and with ``hold`` high the band lines settled
within about 1 µs of that at the slowest corner (ss, −40 °C). A band step under ``hold`` settled to
0.01% within 20 ns, and when ``hold`` fell the filters came in and moved the frequency by at most
0.15%. These figures come from scratch runs of that schematic at vdd/2, enable runs at band 9 (tt,
ss at 125 °C and −40 °C, ff at −40 °C) and band steps from 8 to 9 (tt, ss at −40 °C), and have not
been repeated on the present ring. The start deck (Operation, under Loop) follows the same
sequence on the present extracted ring.

Devices
~~~~~~~

.. list-table:: Device classes, currents at tt from a scratch transient of the schematic, band 8, vtune 0.5, 0.9 and 1.3 V
   :header-rows: 1

   * - Device
     - W/L (µm)
     - Number
     - Current at tt
   * - inverter switches xnsw, xpsw
     - 8/0.15, 16/0.15
     - one pair a stage
     - 110, 134 and 153 µA average; at 698 MHz (band 0, 0.9 V) 0.34 mA (NMOS) and 0.29 mA (PMOS)
       at the peak of an edge
   * - tap inverter xntap, xptap
     - 1.5/0.15, 3/0.15
     - one pair a stage
     - 11 to 15 µA average
   * - NMOS unit
     - 1.0/0.35
     - 24 a stage (17 band and floor, 7 tuning), 1 in xnnr
     - band unit 10.7, 9.0 and 7.7 µA average, 39 µA peak
   * - PMOS unit
     - 3.0/0.35
     - 24 a stage (17 band and floor, 7 tuning), 3 in the reference
     - band unit 9.7, 8.3 and 8.2 µA average, 33 µA peak
   * - drain switches
     - 0.7/0.15 (NMOS) and 1.5/0.15 (PMOS) a unit, tuning legs 2 × 2.45 and 4 × 2.625
     - one a leg
     - their leg's
   * - tuning leg, seven units
     - as the units
     - one a side a stage
     - NMOS 2.2, 43 and 76 µA, PMOS 12, 50 and 70 µA average
   * - xnm1, reference device
     - 1.68/0.5
     - 1
     - 18.3 µA, about 11 µA/µm
   * - xrref, xrdeg, xrrep, resistor unit
     - 1.41/4.2 res_high_po, about 1.25 kΩ
     - 16, 4 and 4
     - 42 µA in xrref
   * - xnvt, V-to-I
     - 20/0.5
     - 1
     - 0.8, 37 and 94 µA
   * - xnvr, replica of xnvt, gate on vcm
     - 20/0.5
     - 1
     - 36 µA at every vtune, taken out of vt_d by xpvrm0 and xpvrm1
   * - xnbleed0, xnbleed1, bleed on the band line
     - 2.4/3
     - 2
     - 18.8 µA each
   * - xrcm_top, xrcm_bottom, vcm divider
     - 0.35/600 res_high_po, 600 kΩ
     - 2
     - 1.5 µA, vcm 0.900 V
   * - band line filters
     - 0.35/600 res_high_po and 12 gates of 10/10
     - one a line
     -
   * - vcm filter
     - 8 gates of 10/10, 4 on each rail
     - 1
     -
   * - vnb bypass gate
     - 20/0.15 both devices
     - 1
     -
   * - xccomp, reference loop
     - 40/50 MIM, 4 pF
     - 1
     -

The currents come from scratch transients of the schematic ring with the bias cell at tt, 25 °C
and 1.8 V, band 8, hold high for the first 1 µs and low after, with 0 V sense sources on the
first stage's devices. Stage currents are averages over whole cycles of the last 100 ns, and the
reference and V-to-I currents are dc. The schematic ring runs at 1155, 1376 and 1567 MHz in band 8
at the three vtune points, because it carries no wiring; 700 MHz lies in band 0 at 0.9 V. The ring
draws 0.86, 1.08 and 1.33 mA from vdd there.

Band plan
~~~~~~~~~

The ring's range rows run at both ends of the temperature range at every corner, because the
slow ring is slowest cold and the bias spreads with temperature. The figures below are from the
extracted ring, with the bias cell feeding ibias and the clock buffer and divider as schematics.
They come from the ring bench in one run of ``bash .ci/run`` on a clean clone of revision 19e2b13
(``signoff run signoff/lulring.toml``). Each corner keeps its supply and its resistor and capacitor
corner at both temperatures.

.. list-table:: Band plan figures, ring bench, ``signoff sim signoff/lulring.toml ring --corner C --at temp=T``, extracted ring, other blocks schematic
   :header-rows: 1

   * - Figure
     - tt, −40 °C
     - tt, 125 °C
     - ss, −40 °C
     - ss, 125 °C
     - ff, −40 °C
     - ff, 125 °C
   * - f_low_mhz (band 0, vtune 0.5 V)
     - 221.6
     - 158.3
     - 221.7
     - 170.9
     - 185.0
     - 175.1
   * - f_high_mhz (band 15, vtune vdd − 0.5 V)
     - 1094.5
     - 1080.0
     - 827.4
     - 850.8
     - 1430.8
     - 1351.0
   * - band 0 at vdd/2 (MHz)
     - 388
     - 396
     - 310
     - 337
     - 485
     - 458
   * - band 15 at vdd/2 (MHz)
     - 1000
     - 1012
     - 770
     - 805
     - 1291
     - 1256
   * - worst overlap_pct
     - 80.9
     - 79.9
     - 75.6
     - 77.7
     - 83.8
     - 80.1
   * - tuning_monotonic
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1
   * - band for 700 MHz, as the controller chooses it, and its vtune
     - 7, 0.87 V
     - 6, 0.92 V
     - 12, 0.87 V
     - 11, 0.82 V
     - 3, 0.99 V
     - 4, 0.90 V
   * - gain over 50 mV above that vtune (MHz/V)
     - 459
     - 432
     - 229
     - 244
     - 716
     - 785

.. csv-table:: Band frequencies in MHz at vdd/2, same runs
   :header: "Band", "tt, −40 °C", "tt, 125 °C", "ss, −40 °C", "ss, 125 °C", "ff, −40 °C", "ff, 125 °C"

   0, 388, 396, 310, 337, 485, 458
   1, 437, 450, 348, 378, 550, 526
   2, 487, 503, 386, 418, 615, 594
   3, 534, 552, 422, 456, 677, 658
   4, 581, 602, 458, 494, 739, 722
   5, 625, 647, 491, 528, 798, 781
   6, 669, 692, 524, 562, 856, 840
   7, 710, 734, 555, 593, 911, 895
   8, 753, 776, 587, 626, 967, 950
   9, 791, 814, 616, 654, 1017, 999
   10, 830, 851, 645, 683, 1069, 1048
   11, 866, 885, 671, 708, 1116, 1092
   12, 902, 920, 698, 735, 1163, 1138
   13, 935, 952, 722, 759, 1207, 1178
   14, 969, 983, 747, 783, 1251, 1219
   15, 1000, 1012, 770, 805, 1291, 1256

The range is met at every condition: band 0 at 0.5 V lies at or under 222 MHz and band 15 at
vdd − 0.5 V at or over 827 MHz (ss, −40 °C), against 400 and 700 MHz. The vdd/2 points do not hold
the margins planned in What changed in SKY130 (band 15 at least 800 MHz at ss, band 0 at most
350 MHz at ff): band 15 at vdd/2 gives 770 to 805 MHz at ss, and band 0 at vdd/2 458 to 485 MHz at
ff. The wide tuning covers both, because band 0 reaches 185 MHz at 0.5 V at ff and band 15
827 MHz at vdd − 0.5 V at ss. The worst overlap of adjacent bands is 75.6%, between bands 13 and 14
at ss and −40 °C, against at least 20%.

The controller ends its search by counting the searched band and its upper neighbour at vdd/2
and keeping the closer of the two, so the lock point lies within half a band step of vdd/2, and
each half of a band must cover half a step and the drift that follows calibration. Over every
band and condition of the table the lower half of a band, from 0.5 V to vdd/2, covers at least
1.79 band steps (band 14 at ss and −40 °C), and the upper half at least 2.14 (band 13 at ss and
125 °C), with the step taken between the band's vdd/2 point and its neighbour's.

.. image:: tuning_curves.png

Tuning curves of the sixteen bands at tt, ss and ff, each at −40 and 125 °C (drawn by
doc/plots.py from the ring bench of the clean-clone CI run of 19e2b13, extracted ring), with the
output range shaded.

Temperature drift
~~~~~~~~~~~~~~~~~

The controller chooses the band once, in the calibration after reset, and holds it. The die may
then warm or cool over −40 to 125 °C and the supply move over 1.71 to 1.89 V, and the held band
must still reach N × 50 MHz inside the tuning window. The band hold bench (benches/band_hold.py,
row band_hold_margin) chooses the band for N = 8 to 14 at one temperature and supply as the
controller does, by its binary search at vdd/2 and the closer of the searched band and its upper
neighbour, and measures that band's window, vtune 0.5 V to vdd − 0.5 V, at another. It makes ten
moves at each corner: between the two temperature ends both ways and from 25 °C to each end at the
corner's supply, and from calibration at 1.8 V to 1.71 V and to 1.89 V at −40, 25 and 125 °C. Each
corner keeps its resistor and capacitor corner. A case's margin is the distance of N × 50 MHz
inside the window as a share of N × 50 MHz (negative outside), and each figure below is the worst
over N = 8 to 14. They come from the band hold bench in one run of ``bash .ci/run`` on a clean clone
of revision 19e2b13 (``signoff run signoff/lulring.toml``), extracted ring, other blocks schematic.
The bench writes every case to band_hold_cases.txt in its run folder.

.. list-table:: Margin of N × 50 MHz inside the held band's window (%), worst over N = 8 to 14, band hold bench, extracted ring
   :header-rows: 1

   * - Move
     - tt
     - ss
     - ff
   * - calibrated at −40 °C, run at 125 °C
     - 17.60
     - 6.14
     - 25.22
   * - calibrated at 125 °C, run at −40 °C
     - 16.97
     - 6.03
     - 29.28
   * - calibrated at 25 °C, run at −40 °C
     - 16.97
     - 6.03
     - 33.36
   * - calibrated at 25 °C, run at 125 °C
     - 16.30
     - 8.43
     - 25.22
   * - −40 °C, calibrated at 1.8 V, run at 1.71 V
     - 10.19
     - 2.84
     - 17.80
   * - −40 °C, calibrated at 1.8 V, run at 1.89 V
     - 14.43
     - 7.27
     - 29.28
   * - 25 °C, calibrated at 1.8 V, run at 1.71 V
     - 7.44
     - 4.63
     - 18.57
   * - 25 °C, calibrated at 1.8 V, run at 1.89 V
     - 24.84
     - 8.75
     - 30.64
   * - 125 °C, calibrated at 1.8 V, run at 1.71 V
     - 7.84
     - 2.74
     - 16.25
   * - 125 °C, calibrated at 1.8 V, run at 1.89 V
     - 22.41
     - 12.37
     - 30.95
   * - hold_margin_pct, the worst of all
     - 7.44
     - 2.74
     - 16.25
   * - worst case, and the window of its band at the run point
     - N = 14, band 6, 524.1 to 752.1 MHz
     - N = 14, band 9, 561.0 to 719.2 MHz
     - N = 14, band 4, 465.3 to 813.8 MHz

Every case holds, against at least 0%. The worst case at every corner is N = 14 calibrated at 1.8 V
and run at 1.71 V: at 25 °C at tt and at 125 °C at ss and ff. Of the temperature moves the worst is
6.03% at ss, N = 14 calibrated at 125 °C or at 25 °C and run at −40 °C, in band 11.

The drift bench (benches/ring_drift.sp, row band_temperature_drift) makes the same temperature
moves at tt for 700 MHz alone. It keeps band 7 at −40 °C (711.1 MHz at vdd/2) and band 6 at
125 °C, and 700 MHz lies 17.74% inside the window of the band chosen cold when run hot and 17.15%
inside the window of the band chosen hot when run cold, so drift_margin_pct is 17.15%. Band 7 runs
at 732.1 MHz at vdd/2 at 125 °C, a drift of +177 ppm/°C (drift_ppm_per_c). These come from the
ring_drift bench in the same CI run, at tt only.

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
run of the schematic, made on the schematic ring with three tuning units before it was drawn and
not redone since. The present ring's κ, with the noise of its shared paths, is in Jitter above.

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
* The reference voltage is the vgs of xnm1 at about 11 µA/µm, where it falls with temperature, so
  the band unit current falls by about 7% from −40 to 125 °C and takes out part of the ring's own
  speed-up (band_hold_drift.rst). xnm1 takes a fixed current from ibias, because fed from the loop
  it let the reference latch (ring_reference_latch.rst), and ref_b carries 4 pF to keep the loop
  stable without the filter capacitors (ring_reference_oscillation.rst).
* A band held after calibration must reach its target after the die or the supply moves, so a band
  tunes over about ten band steps a volt, and the V-to-I is referred to vdd/2 by a replica, which
  takes xnvt's falling vgs out of the middle of the window (band_hold_drift.rst).
* vnb sits near 1 V, where a small transmission gate hardly conducts at ss and −40 °C. The vnb
  bypass is 20 µm wide on both devices (ring_band_line_bypass.rst).

On the schematic with three tuning units, before the ring was drawn, the gain near 700 MHz spread
from 114 MHz/V at ss to
323 MHz/V at ff (ring bench, schematic), because the V-to-I follows the sheet resistance and the
window, and the ring's frequency per unit of current differs between corners. On the extracted
ring with seven tuning units the spread is 229 to 785 MHz/V (Band plan above). The loop must be
designed for that spread.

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
f_top at vtune = vdd − 0.5 V. It then chooses band_700 as the controller does, the highest band whose vdd/2
point is at or below 700 MHz or its upper neighbour when 700 MHz lies above the midpoint of their
vdd/2 points, interpolates vtune_700, and measures power_mw on the ring's own supply and
kvco_700_mhz_per_v over 50 mV above that point. A corner takes 1.5 to 4 minutes on one core.

The drift bench (benches/ring_drift.sp) sets its own temperatures, −40 °C and 125 °C. At each it
searches the band at vdd/2 as the controller does, binary over four bits and then against the
upper neighbour, and then measures the window of that band at the other temperature. It prints
drift_margin_pct, the worse of the two distances of 700 MHz inside the window as a share of
700 MHz (negative outside), and drift_ppm_per_c at the cold band and vdd/2.

The band hold bench (benches/band_hold.py) runs the same ring, load and drive as the ring bench.
At each calibration point it runs the controller's binary search and the closer-neighbour choice
at vdd/2 for N = 8 to 14, and at each run point it measures the chosen bands at vtune = 0.5 V and
vdd − 0.5 V, in one ngspice run a point. It prints hold_margin_pct, temperature_margin_pct,
supply_margin_pct, the worst margin of each of the ten moves as MOVE_pct, and the worst case's
N, band, points and window as worst_*. A corner takes 5 to 8 minutes on one core.

Layout
~~~~~~

layout/ring_vco.tcl draws the ring in Magic from the kit's device generators, and ``make layout``
writes build/gds/ring_vco.gds from it. Each stage is one strip of the block's width, with the units
of every leg in one row so that their weights track. The strips are stacked in the folded order
1, 5, 2, 4, 3, so that no ring node spans more than two strips, and each ring node runs on its own
vertical metal 3 spine in the left margin. The line filters' resistors and MOS capacitors sit in
their own strips below the stages, away from every switching node, and the two MIM capacitors sit
below the block. Every port is labelled on metal in the top cell, and so are the inner nets that
benches probe (n1 to n5, vnb, vpb, vnt and vpt).

``make layout`` also extracts the GDS with Magic into build/gds/ring_vco.spice (layout/extract.tcl),
with signoff's own extraction settings (capacitance only, every capacitor kept) and with the
parallel units of each leg merged into one device with m set. Both configurations simulate this
netlist after signoff's pex check has matched it against the schematic. The merge halves the
simulation time and moves band 15 by 0.03% (doc/notes/extracted_ring_run_time.rst).

.. image:: ring_layout.png
   :width: 150px

doc/ring_layout.py draws the plot from that GDS with the klayout module.

.. list-table:: Drawn ring, from signoff run signoff/ring_vco.toml in the clean-clone CI run of 19e2b13 (extracted layout, capacitance only)
   :header-rows: 1

   * - Figure
     - Value
   * - area (ring_vco.area_um2)
     - 47,925 µm², about 129 × 371 µm
   * - devices
     - 479 matched by LVS, 336 in the simulated netlist once parallel units are merged
   * - DRC, KLayout deck and Magic
     - no errors
   * - LVS
     - match
   * - extracted capacitance, all nets
     - 4.7 pF
   * - each ring node n1 to n5
     - 27 to 31 fF
   * - band lines vnb and vpb
     - 350 and 324 fF
   * - tuning lines vnt and vpt
     - 163 and 181 fF
   * - vcm
     - 110 fF

The seven-unit tuning legs, the replica and the vcm divider with its capacitors made the block 23%
larger than the three-unit ring's 39,028 µm². The capacitances are the sums of the extracted
capacitors on each net in build/gds/ring_vco.spice of that run.

The wiring slows the ring to 0.55 to 0.58 of the schematic, so the ring was re-centred for it
(doc/notes/ring_drawn_wiring.rst): 16 reference resistor units in place of 27, a 3:2 tuning mirror,
and inverters of 8 and 16 µm in place of 12 and 24 µm. The ring_alone bench (benches/ring_alone.sp)
runs the ring with the bias cell, loaded by the input of its buffer and divider, in band 15 at
vtune = vdd − 0.5 V.

.. list-table:: Band 15 at vdd − 0.5 V, ring_alone, signoff run signoff/ring_vco.toml in the clean-clone CI run of 19e2b13 (extracted) and signoff sim --schematic of the same revision (schematic, no wire estimates)
   :header-rows: 1

   * - Corner
     - Extracted, MHz
     - Schematic, MHz
     - Ratio
   * - tt, −40 °C
     - 1095.4
     - 1946.2
     - 0.563
   * - tt, 125 °C
     - 1079.9
     - 1916.7
     - 0.563
   * - ss, −40 °C, 1.71 V
     - 828.2
     - 1455.7
     - 0.569
   * - ss, 125 °C, 1.71 V
     - 851.1
     - 1519.4
     - 0.560
   * - ff, −40 °C, 1.89 V
     - 1431.3
     - 2620.9
     - 0.546
   * - ff, 125 °C, 1.89 V
     - 1350.4
     - 2312.0
     - 0.584

ring_range_high (at least 700 MHz) is met at every corner on the extracted ring. The figures of
Closed loop at the typical corner, Loop gain over corners, Jitter, Band plan, Temperature drift and
Duty cycle are read on this extracted netlist, with the model fitted to it point by point
(doc/notes/fit_extracted_ring_table.rst).

Duty cycle
~~~~~~~~~~

The duty bench (benches/duty.sp) reads two bands of each sample at vdd/2, band 8 and the band that
band 8 puts nearest 400 MHz, and fits them to the sample's band formula, a vdd/2 period of
``t0 + t1/(b + 6.5)`` in band b, with vtune counted at about ten band steps a volt. At each output frequency from 400 to 700 MHz in 50 MHz steps it
takes the band whose vdd/2 frequency by the formula is nearest, as the controller does, sets vtune
by the rest of a band step and then by secant steps to within 1% of the frequency, and measures
the high time of ``clk_out`` into 200 fF over four cycles. A point left more than 1% off prints
no figure. It runs 10 mismatch samples at each corner, 70 values a corner. The figures come from the
duty bench in one run of ``bash .ci/run`` on a clean clone of revision 19e2b13 (``signoff run
signoff/lulring.toml``), extracted ring, other blocks schematic. One corner alone runs as
``signoff sim signoff/lulring.toml duty --corner C``.

.. list-table:: Duty cycle at clk_out, 400 to 700 MHz, 10 mismatch samples, extracted ring, other blocks schematic
   :header-rows: 1

   * - Corner
     - Limit
     - duty_pct
     - Bands used, 400 to 700 MHz
   * - tt
     - 45 to 55%
     - 47.0 to 49.4
     - 0 to 7
   * - ss
     - 45 to 55%
     - 47.5 to 50.0
     - 1 to 11
   * - ff
     - 45 to 55%
     - 46.4 to 49.4
     - 0 to 4

Because the bench keeps the nearest band, vtune lies in the lower half of the window where the
upper neighbour is nearer, as in the locked loop. In the same run vtune stayed within 0.80 to
0.97 V, and every point came within 1.00% of its frequency (0.998% at worst, at ff).

Supply-regulated ring (ring_vco_regulated)
------------------------------------------

ring_vco_regulated is the oscillator of the supply-regulated variant. It runs a plain ring from its
own rail, vreg, so that noise on vdd reaches the clock only through a regulator. It has the ports of
ring_vco and contains two blocks and no devices of its own: regulator, which makes vreg from vdd,
and ring_regulated, which oscillates on vreg and restores its output to full vdd swing. The
controller drives it as it drives ring_vco, with a scale of the pump-code rule of its own
(ICP_SCALE 212), in pll_core_regulated, which is pll_core with ring_vco_regulated in place of
ring_vco (Regulated loop below).

The drawn ring cannot be moved onto a regulated rail, because its PMOS legs and tuning mirror need
1.1 to 1.4 V of source-gate voltage and leave a pass device no headroom at ss and −40 °C (R18).
ring_regulated is therefore five inverters on vreg with no starving devices and no band legs, and
its frequency is set by vreg alone. A plain ring moves by 2.0 to 3.5 GHz per volt of its supply at
700 MHz (S, Supply rejection below), so vtune cannot drive vreg directly. The band code sets vreg in
coarse steps, and vtune adds a fine part with a small gain a:

   vreg = V_band(band) + a · (vtune − vdd/2)

The regulator is a low-dropout regulator with a PMOS pass device (xpass) and an error amplifier. A
cascoded copy of the bias cell's beta multiplier, at twice its size and 10 µA a branch, is placed
inside the regulator and feeds 10 µA into a string of 24 res_high_po units and the bias of the sink
and the fine pair. The bias cell's ibias only feeds the regulator's diode, because ibias moves with
vdd and took vreg with it (doc/notes/regulator_supply_rejection.rst). Sixteen taps of the string
form the DAC, and a binary tree of NMOS switches selects one from the band code. The selected tap
reaches the set line through a 600 kΩ, 10.8 pF low-pass filter (25 kHz).

The error amplifier's input device is a common-gate PMOS (xpin) with its source on vreg and its gate
on the set line, so vreg stands one vsg of xpin above the set line. That vsg falls with temperature
and follows the PMOS corner, as the ring's need does, and the string adds a part that rises with
temperature. The current of xpin is folded through an NMOS and a PMOS mirror into the pass device's
gate node, against a cascoded 30 µA sink and a diode that mirrors the pass device at 1:64. The fine
part is an NMOS pair degenerated by 15 kΩ, which compares vtune with the filtered top of the string
(middle) and steers the difference of its two 16 µA tails into the same gate node. Sixteen MIM
capacitors, 29 pF in all, hold vreg against the ring's edge currents.

The set line, the middle line and the bias line of the sink and tails are filtered against the noise
of the local reference. While hold is high or en is low their filters are bypassed, the middle and
bias lines by transmission gates and the set line by a follower of about 100 µA that drives it to
its tap. A band step of the search then settles within the four reference cycles that the search
allows, and the regulator starts within 2 µs (R23). The follower is off in lock.

ring_regulated has five stages of l = 0.2 µm, and every stage node drives an identical tap inverter.
The fifth tap is AC-coupled through 53 fF into a NAND on vdd whose output returns to its input
through 100 kΩ, so the NAND's input settles where its output averages and the NAND's own offset
drops out of the duty cycle. Two inverters after it drive osc with the full vdd swing, because a
TSPC cell on vdd clocked by a smaller swing sees its PMOS half on.

Ports
~~~~~

.. list-table:: ring_vco_regulated
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - vdd, vss
     - supply
     - 1.8 V ±5%, the regulator's input and the restorer's supply
   * - vtune
     - input
     - tuning voltage, 0.5 V to vdd − 0.5 V, into the gate of the fine pair
   * - band0 to band3
     - input
     - band code, band0 is the least significant bit, selects the DAC tap
   * - ibias
     - input
     - 10 µA sourced by the bias block into an NMOS diode
   * - en
     - input
     - high runs the regulator and the ring, low pulls vreg to vss
   * - hold
     - input
     - high keeps the regulator's line filters bypassed
   * - osc
     - output
     - ring output at vdd swing, to divider clk and clock_buffer osc

ring_vco_regulated connects the two blocks below through vreg, with an estimated 20 fF of wire. It
is included by the decks as pll_core is and is not a sign-off cell. The regulator and ring_regulated
are the cells.

.. list-table:: regulator
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - vdd, vss
     - supply
     - 1.8 V ±5%
   * - en
     - input
     - high runs the regulator, low turns off the pass device and pulls vreg to vss
   * - hold
     - input
     - high bypasses the set, middle and bias line filters
   * - ibias
     - input
     - 10 µA from the bias block into the diode xnib
   * - band0 to band3
     - input
     - DAC code
   * - vtune
     - input
     - fine part of vreg
   * - vreg
     - output
     - the ring's rail, with 29 pF of MIM to vss

.. list-table:: ring_regulated
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - vreg
     - supply
     - the stages' and taps' rail, and the wells of their PMOS devices
   * - vdd, vss
     - supply
     - the restorer's rail, and ground
   * - en
     - input
     - high runs the restorer, low holds osc high
   * - osc
     - output
     - restored output of the fifth tap

Operation
~~~~~~~~~

With en low the regulator holds the pass device's gate at vdd and pulls vreg to vss, and the local
reference, the string, the sink and the fine tails are cut. The ring has no supply. The restorer's
NAND output is high, its feedback resistor pulls the NAND's input to vdd and no branch conducts,
whatever vreg does. Note that the stopped ring holds osc high, as the bare ring does.

When en rises a weak pull-up turns on a device that pulls the local reference's mirror line down,
until the reference line rises and turns it off again. The controller raises en with hold high and
precharges for 100 reference cycles (2 µs) before its first count, and the regulator_settle row asks
vreg to come within 1% of its settled value in that time. While hold is high the follower moves the
set line to each new tap, so a band step of the search reaches vreg within four reference cycles.

When hold falls the follower turns off and the filters come in together. The follower's offset then
leaves the set line through xrset with the filter's time constant of about 6.5 µs, and vreg moves
with it. The loop follows this within the fine span, and the band search, which has ended, does not
see it.

Devices
~~~~~~~

The sizes and their reasons are those of the size comments in ip/regulator.spice and
ip/ring_regulated.spice. Every resistor is res_high_po, and the values given are those at tt.

.. list-table:: Regulator, reference and DAC
   :header-rows: 1

   * - Device
     - W/L (µm)
     - Number
     - Reason
   * - xnib, ibias diode
     - 2/2
     - 1
     - the load that the bias cell's 10 µA expects
   * - xnreference, local reference diode
     - 4/2
     - 1
     - two units of the bias cell's reference device at its current density
   * - xrreference, degeneration
     - 0.69/19.8, 9.6 kΩ
     - 1
     - 10 µA a branch at tt, where half of the bias cell's degeneration gave 12.3 µA
   * - xrcascode
     - 0.69/62, 30 kΩ
     - 1
     - sets the cascode line 0.3 V above the reference line
   * - xpreference, xpreference_cas
     - 20/1, 40/0.25
     - 1 each
     - as the string's mirror and its cascode
   * - xpstart, start-up pull-up
     - 0.42/15
     - 1
     - weak, as the bias cell's
   * - xnstart, xnkick
     - 1/1, 0.42/1
     - 1 each
     - xnstart overpowers the pull-up once the reference runs, xnkick pulls the mirror line
   * - xnstring, string's current source
     - 16/2
     - 1
     - four times xnreference, as in the bias cell
   * - xnstring_cas
     - 20/1
     - 1
     - cascode on the local line, which does not move with vdd as ibias does
   * - xpstring_ref, xpstring
     - 20/1
     - 1 each
     - 1:1 mirror into the string, l = 1 for output resistance
   * - xpstring_cas
     - 40/0.25
     - 1
     - cascode, l = 0.25 keeps its vsg under that of xpstring
   * - string unit, xrstring0 to xrstring23
     - 0.69/7, 3.6 kΩ
     - 24
     - about 25 mV of vreg a code at tt, three units under the lowest tap and six over the highest
   * - tap switches
     - 0.84/0.15 NMOS
     - 30
     - the taps sit at 0.07 to 0.75 V, where NMOS switches alone conduct, and drive only a gate
   * - xrset, set line filter
     - 0.35/600, 600 kΩ
     - 1
     - with 10.8 pF, 25 kHz
   * - xcset0 to xcset5
     - 30 × 30 MIM, 1.8 pF
     - 6
     - MIM, because the set line sits below an NMOS threshold
   * - xrnbias, xcnbias, bias line filter
     - 0.35/600, 600 kΩ, and 120/10 NMOS (12 fingers), 10 pF
     - 1 each
     - 27 kHz, as the bare ring's band lines
   * - xrmiddle, xcmiddle, middle line filter
     - 0.35/600, 600 kΩ, and 60/10 NMOS (6 fingers), 5 pF
     - 1 each
     - filters the fine part's mid point
   * - bypass gates of the bias and middle lines
     - 1/0.15 NMOS, 2/0.15 PMOS
     - 2 pairs
     -
   * - enable, bypass and band code logic
     - 0.84/0.15 PMOS, 0.42/0.15 NMOS, 1.68/0.15 in the NOR's series pair
     - 7 gates
     - minimum

.. list-table:: Regulator, follower, amplifier and output
   :header-rows: 1

   * - Device
     - W/L (µm)
     - Number
     - Reason
   * - xpbuf_tail, follower tail
     - 200/0.5
     - 1
     - about 100 µA, only while the lines are bypassed
   * - xpbuf_sw
     - 8/0.15
     - 1
     - switches the tail
   * - xpbuf_in, xpbuf_fb, follower input pair
     - 40/0.35
     - 1 each
     - l = 0.35 against the offset of unequal drain voltages
   * - xnbuf_diode, xnbuf_out, mirror load
     - 10/1
     - 1 each
     - low vdsat, so that the set line reaches code 0
   * - xpin, input device
     - 80/0.25, 8 fingers
     - 1
     - wide for gm, l = 0.25 for its vsg, because the kit's PMOS threshold rises with length
   * - xnfold_diode, xnfold
     - 10/1, each on 0.69/2 of degeneration
     - 1 each
     - fold the input current to ground, so the gate node may sit above vreg, long for flicker
   * - xpfold_diode, xpfold
     - 10/0.5
     - 1 each
     - 1:1 into the gate node
   * - xpdiode
     - 1/0.25
     - 1
     - mirrors the pass device at 1:64, twice the loop gain of 1:32
   * - xpass, pass device
     - 64/0.25, 32 fingers
     - 1
     - 0.2 V of dropout at 0.8 mA at ss and −40 °C
   * - xnsink, sink
     - 24/4
     - 1
     - 30 µA from the local line's density, long for low gm
   * - xnsink_cas
     - 20/0.5
     - 1
     - cascode, because the gate node moves with vdd
   * - xntune, xnmiddle, fine pair
     - 10/0.5
     - 1 each
     - wide, so that the low end of the tuning window still conducts
   * - xrfine
     - 0.69/30, 15 kΩ
     - 1
     - sets a near 0.11 at tt
   * - xpfine_diode, xpfine
     - 8/1
     - 1 each
     - leave xnmiddle its vds at ss and 125 °C, where w = 2 needed 1.4 V of vsg
   * - xntail_a, xntail_b, fine tails
     - 12.8/4
     - 1 each
     - 16 µA from the local line
   * - xcout0 to xcout15, output capacitor
     - 30 × 30 MIM, 1.8 pF
     - 16
     - 29 pF for the ring's edge currents
   * - off devices (xpgate_off, xnvreg_off and the enable switches)
     - 0.42/0.15 to 4/0.15
     - 9
     - wide where they carry a branch's current

.. list-table:: ring_regulated
   :header-rows: 1

   * - Device
     - W/L (µm)
     - Number
     - Reason
   * - stage inverter xn1 to xn5, xp1 to xp5
     - 8/0.2, 20/0.2
     - one pair a stage
     - xn sets the ring's current, and xp is 2.5 times it for even edges near the PMOS threshold.
       l = 0.2 is the longest that keeps 700 MHz at ss and −40 °C within the regulator's range
       (doc/notes/ring_regulated_length.rst)
   * - tap inverter xntap, xptap
     - 2/0.2, 5/0.2
     - one pair a stage
     - a quarter of the stage, drives the restorer's 53 fF
   * - xcc, coupling capacitor
     - 5 × 5 MIM, 53 fF
     - 1
     - about seven times the NAND's input
   * - xrfb, NAND feedback
     - 0.35/100, 100 kΩ
     - 1
     - 6 ns with xcc
   * - NAND xprs, xpren and xnrs, xnren
     - 2.8/0.15 and 2/0.15
     - 2 each
     - small input, so xcc stays small, and PMOS for even edges against the series pair
   * - xpsharp, xnsharp
     - 2/0.15, 1/0.15
     - 1 each
     - steepens the NAND's edges
   * - xposc, xnosc, osc driver
     - 4.2/0.15, 1.5/0.15
     - 1 each
     - drives the buffer, the divider and 8 fF, with 2.8 times the NMOS for even edges

The stage PMOS devices carry their own wells on vreg. The restorer's PMOS widths were raised after
its first version shortened the high phase at ss and −40 °C
(doc/notes/ring_regulated_restorer_duty.rst).

Band plan
~~~~~~~~~

Every figure of this chapter comes from ``signoff sim`` runs of the schematic at revision 80add3b,
one bench and one corner at a time. The ring bench on the variant (benches/ring_regulated.sp) shares
its body with the bare ring's bench and prints the same figures. It runs ring_vco_regulated with the
bias cell feeding ibias, loaded by the clock buffer into 200 fF and the divider, and powers the
regulator and the ring from their own source for power_mw. Every run starts with vreg unloaded,
because the kicked ring draws no current at its operating point, so each run is read 15 ns after its
start (doc/notes/regulated_ring_start.rst). It runs at tt, ss and ff, each at −40 and 125 °C with
the corner's supply.

.. list-table:: Band plan figures, ring bench on the variant, ``signoff sim signoff/lulring.toml ring_regulated --corner C``, schematic
   :header-rows: 1

   * - Figure
     - tt, −40 °C
     - tt, 125 °C
     - ss, −40 °C
     - ss, 125 °C
     - ff, −40 °C
     - ff, 125 °C
   * - f_low_mhz (band 0, vtune 0.5 V), at most 400
     - 145.1
     - 62.0
     - 118.7
     - 59.0
     - 188.7
     - 65.4
   * - f_high_mhz (band 15, vtune vdd − 0.5 V), at least 700
     - 1182.0
     - 1246.4
     - 1050.8
     - 1103.8
     - 1371.2
     - 1430.8
   * - worst overlap_pct, at least 20
     - 50.6
     - 82.0
     - 49.8
     - 79.4
     - 53.0
     - 85.0
   * - bands of the worst overlap
     - 0 and 1
     - 5 and 6
     - 0 and 1
     - 4 and 5
     - 0 and 1
     - 6 and 7
   * - tuning_monotonic
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1
   * - band for 700 MHz, as the controller chooses it, and its vtune
     - 8, 0.94 V
     - 9, 0.91 V
     - 10, 0.80 V
     - 11, 0.81 V
     - 6, 1.05 V
     - 8, 0.89 V
   * - gain over 50 mV above that vtune (MHz/V)
     - 140
     - 461
     - 332
     - 594
     - 49
     - 562
   * - power_mw at 700 MHz, regulator and ring
     - 0.97
     - 0.97
     - 0.88
     - 0.88
     - 1.06
     - 1.05

.. csv-table:: Band frequencies in MHz at vdd/2, same runs
   :header: "Band", "tt, −40 °C", "tt, 125 °C", "ss, −40 °C", "ss, 125 °C", "ff, −40 °C", "ff, 125 °C"

   0, 213, 161, 169, 131, 282, 200
   1, 264, 197, 212, 163, 344, 241
   2, 320, 244, 259, 205, 410, 296
   3, 379, 299, 310, 252, 477, 360
   4, 439, 359, 364, 305, 548, 430
   5, 505, 423, 419, 360, 622, 504
   6, 566, 488, 477, 418, 695, 580
   7, 632, 558, 538, 478, 769, 658
   8, 697, 625, 596, 540, 842, 736
   9, 763, 696, 656, 602, 916, 815
   10, 829, 765, 716, 665, 991, 893
   11, 894, 834, 775, 727, 1063, 971
   12, 960, 902, 835, 790, 1135, 1048
   13, 1024, 970, 896, 851, 1206, 1124
   14, 1089, 1036, 953, 912, 1277, 1198
   15, 1152, 1102, 1011, 971, 1348, 1270

The range is met at every condition. Band 0 at 0.5 V lies at or under 188.7 MHz (ff, −40 °C) and
band 15 at vdd − 0.5 V at or over 1050.8 MHz (ss, −40 °C), against 400 and 700 MHz. The worst
overlap of adjacent bands is 49.8%, between bands 0 and 1 at ss and −40 °C, against at least 20%.

Unlike the bare ring, the regulated ring is slower hot than cold in every band. Its bands are wider
hot, where the worst overlap is 79 to 85%, than cold, where it is 50 to 53% between the lowest pair.
Cold, the upper half of a band gains far less than its lower half. At ff and −40 °C band 6 gains
141.5 MHz from vtune 0.5 V to vdd/2 and 20.4 MHz from vdd/2 to vdd − 0.5 V, and 700 MHz lies in that
upper half, so the gain there is 49 MHz/V. Hot the lower half gains 1.6 to 2.1 times as much as the
upper half. The gain at 700 MHz therefore spreads from 49 MHz/V at ff and −40 °C to 594 MHz/V at ss
and 125 °C, a factor of 12, and the pump-code rule, which sees only the band step, does not take
this out (doc/notes/regulator_fine_gain_spread.rst). The model bench of the variant reads the loop
at these gains (Regulated loop below).

An earlier regulator (revision bb20602) showed the same cold compression of the upper half, and it
missed the overlap row at −40 °C and the lowest band at ff and 125 °C
(doc/notes/regulated_band_overlap_cold.rst). Both rows are met on this one.

Temperature drift
~~~~~~~~~~~~~~~~~

The drift bench on the variant (benches/ring_drift_regulated.sp) chooses the band at vdd/2 at −40 °C
and at 125 °C as the controller does, and measures the window of each band at the other temperature.
It ran as ``signoff sim signoff/lulring.toml ring_drift_regulated --corner tt`` on the schematic.

.. list-table:: Drift bench on the variant, tt, schematic
   :header-rows: 1

   * - Figure
     - Value
   * - band chosen at −40 °C, its frequency at vdd/2
     - 8, 696.8 MHz
   * - band chosen at 125 °C
     - 9
   * - margin of 700 MHz inside the cold band's window at 125 °C
     - 6.29%
   * - margin of 700 MHz inside the hot band's window at −40 °C
     - 9.05%
   * - drift_margin_pct, at least 0
     - 6.29
   * - cold band at vdd/2 at 125 °C
     - 626.5 MHz
   * - drift_ppm_per_c, cold band at vdd/2
     - −644

The row is met with a margin of 6.29%, against 17.15% for the extracted bare ring. The regulated ring
drifts by −644 ppm/°C at a fixed code and vtune, which the fine span takes up.

Supply rejection
~~~~~~~~~~~~~~~~

The supply bench (``python3 -m benches.supply``) writes one deck for each ring, with the bias cell,
the clock buffer and the divider on the same vdd. In each it chooses the band for 700 MHz as the
controller does, sets vtune for 700 MHz, and reads the frequency with vdd 45 mV up and down.
pushing_mhz_v is the worse of the two steps. S is read from two vtune points and the vreg that they
give, and an .ac of vreg against vdd at the operating point gives the regulator's rejection. The
regulated ring's pushing spectrum is S times that rejection. The bare ring's is its step pushing
taken flat, because no .ac of the bare ring is run. Each spectrum is integrated for the jitter from
1 mV rms of white vdd noise, 10 kHz to 100 MHz, through the high-pass of the linear loop with the
corner's filter and fc = 1.2 MHz, the floor of the bandwidth row.

.. list-table:: Supply bench, ``signoff sim signoff/lulring.toml supply --corner C``, schematic
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss
     - ff
   * - pushing_mhz_v, regulated, ±45 mV step of vdd at 700 MHz
     - at most 30 MHz/V
     - 8.39
     - 11.15
     - 11.12
   * - ac_pushing_mhz_v, regulated, from .ac at 10 kHz
     -
     - 4.48
     - 2.15
     - 8.53
   * - supply_jitter_ps, regulated
     - at most 1 ps
     - 0.46
     - 0.45
     - 0.65
   * - s_ghz_v, regulated ring from its own rail
     -
     - 2.63
     - 1.99
     - 3.49
   * - band, vtune and vreg at 700 MHz
     -
     - 8, 0.874 V, 1.206 V
     - 11, 0.812 V, 1.157 V
     - 6, 0.982 V, 1.228 V
   * - ring current at 700 MHz (mA)
     -
     - 0.53
     - 0.52
     - 0.55
   * - bare_pushing_mhz_v, bare ring, from the clean-clone CI run of 19e2b13
     -
     - 228.5
     - 450.1
     - 134.7
   * - bare_s_ghz_v, bare ring from the whole vdd, same run
     -
     - 0.185
     - 0.420
     - −0.097
   * - bare_supply_jitter_ps, bare ring, same run
     -
     - 6.60
     - 13.05
     - 3.91

Each corner runs at its own temperature and supply (tt at 25 °C and 1.8 V, ss at 125 °C and 1.71 V,
ff at −40 °C and 1.89 V). Both rows are met at every corner. The CI run of revision e49de19
read the same figures at tt and ss, but 22.7 MHz/V, 0.59 ps and an S of 3.20 GHz/V at ff, at the
same band and vtune, while its .ac pushing at 10 kHz read 7.8 MHz/V. A step of 90 mV moves the
regulated ring by only about 0.14%, so the step figure at ff is good to about ±10 MHz/V
(doc/notes/regulator_supply_rejection.rst). The regulator takes the pushing down by
a factor of 12 to 40 against the bare ring with seven tuning units, and the supply-induced jitter
by a factor of 6 to 29. The bare ring's S from vdd is small and changes sign at ff, because its
V-to-I is referred to vdd/2 and the tuning current falls as vdd rises.
An earlier regulator, fed from the bias cell's ibias, pushed by 114.9 to 147.4 MHz/V (revision
d0a692f, doc/notes/regulator_supply_rejection.rst).

.. image:: supply_rejection.png

Pushing at 700 MHz against the frequency of the vdd disturbance (drawn by doc/supply_rejection.py
from the supply bench of the clean-clone CI run of 19e2b13, schematic, whose regulated step read
22.7 MHz/V at ff). The regulated curves are S times the .ac of vreg
against vdd, and the bare ring's lines are its step pushing drawn flat. The regulator's rejection
falls above a few megahertz, and the regulated pushing peaks at 179, 123 and 290 MHz/V near 50, 32
and 71 MHz at tt, ss and ff. The jitter row is met all the same, because a frequency disturbance at
f moves the phase by 1/f.

Noise
~~~~~

The regulator bench runs .noise of vreg with the stopped ring replaced by a resistor and a source
set from the ring's current at bands 7 and 8, because the stopped ring draws nothing in a
small-signal run. The regulator's output noise reaches the ring through S, and it was given a budget
of 5 nV/√Hz from 100 kHz to 10 MHz. The budget is missed at every corner and frequency.

.. list-table:: Output noise at vreg (nV/√Hz), regulator bench, ``signoff sim signoff/lulring.toml regulator --corner C``, schematic
   :header-rows: 1

   * - Frequency
     - Budget
     - tt
     - ss
     - ff
   * - 100 kHz
     - 5
     - 68
     - 62
     - 106
   * - 1 MHz
     - 5
     - 17.5
     - 29.9
     - 14.8
   * - 10 MHz
     - 5
     - 13.3
     - 26.1
     - 9.6

The regulator is its own term of the variant's jitter estimate, through the measured S (Regulated
loop below). The contributors were traced on an earlier version of the regulator,
before it had its own reference (doc/notes/regulator_noise_budget.rst), and have not been traced
again on this one.

Duty cycle
~~~~~~~~~~

The duty bench on the variant (benches/duty_regulated.sp) shares its body with the bare ring's duty
bench. It reaches each output frequency from 400 to 700 MHz in 50 MHz steps in the band and at the
vtune that give it, and measures the high time of clk_out into 200 fF, in 10 mismatch samples at
each corner. Each duty run waits 25 ns for the restorer's coupling capacitor to reach its running
charge before its own 3 cycles of settling (doc/notes/regulated_ring_start.rst). Each target takes
up to eight runs, because at ff and −40 °C the ring tunes so little near the top of its window that
four runs left some targets over 1% off (doc/notes/regulated_duty_search.rst).

.. list-table:: Duty cycle at clk_out, 400 to 700 MHz, ``signoff sim signoff/lulring.toml duty_regulated --corner C --samples 10 -j 3``, schematic, decks of revision 700f5a9
   :header-rows: 1

   * - Corner
     - Samples measured
     - duty_pct, 70 targets
     - Wall time a sample, ten runs on eight cores
   * - tt
     - 10 of 10
     - 48.45 to 50.51%
     - 94 to 151 s
   * - ss
     - 10 of 10
     - 49.00 to 50.92%
     - 129 to 249 s
   * - ff
     - 10 of 10
     - 47.90 to 50.50%
     - 148 to 358 s

The row (45 to 55%) is met at every sample.

Regulator figures
~~~~~~~~~~~~~~~~~

The regulator bench (benches/regulator.sp) runs the regulator with ring_regulated as its load, the
bias cell feeding ibias and vtune at vdd/2 through 16 kΩ. The regulator, the ring and the bias cell
each have their own supply, so that power_mw is the regulator's alone. en rises at 50 ns with hold
high and the band at 7, which also starts the ring as a load step. The band steps to 8 at 2.2 µs and
hold falls at 2.6 µs. settle_us is the last time after en rises that vreg lies more than 1% from its
mean over 2.0 to 2.2 µs. It is printed only when vreg follows the band step by at least half of the
tap's own step, so that an output stuck at a rail fails. The band step residual is read 80 ns after
the step, four reference cycles. The bench then runs an .ac from vtune, the .noise above, two
operating points for the DAC's span and one with en low.

.. list-table:: Regulator bench, ``signoff sim signoff/lulring.toml regulator --corner C``, schematic
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss
     - ff
   * - settle_us, vreg within 1% after en rises
     - at most 2
     - 1.19
     - 1.64
     - 0.91
   * - power_mw, ring current excluded
     - at most 0.3 at tt
     - 0.246
     - 0.197
     - 0.279
   * - band_residual_mv, band 7 to 8, 80 ns after the step
     -
     - 1.18
     - 2.99
     - 0.47
   * - band_residual_counts, in the bench's count of 1/64 of the ring's frequency
     -
     - 0.27
     - 0.67
     - 0.12
   * - band_overshoot_mv
     -
     - 0.69
     - 1.15
     - 0.62
   * - release_step_mv, vreg after hold falls against before
     -
     - −2.5
     - −3.2
     - −2.0
   * - release_peak_mv
     -
     - 6.0
     - 5.9
     - 6.2
   * - release_offset_mv, tap against set line during hold
     -
     - −9.8
     - −9.1
     - −10.3
   * - fine_gain, a, vreg over vtune at 10 kHz
     -
     - 0.109
     - 0.240
     - 0.051
   * - flat_db and flat_deg, vtune to vreg at 3.5 MHz against 10 kHz
     - within 1 dB and 5°
     - 0.43 dB, −2.2°
     - 0.22 dB, −3.0°
     - 0.83 dB, −1.9°
   * - vreg_low, code 0 at vtune 0.5 V (V)
     -
     - 0.977
     - 0.830
     - 1.064
   * - vreg_high, code 15 at vtune vdd − 0.5 V (V)
     -
     - 1.407
     - 1.356
     - 1.426
   * - span_mv, DAC and fine span together
     -
     - 430
     - 526
     - 363
   * - headroom_mv, vdd − vreg_high at the corner's supply
     - at least 200 at 1.71 V
     - 393
     - 354
     - 464
   * - off_current_na, en low
     - under 1000
     - 1.0
     - 28.5
     - 0.2
   * - s_ghz_v, ring from vreg between bands 7 and 8, hold high
     -
     - 2.61
     - 1.92
     - 3.49
   * - ring_ua, ring current at band 8, hold low
     -
     - 360
     - 251
     - 439

The bench's count is 1/64 of the ring's frequency. The search counts fb_clk over 64 reference
cycles, and near the target fb_clk runs at the reference's 50 MHz for every N, so one count is
1/64 of the frequency there, as the architecture's 1.6% says.

release_step_mv is read 0.2 to 0.3 µs after hold falls. The follower's offset leaves the set line
later, with the filter's time constant of about 6.5 µs, and the loop follows it within the fine
span. With en low vreg sits under 1 µV at every corner. Only ss runs at 1.71 V, and headroom_mv is
the room left above the highest vreg there, not a measured dropout. The dropout itself has not been
measured.

The bench does not print the span that the ring needs. The ring bench on the variant stands in for
it: at every corner and at both temperature ends band 0 at vtune 0.5 V lies at or under 188.7 MHz
and band 15 at vdd − 0.5 V at or over 1050.8 MHz, and the supply bench finds 700 MHz at vreg from
1.157 to 1.228 V, inside the span at each corner. These runs are at the corners without mismatch.

The fine gain spreads by a factor of 4.7, from 0.051 at ff and −40 °C to 0.240 at ss and 125 °C.
Kvco over the band step is the fine gain over the DAC step, which the controller's pump-code rule
takes as the same at every corner, so this spread reaches the loop's bandwidth
(doc/notes/regulator_fine_gain_spread.rst).

Regulated loop (pll_core_regulated)
-----------------------------------

pll_core_regulated is pll_core with ring_vco_regulated in place of ring_vco. Its ports, its
controller and every other block are the bare variant's, and only one ring is built into each
core, so no selector is needed. The controller runs with ICP_SCALE 212 (Controller
implementation), which puts the codes of the regulated ring's band steps of 35 to 100 counts at 2
to 11 over N = 8 to 14. The regulated ring's gain is about a third of ring_vco's, so the core
sets the charge pump's reference_fingers to 10, for cells of about 6.9 µA at tt in place of the
bare core's 2.17 µA (Charge pump).

The model bench of the variant (``python3 -m benches.model --variant regulated``, bench
model_regulated) fits the pump, detector, filter, precharge and bias as for the bare variant, with
the regulated ring as the filter's load. The ring's table is composed from two fits: the frequency
and supply current of ring_regulated on a swept vreg source, loaded by the buffer and divider, and
vreg against band and vtune from .dc sweeps of the regulator loaded by that current. One transient of
ring_vco_regulated at the 700 MHz point checks the composition, within 0.7 to 1.3% at the three
conditions run. The vtune path of the regulator has no pole below about 20 MHz, so the linear loop
takes its measured .ac response, divided by its slope at dc, in series with Kvco. The controller RTL
runs unchanged in the real-number model at ICP_SCALE 212, for N = 8 to 14, and the linear loop is
read at the locked band and vtune with the band step as measured, one count high and one count low.

The jitter estimate of the variant has five terms: the ring's own white and flicker noise on a
clean vreg, from the impulse sensitivity of ring_regulated and its devices' .noise, the regulator's
output noise from .noise at vreg with the ring as its load, referred through S, the loop filter's
resistors through Kvco and the vtune path, and the pump. Every term is an estimate from simulated
device noise. doc/phase_noise_regulated.png shows them at the worst condition of the last sign-off
run.

.. image:: phase_noise_regulated.png

The loop bench of the variant (``python3 -m benches.loop --variant regulated``, bench
loop_regulated) runs pll_core_regulated on transistors at tt and N = 14, as the bare loop bench
does, from the band that the search keeps and the vtune at which the ring gives 700 MHz with the
regulator's lines settled in lock. A preset more than 0.5% from 700 MHz stops the bench, because the
secant steps cannot see the fine part flatten.

Results
~~~~~~~

Figures from the clean-clone CI run of revision eba7d18 (schematic, model fitted at the
condition). The bandwidth and margin are taken over N = 8 to 14 and the three readings of the band
step. At tt and 125 °C and at ff and 125 °C the bench stopped at its filter fit
(doc/notes/regulated_filter_fit_hot.rst). ``signoff sim`` runs of all six conditions on the
present revision, whose pll_core_regulated keeps the pump's cells of 6.9 µA, gave the same figures
and the same two stops, to the digits shown but at ff and −40 °C, where they read 11.77 ps,
0.196 to 5.60 MHz and 27.9 to 66.8°.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt, −40 °C
     - ff, −40 °C
     - ss, −40 °C
     - ss, 125 °C
   * - lock time from reset, µs
     - 25
     - 21.9, N = 8 not locked in 60
     - 21.9, N = 10 and 13 not locked in 60
     - 21.9
     - 21.9
   * - unity-gain frequency, MHz
     - 1.2 to 3.5
     - 0.184 to 5.89
     - 0.196 to 5.61
     - 1.20 to 5.37
     - 5.19 to 8.90
   * - phase margin, °
     - 55
     - 32.7 to 68.2
     - 28.0 to 66.8
     - 42.7 to 69.1
     - 6.6 to 37.5
   * - jitter at 700 MHz, ps (estimate)
     - 15 (12 stretch)
     - 9.43
     - 11.75
     - 7.90
     - 18.19
   * - of which the regulator's term
     -
     - 9.09
     - 11.39
     - 7.48
     - 17.03

The fine gain at vdd/2 and its ratio to the DAC step were 0.049 and 2.35 per volt at tt and
−40 °C, 0.026 and 1.21 at ff and −40 °C and 0.324 and 10.3 at ss and 125 °C, and S at 700 MHz 3.20,
3.40 and 2.00 GHz/V, in ``signoff sim signoff/lulring.toml model_regulated`` runs of revision
ae3678d at those conditions. The regulated ring's tuning curves from the ring bench of the same CI
run are in doc/tuning_curves_regulated.png.

.. image:: tuning_curves_regulated.png

The rows miss because the regulator's fine part does not do what the pump-code rule assumes. vreg
is bent against vtune: the fine pair balances at the string's top, near 0.7 V at tt and −40 °C, and
is steered to one side a few hundred millivolts away, so a band reaches about 25 MHz above its vdd/2
frequency and about 120 MHz below it, and Kvco moves by a factor of seven within one band
(doc/notes/regulated_fine_span_shape.rst). The controller chooses the band from the vdd/2
frequencies, so some targets lock at the flat end of a band or do not lock. Across the corners the
fine gain over the DAC step spreads by 8.5, which one scale cannot take out.

At tt and N = 14 the loop bench stops at its preset. The search keeps band 7, which the ring gives
at 669.1 MHz with hold high, but once hold falls the follower's offset of about 10 mV drains from
the set line and band 7 tops out at 684 MHz (doc/notes/regulated_loop_held_offset.rst). Locked by
hand in band 8 with the searched code 9, outside sign-off, the transistor loop held 9.17 ps of
phase error, drew 2.29 mW and agreed with its model within 7.80%, but its fitted unity-gain
frequency was 5.38 MHz against 3.5 (doc/notes/regulated_loop_bandwidth.rst).

Three attempts at the regulator are recorded in doc/notes/regulator_fine_gain_spread.rst. A
degenerated fine pair with a resistor sink brought the spread to 2.06 but left the band step's
residual over one count at ss and 125 °C. A fine part moved onto the foot of the string and of the
set filter made vreg linear in vtune, the hold offset 1.5 mV and the spread 1.71, but raised the
pushing to 31 MHz/V and the supply-induced jitter to 12 ps at tt. Neither was kept, and the rows
stand in signoff/pending with these figures.

Phase-frequency detector
------------------------

The pfd is a tri-state phase-frequency detector of NAND gates. Each input
passes through its own inverter into an edge-set latch of four gates, which
raises the output of that side on the rising edge of its input. When both
sides are set, a four-input NAND starts the reset, which clears both latches
after a delay of a poly resistor charging a gate capacitor. The outputs then
stay high together for the reset pulse, so the charge pump never sits in a
dead zone. Each side drives a complementary output pair for the pump's
steering switches.

=======  =========  ==========================================
Port     Direction  Function
=======  =========  ==========================================
vdd      supply     1.8 V
vss      supply     ground
ref      input      reference clock, 50 MHz
fb       input      divided clock from the divider
hold     input      holds both latches cleared while high
up       output     high while ref leads, and during the reset
up_b     output     complement of up
down     output     high while fb leads, and during the reset
down_b   output     complement of down
=======  =========  ==========================================

Input paths
~~~~~~~~~~~

The ref and fb paths are identical. Each input sees one inverter (NMOS
0.65 um, PMOS 1.3 um, l 0.15 um), and each inverter drives one NAND input of
its latch and nothing else, so both latches see the same buffer delay and the
same load. The input capacitance at fb is 2.3 to 2.4 fF at every corner
(pfdcp_dc, run by hand at tt, ss, ff and both crossings, schematic), and ref
has the same buffer.

Reset delay
~~~~~~~~~~~

The reset pulse is the time that up and down are both high. A chain of
inverters in the reset path gave 222 ps at ff and 382 ps at ss, a spread that
does not fit the 200 to 350 ps window (pfd_reset_spread). The delay therefore
comes mostly from an RC ramp. The four-input NAND turns on a PMOS (w 3 um),
which charges a gate capacitor (PMOS, w 1 um, l 1 um, in inversion) through a
res_high_po of w 0.35 um and l 8.5 um (about 8.2 kOhm). The ramp drives a NOR
with a wide NMOS (w 2 um) and a weak series pull-up (w 1 um), which trips near
0.4 vdd, where the ramp is steep and the trip point matters least. The second
NOR input is hold, so hold high keeps both latches cleared. An NMOS (w 1 um)
empties the ramp as soon as the NAND output rises, so each cycle starts from
0 V and only the rising ramp sets the pulse.

The gate capacitor follows the oxide thickness, which moves less over the
corners than the MIM capacitance, and its value does not depend on the
resistor and capacitor corners. The resistor still moves with them, and the
logic around it moves with the transistors, so the ratio of the slowest to the
fastest corner is about 1.5.

Outputs
~~~~~~~

Each latch output goes through an inverter and then splits into two paths of
equal depth. One path is an inverter (PMOS widened to 1.8 um), the other a
transmission gate (NMOS 0.5 um, PMOS 1 um), and each ends in a driver inverter
(NMOS 1 um, PMOS 2 um). The transmission gate stands in for an inverter delay,
so up and up_b switch together. Skew between a pair and its complement turns
into charge in the pump at about 1 to 2 ps of phase error for each ps of skew,
because the pump's steering switches cross at the wrong moment. An untuned
version of this stage, with 12 to 14 ps of skew on one edge, moved the static
phase error by 20 ps at tt.

Results
~~~~~~~

The figures come from the schematic, with junction areas and wire loads, on
the pfdcp deck (pfd, charge_pump and loop_filter, icp = 14, vctrl at the
centre of the window). At tt, ss and ff the sampled figures come from the
clean-clone CI run of revision 19e2b13 and the nominal ones from scratch copies
of its decks with mismatch off. The two crossing rows were run by hand and by
``signoff sim`` on an earlier revision, with the pump's former cells of
6.9 uA, and have not been repeated. The skew is the larger of the rising and
falling crossing differences of a pair.

==================  ===========  ===========  =========  ===========
Corner              Reset pulse  Reset pulse  up skew    down skew
                    nominal ps   10 samples   ps         ps
==================  ===========  ===========  =========  ===========
tt                  263          253 to 266   2.8        6.0
ss                  328          312 to 332   5.0        9.6
ff                  215          208 to 214   1.9        3.8
ss, -40 C           303          285 to 305   13.6       9.7
ff, 125 C, 1.71 V   252          240 to 255   1.6        2.5
==================  ===========  ===========  =========  ===========

The pfd draws about 20 uA at 50 MHz (36 uW at tt), most of it in switching.

Charge pump
-----------

The charge pump steers two constant currents. An UP source of PMOS legs and a
DOWN sink of NMOS legs conduct all the time, and a pair of switches under each
of them sends the current either to vctrl or to a dummy node. A follower
amplifier holds the dummy node at vctrl, so the switch nodes stay at the same
voltage whichever way the current goes, and no charge is shared when a pulse
starts or ends. With en low, every steering switch opens and two park devices
take both currents into the dummy node, so vctrl sees no current whatever up
and down do.

=======  =========  ==================================================
Port     Direction  Function
=======  =========  ==================================================
vdd      supply     1.8 V
vss      supply     ground
up       input      UP current to vctrl while high
up_b     input      complement of up
down     input      DOWN current from vctrl while high
down_b   input      complement of down
ibias    input      about 17 uA sourced by the bias block
icp0     input      code bit, 1 unit
icp1     input      code bit, 2 units
icp2     input      code bit, 4 units
icp3     input      code bit, 8 units
en       input      hold_b, low parks both currents in the dummy node
vctrl    output     loop filter node
=======  =========  ==================================================

The pump current is icp times one reference cell's current in each direction:
2.17 uA at tt in pll_core and about 6.9 uA in pll_core_regulated (Legs and
references). In the model bench the controller sets codes 3 to 13 in pll_core,
7 to 28 uA at tt.

The subcircuit takes one parameter, reference_fingers, the number of 2 um
fingers of the NMOS reference diode. pll_core leaves it at 32 and
pll_core_regulated sets 10, because the regulated ring's gain is about a third
of ring_vco's and its loop needs cells of the former size.

Legs and references
~~~~~~~~~~~~~~~~~~~

A unit leg carries one cell's current. The NMOS cell is a source device of w 8 um and l 2 um
in four fingers under a cascode of w 4 um and l 0.5 um, and the PMOS cell is a
source device of w 32 um and l 2 um in eight fingers under a cascode of w 16 um
and l 0.5 um. Both source devices run at the same overdrive, and the cascode
gate lines hold their drains 0.12 to 0.19 V from the rail at every corner.
The DOWN sink has 15 NMOS cells and the UP source 15 PMOS cells, wired as legs
of 1, 2, 4 and 8 cells to icp0 to icp3.

ibias flows into a low-voltage cascode diode of reference_fingers 2 um fingers,
8 NMOS cells in pll_core and 2.5 in pll_core_regulated, so that a cell carries
an eighth or 0.4 of ibias. Two NMOS cells from it feed a PMOS low-voltage cascode diode of two
PMOS cells, which sets the gate line of the UP legs. Every current device uses
2 um (NMOS) or 4 um (PMOS) fingers, because the kit bins its models on finger
width (charge_pump_finger_bins). The cascode gate lines, vcn and vcp, come from
plain mirrors of ibias, so that they do not depend on the cascoded reference
that they bias (charge_pump_bias_startup).

A leg is selected on its cascode gate, which is switched between vcn (or vcp)
and the rail. The source gate lines never move with the code.

Steering and parking
~~~~~~~~~~~~~~~~~~~~

=================  ==============================  ===========================
Switch             Device                          Gate
=================  ==============================  ===========================
UP to vctrl        PMOS, w 12 um, l 0.15 um        NAND(up, en)
UP to dummy        PMOS, w 12 um, l 0.15 um        NAND(up_b, en)
UP park            PMOS, w 1 um, l 0.15 um         en
DOWN to vctrl      NMOS, w 4 um, l 0.15 um         NOR(down_b, en_b)
DOWN to dummy      NMOS, w 4 um, l 0.15 um         NOR(down, en_b)
DOWN park          NMOS, w 0.5 um, l 0.15 um       en_b
=================  ==============================  ===========================

The NAND gates fall fast and rise slowly, and the NOR gates rise fast and fall
slowly, so that both switches of a pair conduct while their gates cross and
the switch node never floats.

Dummy follower
~~~~~~~~~~~~~~

The follower is two five-transistor amplifiers in parallel, an NMOS pair
(w 24 um, l 0.5 um, tail of two cells) for the upper part of the window and a
PMOS pair (w 32 um, l 0.5 um, tail of two cells) for the lower part. Their outputs and
their inverting inputs are the dummy node, and their non-inverting inputs are
vctrl. The NMOS pair's loads have a low gate voltage (w 32 um, l 0.5 um), which
keeps the pair saturated up to about vdd - 0.4 V. Two MIM capacitors of 1.25
pF hold the dummy node while one current is steered away during a phase
error.

The follower's error matters more than its speed, because each millivolt
between dummy and vctrl moves the static phase error, in inverse proportion to
the pump current. The follower also has to carry the difference of the UP and
DOWN currents whenever both sit in the dummy node, and its transconductance
turns that difference into an offset (charge_pump_dummy_offset). With both
currents steered to the dummy node, the offset stays within 10.5 mV over the
window at tt, ss and ff (pfdcp_dc, schematic, pll_core's pump, CI run of
19e2b13).

The pump presents 67 to 92 fF at vctrl with both currents in the dummy node
(pfdcp_dc, same run, every corner), mostly the follower's input gates
(charge_pump_vctrl_load). With UP steered to vctrl at the top of the window,
its switch node brings this to 207 to 211 fF.

Results
~~~~~~~

The figures come from pll_core's pump (reference_fingers 32) on the schematic,
with junction areas and wire loads, in the clean-clone CI run of revision
19e2b13, each corner at its own temperature (tt 25 C, ss 125 C, ff -40 C).
pfdcp_dc holds vctrl at five points of the window
(0.5 V to vdd - 0.5 V) with static inputs. The mismatch is (UP - DOWN) over their
mean. pump_code_error_pct is the largest departure of the UP or DOWN current per
code unit at codes 5, 8 and 14 from that of code 15, at the centre of the window,
against at most 1% (the pump_code_scale row).

==================  ======  ======  ======  ======  ===============  ==========
Corner              icp 5   icp 8   icp 14  icp 15  Mismatch at      Code
                    uA      uA      uA      uA      icp 14, %        error, %
==================  ======  ======  ======  ======  ===============  ==========
tt                  10.85   17.35   30.36   32.53   -0.23 to 0.15    0.017
ss                  9.90    15.84   27.71   29.69   -0.07 to 0.25    0.032
ff                  12.34   19.74   34.54   37.01   -0.41 to 0.13    0.017
==================  ======  ======  ======  ======  ===============  ==========

The currents are UP at the centre of the window.

pfdcp runs pfd, charge_pump and loop_filter at icp = 14 with 50 MHz on both
inputs, with 10 mismatch samples (50 values each) in the same CI run, and
nominal in scratch copies of that run's decks with mismatch off.
The limit is 150 ps either way. The DC mismatch comes from a second pump in the
deck, which is a sample of its own under mismatch. Power is that of the pfd and
the pump at the centre of the window, with ibias counted in the bias block.

==================  ==============  ==============  ============  ========
Corner              Phase error     Phase error     DC mismatch   Power
                    nominal, ps     10 samples, ps  10 samples %  uW
==================  ==============  ==============  ============  ========
tt                  7.7 to 17.1     -14.2 to 96.5   -3.0 to 3.0   125
ss                  -0.5 to 20.9    -33.7 to 98.0   -2.4 to 2.6   115
ff                  1.8 to 26.5     -12.7 to 98.4   -3.7 to 3.4   141
==================  ==============  ==============  ============  ========

pfdcp_hold runs the loop's precharge for 2 us: hold high, en low, ref at
50 MHz and fb at 45 MHz, with the filter's divider holding vctrl near vdd/2.
A second copy leaves its pfd running, so that up and down toggle, with en low.
The figures come from the same CI run.

=======  ===============  =================  ==============
Corner   hold_drift_mv    parked_drift_mv    Pump supply uA
=======  ===============  =================  ==============
tt       1.7e-8           7.4e-5             46.3
ss       4.5e-9           5.6e-5             44.1
ff       2.1e-8           7.7e-5             51.1
=======  ===============  =================  ==============

A copy of pfdcp_hold with the pfd running and en high, as in the plan before
the review, moved vctrl by 328 mV at tt.

Testbenches
~~~~~~~~~~~

pfdcp holds vctrl at each window point with a voltage source and reads the
charge of each reference cycle as the integral of that source's current. One
transient per point runs a warm-up cycle and then four cycles with fb about
80 and 30 ps early and 30 and 80 ps late. The offsets are measured at the pfd's
pins. The two early points give the line of the DOWN side and the two late
points the line of the UP side, and the static phase error is the zero of
whichever line holds there. The reset pulse, the output skew and the power
come from the warm-up cycle at the centre point. A 25 ps time step keeps the
charge integral within 0.2 ps of a 10 ps step. A 50 ps step read 4.7 ps high at
tt. One sample takes about 35 s.

pfdcp_hold takes about 45 s and pfdcp_dc about 6 s at tt.

Loop filter
-----------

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
R1       res_high_po, w 0.69 um, l 42.6 um      20.6 kOhm
C1       16 cap_mim_m3_1 of 29.5 x 29.5 um      28.1 pF
C2       cap_mim_m3_1, 12.3 x 12.3 um           0.31 pF
R3       res_high_po, w 0.69 um, l 11.6 um      6.0 kOhm
C3       cap_mim_m3_1, 5.33 x 5.33 um           0.060 pF
=======  =====================================  ===============

C1 is split into units because the kit's device generator draws MiM plates up
to 30 um on a side. The resistors are 0.69 um wide to keep their substrate
capacitance near 4 fF. R1 is 1.3 times its first value and C2 1/1.3 of it, which
raises the loop gain by 1.3 with the pole of R1 and C2 in place, because on the
extracted ring the bandwidth fell under 1.2 MHz at ss for the N whose lock lies
half a band step from vdd/2 (doc/notes/bandwidth_half_step.rst). Each element is its own subcircuit (loop_filter_r1,
loop_filter_c1 and so on), so that a testbench can measure it alone.

Precharge
~~~~~~~~~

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
~~~~~~~

The figures below come from the schematic, with junction areas and wire loads,
run by ``signoff sim`` on the deck filter_ac at each corner, outside CI. The
crossings (ss at -40 C, and ff at 125 C and 1.71 V) have not been run with the
present R1 and C2.

filter_ac drives vctrl with an ac current, loads vtune with 0.1 pF for the ring
input, and compares vctrl/i and vtune/i from 10 kHz to 100 MHz with the ideal
network built from the element values that the same deck measures. The error
columns are the largest magnitude and phase errors over that band
(z_error_pct and phase_error_deg).

==================  ======  ======  ======  ======  ======  ======  ======
Corner              R1      C1      C2      R3      C3      Error   Phase
                    kOhm    pF      pF      kOhm    pF      %       deg
==================  ======  ======  ======  ======  ======  ======  ======
tt                  20.57   28.13   0.310   5.983   0.0601  3.15    0.92
ss                  24.46   31.57   0.351   7.091   0.0693  3.15    0.87
ff                  17.34   24.88   0.272   5.058   0.0516  3.18    0.98
==================  ======  ======  ======  ======  ======  ======  ======

The error grows with frequency and is largest at 100 MHz. It comes from the
vctrl wire estimate (cw_vctrl, 10 fF) and the resistors' substrate capacitance,
together about 4% of C2. With the first R1 and C2, a run of the same deck at tt
that listed the error at each frequency gave under 0.15% from 10 kHz to 3.5 MHz,
the top of the loop bandwidth range. That run has not been repeated with the
present values.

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

Bias
----

The bias is a beta multiplier on res_high_po. Its NMOS pair has a 1:4 ratio
(xnref against xndeg1 to xndeg4, each w 2 um, l 2 um), a 17.6 kOhm degeneration
resistor sits under the wide side, and a 1:1 PMOS mirror (w 4 um, l 2 um)
closes the loop. Each core branch carries 5 uA. ibias_vco and ibias_amp are two
PMOS units each on the core's gate line (pbias) and source 10 uA into a
diode-connected NMOS in the user block. There is no cascode, because the unit
length of 2 um already holds an output within 2% for output voltages from 0.3 to
1.3 V (a dc sweep of one output at the kit's tt, ss and ff sections at 25 C).

ibias_cp, the charge pump's reference, is a voltage over a resistor instead, so
that the pump current times the loop filter's R1 holds over process and
temperature. Two beta-multiplier units run 10 uA through xnsense_ref (w 0.42 um,
l 1 um), whose gate sits on ref_top. xnctl and the PMOS diode line pline close a
loop that sets the current into six series units of R1's own geometry
(res_high_po, w 0.69 um, l 32.8 um) so that ref_top equals that vgs, about 1.0 V.
3.2 PMOS units on pline, the third 1.2 units wide, give about 17 uA at tt
(doc/notes/transistor_bandwidth_ss.rst). A 4 pF capacitor on the
sensing node sets the loop's dominant pole. The product of this current and R1
moves by 19% over the nine corner and temperature points, where the beta
multiplier's moved by a factor of 1.8 (doc/notes/loop_gain_spread.rst).

=========  ==============  =========================================
Port       Direction       Function
=========  ==============  =========================================
vdd        supply          1.8 V
vss        supply          ground
pd         input           power-down while high
ibias_cp   output          17 uA at tt into the charge pump's diode,
                           the vgs of xnsense_ref over 6 R1 units
ibias_vco  output          10 uA into the ring's diode
ibias_amp  output          10 uA spare, may be left open
=========  ==============  =========================================

Start-up
~~~~~~~~

A weak PMOS (w 0.42 um, l 15 um, gate pd) pulls a sense node high while nbias is
low, and the sense node turns on a kick NMOS that pulls pbias down. Once nbias
has risen, the sense NMOS holds the sense node near vss and the kick device is
off. The pull-up draws about 0.7 uA in operation, which is the only static cost
of the start-up. The kick device is 8 um long so that the outputs overshoot by
less than a factor of 2 while the loop settles. The outputs must be within 2% of their final value 1 us after
pd falls.

Power-down
~~~~~~~~~~

With pd high, pbias is pulled to vdd, nbias and the sense node to vss, and each
output to vss through a long NMOS (w 0.42 um, l 0.5 um). Every branch is then
off and the user's mirrors are held off. Leaving ibias_amp open does not move
the other outputs measurably (open_amp_shift_pct stays below 1e-8 %).

Results
~~~~~~~

The figures come from the schematic, with junction areas and wire loads, in the
bias bench (benches/bias.sp) of the clean-clone CI run of revision afa2a87, each
corner at its own temperature (tt 25 C, ss 125 C, ff -40 C). One corner alone runs
as ``signoff sim signoff/lulring.toml bias --corner C``. The deck loads each
output with an NMOS diode (w 2 um, l 1 um) and 20 fF of wire, and drives pd
through 200 Ohm with a 100 ps edge. ibias_vco and ibias_amp give the same current
to five digits, so one value is listed. In the model bench's fit of the same run,
ibias_cp was 16.82 and 17.94 uA at tt, 15.04 and 15.91 uA at ss and 19.52 and
21.28 uA at ff, each at -40 C and 125 C.

=================  ========  =========  ========  ======  ===========
Corner             ibias_cp  ibias_vco  Start-up  Power   Off current
                   uA        uA         us        mW      nA
=================  ========  =========  ========  ======  ===========
tt                 17.28     9.98       0.464     0.144   0.05
ss                 15.85     10.32      0.584     0.133   1.09
ff                 19.47     10.26      0.358     0.163   0.04
=================  ========  =========  ========  ======  ===========

The power includes the three output currents. It exceeds the 0.1 mW share of
bias and loop filter in the plan at every point, because the pump's reference
adds about 0.07 mW, and that share is raised to 0.15 mW at tt. The loop's total
stays far under its limit.

Dependence on resistor and temperature
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The output does not follow 1/(mu R^2) closely, because the wide side of the
NMOS pair runs in moderate inversion (about 0.1 V above threshold in an
operating-point run at tt). Runs of bias.sp by hand at the kit's hh and ll
sections (typical transistors, resistors high or low) at 25 C give 8.13 uA and
13.04 uA. Against the resistor's value at those sections (+13.8% and -14.7%,
from an operating-point run of the resistor alone), the output goes as about
R^-1.6. The slope over temperature at tt is +0.25%/C from -40 C to 125 C. With
the resistor's own temperature coefficient taken out as R^-1.6, the rest goes
as about T^1.0 in kelvin, where the square law with a mobility falling as
T^-1.5 would give T^1.5.

The transistor corners move the output little. Runs of bias.sp by hand at the
kit's ss and ff sections at 25 C give 10.42 uA and 9.57 uA, which is +1.9% and
-1.6% once the small resistor change of those sections (-1.6% and +1.6%) is
taken out. Most of the spread over the crossings therefore comes from the
resistor and the temperature. The crossings give 6.9 to 15.3 uA on ibias_vco and
ibias_amp. This is why the pump no longer takes its reference from the beta
multiplier: that dependence belongs to the ring's reference current and the
spare output, while ibias_cp follows only the vgs of xnsense_ref over R1.

Divider
-------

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
~~~~~~~~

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
~~~~~~~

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
~~~~~~~~

The divider has no reset. One-transient copies of the bench at 700 MHz were started at tt, ss and
ff from four initial states of every flop node and every net between the cells (all low, all high,
and two random sets). In each of the 96 starts, every divider counted right from input cycle 15 on.

Clock buffer
------------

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
~~~~~~~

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

Crossings of the ranges
-----------------------

``make crossings`` runs each block's shortest bench and the model bench once, outside CI, at slow
and cold (ss, −40 °C, 1.71 V, resistors and capacitors high) and at fast and hot with low supply
(ff, 125 °C, 1.71 V, resistors and capacitors low), with ``signoff sim``, the ring extracted and
the other blocks as schematics. Every row held in the runs recorded here. The bias, filter, buffer
and divider rows come from a run before the ring was drawn and have not been repeated, because
none of those blocks has changed since. The pump, ring, start and model rows come from runs of
the present revision, with seven tuning units and pump cells of 2.17 µA. The start deck failed at
slow and cold at first, because its count window was too short for the slowest band 8
(doc/notes/ring_start_count_window.rst), and both of its figures below are from the mended deck.

.. list-table::
   :header-rows: 1

   * - Bench and figure
     - Limit
     - ss, −40 °C
     - ff, 125 °C, 1.71 V
   * - bias, start_us
     - at most 1
     - 0.235
     - 0.196
   * - bias, ibias_ua
     -
     - 6.88
     - 15.27
   * - filter_ac, z_error_pct
     - at most 5
     - 2.59
     - 2.72
   * - filter_hold, settle_us
     - at most 2
     - 0.83
     - 0.57
   * - filter_hold, leak_pa
     -
     - 0.0004
     - 30.1
   * - pfdcp_hold, hold_drift_mv
     - at most 1
     - 1.6e-8
     - 2.3e-9
   * - pfdcp_dc, pump_code_error_pct
     - at most 1
     - 0.029
     - 0.092
   * - buffer, rise_ps and fall_ps
     - at most 100
     - 70.7, 52.1
     - 55.2, 53.2
   * - divider, miscounts_50mhz
     - 0
     - 0
     - 0
   * - ring, f_low_mhz
     - at most 400
     - 221.7
     - 179.6
   * - ring, f_high_mhz
     - at least 700
     - 827.4
     - 1180.6
   * - ring, worst overlap_pct
     - at least 20
     - 75.6
     - 79.4
   * - ring_start, count_error_pct
     - within ±1
     - −0.064
     - −0.070

   * - model, lock time from reset, N = 8 to 14
     - at most 25 µs
     - 21.87
     - 21.87 to 22.51
   * - model, unity-gain frequency over N and the three readings
     - 1.2 to 3.5 MHz
     - 1.43 to 1.89
     - 1.92 to 2.84
   * - model, phase margin, same
     - at least 55°
     - 66.4 to 68.4
     - 62.0 to 65.7
   * - model, jitter at 700 MHz, estimate from simulated device noise
     - at most 15 ps
     - 6.60
     - 8.11

The bias current spreads from 6.9 µA to 15.3 µA over the crossings, and the pump current with it.
The model bench carries that spread into the bandwidth.
