Deck run time of the block benches
==================================

Seen
----

A clean-clone CI run took 5,276 s on 8 cores. The pfdcp bench took 1,962 s over its samples, duty
828 s, divider 320 to 364 s a corner and ring 178 to 345 s a condition.

Cause
-----

Each pfdcp window point ran its 105 ns transient at a fixed 25 ps limit, about 5,060 time points,
although the step matters only at the ref and fb edges. Every run of pfdcp, ring, ring_drift and
duty also changed its operating point by alterparam and reset, which reloads the whole circuit.
In duty and ring most of the remaining time is the transient operating point of each run (about
1,800 Newton iterations with gmin stepping on the extracted ring) and the time points of the runs
themselves.

Fix
---

pfdcp lets the step grow to 100 ps between edges, where trtol=1 still sets it at the edges, and
uses KLU. pfdcp, duty and ring_drift set vctrl, band and vtune on their sources by alter,
and ring_drift resets only where its temperature changes. Times are from ``signoff sim
signoff/lulring.toml BENCH --corner tt`` on the extracted ring, on a machine shared with other
simulations, so they are good to about 20%.

.. list-table:: CPU time at tt, before and after
   :header-rows: 1

   * - Bench
     - Runs
     - Before
     - After
     - Largest change of a figure
   * - pfdcp
     - nominal and 2 samples
     - 240 s
     - 119 s
     - phase_error_ps 0.27 ps, reset_pulse_ps 0.08 ps
   * - ring
     - −40 and 125 °C
     - 616 s
     - 507 s
     - none at the printed precision
   * - ring_drift
     - one run
     - 96 s
     - 87 s
     - none at the printed precision
   * - duty
     - 2 samples
     - 219 s
     - 224 s
     - none at the printed precision

The 10-sample pfdcp run at tt after the change took 425 s of CPU time for 11 runs (230 s on two
cores) and met static_phase_error (−11.7 to 43.1 ps) and reset_pulse (263.1 ps).

A duty run at 50 steps a cycle in place of 125 took 178 s, but moved duty_pct by 0.11 points and
the duty frequencies by 0.3%, so the 125 steps were kept. The ring_start deck is
unchanged, the divider deck later took KLU as well (doc/notes/ci_run_time.rst), and no 10-sample
duty run and no run at ss or ff was made after the change.

The ring bench was changed in the same way at first, and went back to alterparam and reset. In
the clean-clone CI run of fb3da33 its run at ss and 125 °C took 1,047 s against 137 to 269 s at
the other conditions. Started from the previous run's end state, every one of its 52 operating
points failed Newton and gmin stepping. 51 converged by source stepping and one only by
ngspice's transient fallback, which signoff reported as a node that may float. That run gave 25.76% of
overlap and 807.6 MHz at the top, against 24.87% and 807.13 MHz from the deck with reset
(``signoff sim signoff/lulring.toml ring --corner ss --at temp=125``, 301 s), which agrees with the
CI run of 000f856. The figure with the unsettled operating point is not used.
