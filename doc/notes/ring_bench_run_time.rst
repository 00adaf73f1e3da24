Ring bench run time
===================

Seen
----

The ring bench took 172 s of ngspice time at ss and −40 °C, 229 s and 310 s at tt (−40 and
125 °C) and 339 s at ss and 125 °C, on a machine shared with other simulations. Each condition
runs 51 transients: the 48 band points, the first try of band 0 at its 100 MHz guess and the two
runs at 700 MHz. A point at tt and −40 °C, timed on its own, spends 0.3 s on the reset, 1.1 to
1.5 s on the operating point (about 1,800 iterations) and 1.5 s on its 7 cycles (about 420 time
points).

Cause
-----

The operating point fails Newton and dynamic gmin stepping at every point. At tt and at ss and
−40 °C it is reached by true gmin stepping. At ss and 125 °C true gmin stepping fails as well and
every point falls back to source stepping, and a point in band 8 there spent 5.8 s on its
operating point (about 4,500 iterations) and 2.6 s on its transient. The kick by .ic is what makes
that case hard, because the same point without it converges by dynamic gmin stepping in 1.1 s. At tt
and −40 °C the operating point fails in the same way when every node is given a nodeset at the
solution of the neighbouring point, and with a 1 pS shunt on every node dynamic gmin stepping
completes, so there it is the last Newton pass at zero diagonal gmin that does not converge.

Stepping vtune between its three levels inside one transient per band cannot replace the separate
runs. Every step couples charge into the band lines, which are held by 600 kΩ and 10 pF (6 µs), so
vnb and vpb stay off their dc values for the rest of the run and the frequency does not return to
the value that a run from the operating point gives. Both runs below use the same time step and
measure the same cycles of each level (the last 12 of 30).

.. list-table:: Frequency after a vtune step against a run from the operating point
   :header-rows: 1

   * - Condition
     - Band
     - vtune
     - Frequency offset
     - vnb offset
   * - tt, −40 °C
     - 0
     - vdd/2
     - +0.097%
     - +0.44 mV
   * - tt, −40 °C
     - 0
     - vdd − 0.5 V
     - +0.114%
     - +1.09 mV
   * - tt, 125 °C
     - 8
     - vdd/2
     - +0.063%
     - +0.80 mV
   * - tt, 125 °C
     - 8
     - vdd − 0.5 V
     - +0.096%
     - +1.66 mV

At ss and −40 °C the offset at vdd/2 was about 0.05% in band 15 and 0.13% in band 0, with vnb
0.32 mV and 0.85 mV above its dc value after the first and second step, and the tuning path rang
for about 12 ns after each step before it settled. A shared transient also takes its time step
from the fastest level, which raises the slower ones. Band 0 at vtune = 0.5 V came out 0.07%
higher at 79 steps a cycle than at 50.

Fix
---

The decks are unchanged. The vtune steps and a 1 pS gshunt were not kept. A gshunt moved band
frequencies by up to 0.041% and overlap_pct by up to 0.15 points without saving time at 125 °C.

A kick on n1 alone, as the block fit, the jitter runs and the loop use, was tried in ring.sp,
duty.sp and ring_drift.sp. In the nominal runs below every operating point at ss and 125 °C then
converged by true gmin stepping, with the same band lines and bias outputs to 1 µV. In a clean-clone
CI run of revision 468ccc3, though, the duty run of the third mismatch sample at ss failed gmin and
source stepping at its first operating point and fell to ngspice's transient operating point, which
it had not left after 10 minutes. The same point with the kick on all five stage nodes converges by
source stepping in 11 s, so the five-node kick stays. The CI run was stopped there.

At 50 steps a cycle the 4-cycle frequency of one run varies by about ±0.03% from window to window.
The overlap figure divides a difference of such frequencies by the band's span, which multiplies
their relative change by 3 to 19 at ss and −40 °C, so any change of the time points moves
overlap_pct by up to about 0.25 points, and the one-node kick did so too.

.. list-table:: Runs before and after the one-node kick, on a machine shared with other simulations
   :header-rows: 1

   * - Run
     - Wall time
     - Operating points by source stepping
     - Figures
   * - ring, ss, 125 °C
     - 343 s and 236 s
     - 51 and 0
     - f_high_mhz 807.13 and 807.12, worst overlap 24.87% and 24.79%
   * - ring, tt, −40 and 125 °C side by side
     - 313 s and 243 s
     - 0 and 0
     - worst overlap 48.76% and 48.52% at −40 °C, 33.33% and 33.28% at 125 °C
   * - duty, ss, nominal
     - 180 s and 155 s
     - 26 and 0
     - duty_pct within 0.007 points, the same bands, frequencies within 0.03%
   * - duty, tt, nominal
     - 122 s and 151 s
     - 0 and 0
     - duty_pct within 0.009 points, the same bands, frequencies within 0.06%

The duty run at tt made 28 transients against 26. ring_drift.sp was not run on its own with the
one-node kick.

The figures come from ``signoff sim signoff/lulring.toml ring --corner tt``, ``--corner ss --at
temp=-40`` (before it only) and ``--corner ss --at temp=125``, and ``signoff sim
signoff/lulring.toml duty --corner C --samples 0`` at tt and ss, before and after the one-node
kick. The vtune-step, gshunt and timing figures come from ngspice runs of the decks that signoff
wrote for those runs, with their control sections replaced. No run at ff was made.

The decks later went to source stepping at once with a 1 pS shunt on every node, and the ring
bench to alter in place of reset (doc/notes/ring_operating_points.rst).

Two measured cycles and autostop
--------------------------------

In runs of the deck at tt (−40 and 125 °C) and at ss (−40 and 125 °C), every condition made 51
transients: the 48 band points, one repeat and the two runs at 700 MHz. The only repeat was
the first try of band 0 at its 100 MHz guess, and all 51 operating points converged by source
stepping. A point in band 8 at vtune = 0.9 V and ss, 125 °C, run on its own with ``rusage``, took
2,783 Newton iterations. Of these, 1,020 went to the operating point and 1,763 to the 399 time
points of its 7 cycles (2.3 s of its 3.9 s of analysis), so the operating points are about 37%
of the bench's work and the transients the rest. Each run went on for about 2 cycles after the
last edge that it measured.

The band points are now measured over 2 cycles from the second rising edge, with the step still
1/50 of the guessed period. ``.option autostop`` with a netlist measure on the fourth rising edge
of osc ends each run at that edge, and the stop time of 10 guessed cycles is only a bound. The
same point then took 1,737 iterations, 717 of them for 165 time points. The first guess is
250 MHz in place of 100 MHz, which drops the repeat at every condition run. At ss that guess lies
above the ring's lowest point, so that point gets more than 50 steps a cycle (72 at ss and
−40 °C), and at ff it is within 20% below it. The two runs at 700 MHz clear autostop and keep
their 7 cycles and 4-cycle measure, so power_mw and kvco_700_mhz_per_v keep their method.
``noopiter`` skips the Newton pass that fails at every point before source stepping (960 in
place of 1,061 iterations for the operating point above, the same solution).

.. list-table:: Figures of the old deck and the new one, ``signoff sim signoff/lulring.toml ring``
   :header-rows: 1

   * - Figure
     - tt, −40 °C
     - tt, 125 °C
     - ss, −40 °C
     - ss, 125 °C
   * - f_low_mhz
     - 210.62 and 210.86
     - 233.58 and 233.75
     - 172.62 and 172.75
     - 202.09 and 202.35
   * - f_high_mhz
     - 1007.53 and 1007.32
     - 1017.30 and 1017.34
     - 767.17 and 767.01
     - 807.12 and 807.10
   * - worst overlap_pct (bands 13 and 14)
     - 48.77 and 48.60
     - 33.33 and 33.17
     - 37.13 and 37.19
     - 24.89 and 24.52
   * - largest move of an overlap_pct
     - −0.22 points
     - −0.39 points
     - −0.45 points
     - −0.43 points
   * - largest move in the band table
     - +0.115% (f_b00_lo_mhz)
     - −0.082% (f_b05_mid_mhz)
     - +0.074% (f_b00_lo_mhz)
     - +0.128% (f_b00_lo_mhz)
   * - largest move in the band table, band 0 at 0.5 V left out
     - −0.075%
     - −0.077%
     - −0.048%
     - −0.041%
   * - tuning_monotonic
     - 1 and 1
     - 1 and 1
     - 1 and 1
     - 1 and 1
   * - band_700
     - 8 and 8
     - 7 and 7
     - 13 and 13
     - 11 and 11
   * - vtune_700
     - 0.9165 and 0.9186 V
     - 0.9556 and 0.9586 V
     - 0.9763 and 0.9787 V
     - 1.1135 and 1.1150 V
   * - f_700_mhz
     - 700.47 and 700.75
     - 701.38 and 701.71
     - 701.35 and 701.53
     - 700.91 and 700.97
   * - power_mw
     - 1.8167 and 1.8183
     - 2.0478 and 2.0500
     - 1.6411 and 1.6426
     - 1.8248 and 1.8256
   * - kvco_700_mhz_per_v
     - 161.71 and 162.88
     - 104.85 and 104.08
     - 78.42 and 78.27
     - 43.62 and 43.76
   * - transients
     - 51 and 50
     - 51 and 50
     - 51 and 50
     - 51 and 50
   * - wall time
     - 215 s and 121 s
     - 204 s and 133 s
     - 228 s and 120 s
     - 262 s and 137 s

The 48 entries of the band table moved by a median of 0.014 to 0.024% at the four conditions.
The worst overlap at ss and 125 °C keeps 4.5 of its 4.9 points of margin over 20%, and
f_high_mhz at ss and −40 °C moved by 0.16 MHz against a margin of 67 MHz. Band 0 at 0.5 V moved
most because its guess now gives it more steps a cycle. The other moves are at most about twice
those that a change of time points gave with 4 cycles (±0.03% on a frequency and up to about
0.25 points on an overlap), which a window half as long can be expected to give.

The old deck was ``git show HEAD:benches/ring.sp`` run from a copy of signoff/lulring.toml that
pointed at it (its .include lines one level deeper), the new one from signoff/lulring.toml. The
two conditions at tt ran side by side, and so did the two at ss. Both sets ran on the 8-core
machine beside other people's simulations, so the times are rough. Together they fell from
909 s to 511 s. No run was made at ff.
