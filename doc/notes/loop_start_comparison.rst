Model comparison on the start transient
=======================================

The loop bench compares the model with the transistor loop on the response to the start, the
1.5 ns phase error at the release of hold, over the settling and the 20 held cycles. The
reference is no longer delayed by 1 ns after the held cycles, so the closed-loop run ends one
reference edge after them. The model starts from the transistors' state one oscillator cycle
before the edge that the divider turns into the first feedback edge after the release: vctrl, the
top of C1, vtune, band, pump code, N and the time to the next reference edge. It then runs in the
step mode of model_bench.sv with a step of 0. Each response is taken from its own static offset,
the mean of its last five held cycles. model_error_pct is the largest difference of the two over
every compared cycle, as a share of the transistors' start error from that offset.

A first version fitted the transistor loop's own gain on the same response: the linear loop of
model/loop.py, built as the settling length is, fitted by least squares with one free parameter,
a factor on the pump current and so on the open-loop gain. The large signal of the start biased
that fit, and it now runs on a 0.25 ns reference step after the held cycles
(doc/notes/transistor_bandwidth_ss.rst). The figures of the start fit are kept below.

Results
-------

Every run below used the extracted ring and schematic blocks. The step comparison is that of the
clean-clone CI run of 1e2511d. The fitted band row was widened after a first round of runs
(doc/notes/loop_start_vtune_swing.rst). The tt run gave the same figures on either row, and the
0.3% run below was made on the narrower one, where its vtune stayed.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt, step
     - tt, start
     - ss, step
     - ss, start
     - ff, step
     - ff, start
   * - model_error_pct (%)
     - 5.9
     - 13.6
     - 10.9
     - 13.8
     - 7.7
     - 12.5
   * - lock_error_ps
     - 26.2
     - 26.2
     - 24.1
     - 24.5
     - 14.6
     - 13.4
   * - spur_dbc
     - −66.9
     - −67.6
     - −67.8 (floor)
     - −67.8 (floor)
     - −57.5
     - −58.6
   * - power_mw
     - 3.28
     - 3.29
     - 3.07
     - 3.07
     - 3.51
     - 3.51
   * - settle_cycles
     - 105
     - 105
     - 144
     - 144
     - 77
     - 77

The transistor loop's gain against the linear loop's:

.. list-table::
   :header-rows: 1

   * - Corner
     - bandwidth_mhz
     - loop_gain_ratio
     - transistor_bandwidth_mhz
     - bandwidth_ratio
     - gain_fit_error_pct
   * - tt
     - 1.93
     - 0.90
     - 1.74
     - 0.90
     - 12.6
   * - ss
     - 1.21
     - 0.86
     - 1.04
     - 0.87
     - 8.9
   * - ff
     - 2.70
     - 0.99
     - 2.69
     - 0.99
     - 20.1

The start comparison reads larger than the step comparison because the first cycles of the start
carry 1.5 ns pump pulses from a loop that has not settled, where the model's pump and filter
differ most from the transistors'. At tt the transistors correct 232 ps in the first reference
cycle and the model 296 ps, and the difference peaks at 208 ps (13.6% of the start) in cycle 5.
The linear loop takes the detector's sampling as a delay of half a period plus 1 ns, so it
corrects under 50 ps in the first cycle, where the fit's largest residual (190 ps) lies. That
residual comes from the sampling model more than from the gain.

The fitted factor is under 1 at every corner, and most where the band's gain falls over the
start's vtune swing (doc/notes/transistor_bandwidth_ss.rst). At ss the transistor loop's fc of
1.04 MHz lies under the 1.2 MHz floor that the transistor_bandwidth row would hold.

model/control.py counted the band step over 256 reference cycles when these runs started, so
band_step_counts reads twice the 1e2511d figures. The pump codes are those of 1e2511d (10 at tt,
15 at ss, 7 at ff), and so are the bands (7, 11 and 5).

Preset frequency offset
-----------------------

A run at tt with ``--offset-ppm 3000`` moves the preset vtune along the preset's last secant so
that the ring starts 0.3% fast. A ring run at that vtune measured 2,924 ppm.

.. list-table::
   :header-rows: 1

   * - Figure
     - No offset
     - 0.3% fast
   * - model_error_pct (%)
     - 13.6
     - 12.5
   * - loop_gain_ratio
     - 0.90
     - 1.05
   * - transistor_bandwidth_mhz
     - 1.74
     - 1.97
   * - gain_fit_error_pct
     - 12.6
     - 15.6
   * - lock_error_ps
     - 26.2
     - 27.6
   * - spur_dbc
     - −67.6
     - −63.4

model_error_pct moves by 1.1% of the step, because the model starts from the transistors' own
vtune and so carries the same frequency error. The gain fit does not: the linear loop starts
locked in frequency, and the fit takes up the frequency error as 16% more gain. The bench's own
preset is two secant steps from vdd/2, and the offset run's preset landed 76 ppm from where it
was asked. If the factor moves in proportion, a preset error of that size moves it by about 0.4%.

Other divider ratios
--------------------

``python3 -m benches.loop --ratio N`` runs the bench at 50 MHz × N for N = 8 to 14, 14 by
default. The band search, the preset, the ring decks' divider setting, the loop deck, the spur's
reference count and the fit's divider delay all follow N. The fit's ring runs are all set to N
so that the divider delay is measured at that ratio. A run at tt with N = 11 in a copy of the
sign-off environment gave:

.. list-table::
   :header-rows: 1

   * - Figure
     - N = 11
   * - band, band step, pump code
     - 4, 32, 7
   * - divider delay (ps)
     - 344.9
   * - start_error_ps
     - 1507
   * - lock_error_ps
     - 8.9
   * - spur_dbc
     - −59.6
   * - power_mw
     - 2.75
   * - model_error_pct (%)
     - 7.1
   * - bandwidth_mhz
     - 2.27
   * - transistor_bandwidth_mhz
     - 2.15
   * - settle_cycles
     - 101

Run time
--------

The closed-loop deck ended one reference edge after the held cycles, 1.98 µs earlier than with
the 1 ns step, until the 0.25 ns step for the gain fit added 20 to 37 cycles after them. Without
that step it simulated 2.59 µs at tt, 3.37 µs at ss and 2.03 µs at ff, in place of 4.57, 5.35 and
4.01 µs. Every time below was taken on a machine shared with other simulations, up to four of
them loop runs, so it is not a quiet machine's time, and the two tt runs of the same deck differ
by 35% in ngspice time.

.. list-table::
   :header-rows: 1

   * - Run
     - loop_cpu_s
     - Wall time (s)
   * - tt, step (1e2511d)
     - 1,370
     - 1,743
   * - ss, step (1e2511d)
     - 1,506
     - 1,861
   * - ff, step (1e2511d)
     - 1,387
     - 1,796
   * - tt, start, first round
     - 1,320
     - 1,584
   * - tt, start
     - 976
     - 1,236
   * - ss, start
     - 1,248
     - 1,443
   * - ff, start
     - 990
     - 1,245
   * - tt, start, 0.3% fast
     - 925
     - 1,374
   * - tt, start, N = 11
     - 903
     - 1,120

The three corners took 3,924 s of wall time together (tt, ss and ff as above), against 5,400 s
in the CI run of 1e2511d. The slowest corner run seen took 1,584 s (tt, first round), and 2.5
times that is 66 minutes, the bench's time-out.
