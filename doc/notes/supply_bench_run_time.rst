Run time of the supply bench
============================

Seen
----

The first supply bench was one deck that held both rings, each with its own bias cell,
clock_buffer and divider, and enabled one ring at a time. Each ring's frequencies were read over
8 cycles. At tt it took 362 s of wall time, against an aim of about 100 s a corner. The regulator
and ring_regulated were placeholder netlists at the time, made of ideal elements and never
committed.

Cause
-----

Every time point of every run solved the stopped ring as well. One run of the bare ring at
700 MHz (20 ns at a 28.6 ps step) took 4.96 s of analysis with the stopped regulated ring in the
deck and 3.50 s without it, and the two runs read the same edges within 0.002%. The regulated
ring's runs carried the whole extracted bare ring in the same way.

Fix
---

The bench is a command, ``python3 -m benches.supply``, that writes one deck for each ring from
$SIGNOFF_HEADER, $SIGNOFF_NETLIST and benches/supply_body.inc, runs them one after the other and
integrates the jitter from their readings. The readings at 700 MHz use 4 cycles at a time step
fixed by 700 MHz, so that the supply steps differ from their base run only in the supply, and
their differences do not carry the time points' spread.

.. list-table:: Supply bench at tt, ``signoff sim signoff/lulring.toml supply --corner tt``
   :header-rows: 1

   * - Version
     - Wall time
     - bare_pushing_mhz_v
     - bare_s_ghz_v
   * - one deck, 8 cycles, placeholder regulated blocks
     - 362 s
     - 481.78
     - 0.4502
   * - a deck a ring, 4 cycles, placeholder regulated blocks
     - 110 s (bare deck 28 s)
     - 480.38
     - 0.4510
   * - a deck a ring, 4 cycles, working netlists of the regulated blocks
     - 62 s (bare deck 30 s)
     - 480.38
     - 0.4510

The bare ring chose band 7 at vtune 1.027 V in every version. Its pushing moved by 0.3% with the
length of the reading, which is inside the spread that a 4-cycle reading shows
(doc/notes/ring_bench_run_time.rst).
