Regulator follows the bias cell's supply dependence
===================================================

Seen
----

The supply bench (``signoff sim signoff/lulring.toml supply --corner C``, schematic, bias cell on
the stepped vdd) gives a pushing of 134.5 MHz/V at tt, 114.9 MHz/V at ss (125 °C) and 147.4 MHz/V at
ff (−40 °C) with the regulator of d0a692f, against the 30 MHz/V row. The .ac of vreg against vdd in
that bench reads −27 dB at 10 kHz at tt and falls to −52 dB above 1 MHz, so the loss lies below the
filters' 25 kHz corner. The supply-induced jitter row is met there (0.25 ps at tt, 0.41 ps at ff),
because the loop's high-pass removes most of the low-frequency part (0.17 ps at ss). The earlier
scratch estimate of about 31 MHz/V at tt had fed the regulator from a clean bias current.

Cause
-----

The bias cell's ibias_vco output moves by 14 %/V of vdd at tt, 16 %/V at ff and at ss and −40 °C,
and 12 %/V at ss and 125 °C (scratch operating points at vdd ± 45 mV). The string current, and with
it the set line, is a mirror of ibias, so the set line moves by 46 mV/V at code 7 at tt, and vreg
with it. The sink and the fine tails on the nbias line add about 4 mV/V through the input device's
current. The bias cell itself is outside the regulator.

Fix
---

The regulator carries its own reference, a cascoded copy of the bias cell's beta multiplier, and
ibias serves only its diode. The changes, in the order of the attempts below:

- a local beta multiplier (diode w=4 l=2, degenerated device w=16 l=2 on res_high_po) with a weak
  start-up pull-up and a kick on the string's mirror line, feeding the string and the sink line;
- the NMOS cascode gates on a line 0.3 V above the local diode (30 kΩ in the diode branch) in
  place of ibias, which moves by 21 mV/V;
- PMOS mirrors of l=1 and cascodes of w=40, l=0.25, because the l=0.15 cascodes let the mirror's
  drain move by 0.1 V/V;
- a cascode on the sink, whose drain is the gate node and moves with vdd;
- the pass device's mirror at 1:64 in place of 1:32, which doubles the loop gain;
- the fine part's PMOS mirror at w=8 in place of w=2, which restored the loop at ss and 125 °C
  (attempt 6);
- the reference's resistor at 9.6 kΩ, for 10 µA a branch (regulator_reference_current).

With all of them the supply bench gives 8.39 MHz/V and 0.46 ps at tt, 11.15 MHz/V and 0.45 ps at
ss and 11.12 MHz/V and 0.65 ps at ff, and both rows are met at every corner.

Attempts
--------

Scratch figures are |vreg/vdd| at 10 Hz from .ac with the bias cell on vdd and a load of 700 Ω to
0.95 V. Bench figures are the supply bench's pushing_mhz_v and supply_jitter_ps.

.. list-table::
   :header-rows: 1

   * - Attempt
     - tt 25 °C
     - ff −40 °C
     - ss −40 °C
     - ss 125 °C
   * - d0a692f as committed, bench
     - 134.5 MHz/V, 0.25 ps
     - 147.4 MHz/V, 0.41 ps
     - not a bench corner
     - 114.9 MHz/V, 0.17 ps
   * - d0a692f, scratch
     - 46 mV/V
     - not run
     - not run
     - 36 mV/V (1 kHz)
   * - 1: local beta multiplier, l=0.15 PMOS cascodes, NMOS cascode on ibias, scratch
     - 21 mV/V
     - not run
     - not run
     - not run
   * - 2: NMOS cascode on a local line 0.2 V up, scratch
     - 18 mV/V
     - not run
     - not run
     - not run
   * - 3: PMOS cascodes w=40 l=0.25, mirrors l=1, cascode line 0.3 V up, scratch
     - 10.4 mV/V
     - not run
     - not run
     - 93 mV/V
   * - 4: attempt 3 with a cascoded sink, scratch
     - 8.1 mV/V
     - 8.9 mV/V
     - 19.7 mV/V
     - not run
   * - 5: attempt 4 with the pass mirror at 1:64, scratch
     - 4.4 mV/V
     - 5.6 mV/V
     - 10.9 mV/V
     - 102 mV/V
   * - 5, bench
     - 11.7 MHz/V, 0.39 ps
     - 32.7 MHz/V, 0.51 ps
     - not a bench corner
     - 274.1 MHz/V, 5.85 ps

   * - 6: attempt 5 with the fine mirror at w=8, scratch
     - 4.9 mV/V
     - 5.6 mV/V
     - 10.9 mV/V
     - 1.1 mV/V
   * - 6, bench
     - 6.08 MHz/V, 0.42 ps
     - 9.82 MHz/V, 0.54 ps
     - not a bench corner
     - 10.87 MHz/V, 0.41 ps
   * - 6 with the reference at 10 µA, bench (as kept)
     - 8.39 MHz/V, 0.46 ps
     - 11.12 MHz/V, 0.65 ps
     - not a bench corner
     - 11.15 MHz/V, 0.45 ps

Attempt 5 also met the regulator bench at tt (settle 1.25 µs, power 0.252 mW, band 7 to 8
residual 0.23 counts, overshoot 0.72 mV) and was not run there at ss or ff. At ss and 125 °C the set
line of attempts 3 to 5 moves by only 6.4 mV/V, while vreg moves by −0.10 V/V and the fold node by
0.17 V/V, so the loop loses its gain there. Neither removing the sink's cascode nor returning the
pass mirror to 1:32 restored it. In the operating point of attempt 5 there the middle line sits at
1.00 V against vtune at 0.855 V, fine_a at 0.20 V and fine_mirror at 0.31 V, so the fine pair is
driven off balance and its tails leave saturation. That is the likely cause and was not confirmed
by a run. At ff the bench's transient pushing
(32.7 MHz/V) is far above its own .ac figure at 10 kHz (6.9 MHz/V), which was not explained either.
In attempt 5's operating point at ss and 125 °C, fine_mirror sat 1.4 V below vdd, so xnmiddle had
no drain headroom. The wider fine mirror of attempt 6 gives it back, and the loop holds there.
At ff the bench's transient pushing is still above its .ac figure at 10 kHz (11.1 against
8.5 MHz/V in the kept design), which was not explained. The CI run of revision e49de19, on the
same design with itl2=200 in the regulated deck's options, read 22.7 MHz/V by the step and
7.8 MHz/V by .ac at ff, at the same band, vtune and vreg, and S of 3.20 against 3.49 GHz/V. The
step figure at ff is therefore good to about ±10 MHz/V. Each reading is the difference of two
short transients 90 mV apart, about 0.14% of 700 MHz at 11 MHz/V, and a few hundred ppm of error
in either run moves it that much. tt and ss read the same in both runs.
