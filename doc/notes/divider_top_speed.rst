Divider top speed
=================

Seen
----

The divider bench took 437 to 501 s a corner in the clean-clone CI run of revision 1e2511d. Five
of its seven transients were a bisection of the top speed between 700 MHz and 5 GHz, which gave
f_max_mhz and fed no row. Each step was a 60-cycle transient at 40 points a clock period, so it
cost about as much as the 700 MHz run.

Cause
-----

The budget needs the divider to count right only up to 1.25 times the ring's highest frequency at
the same corner. The bisection found a lower bound on the top speed (3058 MHz at tt, 2249 MHz at
ss and 3910 MHz at ff) that no row held.

A plain deck cannot read which corner it runs at. signoff sets no SIGNOFF_CORNER or
SIGNOFF_PROCESS for a deck's ngspice, only for command benches and post scripts. A deck that
printed its environment under ``signoff sim`` found neither. ngspice's control language reads an
environment variable as ``$NAME`` where no variable of that name is set, but it lowers the case of
control lines, so only ``setcs`` reaches an upper-case name. The deck does get the corner's
supply, temperature and models, through the header that signoff writes.

Fix
---

The bisection is replaced by one transient at 1.25 times the ring's highest frequency at the
corner, with 50 points a clock period and the same 60 cycles and ratio test as the other runs.
The deck prints top_miscounts, the number of ratios N = 8 to 15 that miscount there, and
top_mhz, the frequency used. The deck chooses the ring's top by the supply, which differs between
the three corners of signoff/lulring.limits.toml. Any other supply stops the run with an error
before the first transient, so ``--at vdd=...`` and copies of the deck at other supplies fail
rather than judge the wrong frequency. The ring's tops are the ring bench's f_high_mhz from the
CI run of 1e2511d and must follow the ring.

.. list-table:: Ring's top and the divider's frequency at each corner
   :header-rows: 1

   * - Corner
     - Supply
     - Ring's top
     - top_mhz
   * - tt
     - 1.8 V
     - 1017.3 MHz
     - 1271.6
   * - ss
     - 1.71 V
     - 807.1 MHz
     - 1008.9
   * - ff
     - 1.89 V
     - 1309.6 MHz
     - 1637.0

``make crossings`` runs the deck at ff, 125 °C and 1.71 V, which has ss's supply and temperature,
so there the deck uses ss's top (1008.9 MHz) and not the ring's top at that crossing (1.25 times
1189.1 MHz, 1486 MHz). A command bench that writes the deck would read SIGNOFF_PROCESS and
SIGNOFF_VDD and could tell the two apart.

.. list-table:: ``signoff sim signoff/lulring.toml divider --corner C`` on the schematic, on a
   machine shared with other simulations
   :header-rows: 1

   * - Corner
     - Transients
     - Wall time
     - top_miscounts
     - Other figures
   * - tt, before
     - 7
     - 518 s
     - (f_max_mhz 3058.5)
     - ratios N, fb_high_ns 1.3587, power_mw 0.1985, cin_ff 1.8656, miscounts_50mhz 0
   * - tt, after
     - 3
     - 300 s
     - 0
     - the same
   * - ss, after
     - 3
     - 328 s
     - 0
     - ratios N, fb_high_ns 1.3475, power_mw 0.18643, cin_ff 1.8895, miscounts_50mhz 0
   * - ff, after
     - 3
     - 410 s
     - 0
     - ratios N, fb_high_ns 1.3765, power_mw 0.21455, cin_ff 1.8934, miscounts_50mhz 0

The 700 MHz and 50 MHz runs are unchanged, and their figures at tt are the same to the digits
printed. The load of the machine changed between the runs, so the times are good to about 30%.
A run at 1.75 V stopped after 4 s with "no ring top is known for a supply of 1750 mV", and the
row was reported as not measured.
