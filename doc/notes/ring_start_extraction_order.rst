Start deck's settled run failed at ss with one ordering of the extraction
==========================================================================

Seen
----

In the clean-clone CI run of revision 19e2b13 the start deck (benches/ring_start.sp) stopped at ss
and 125 °C in its settled run, with "Transient op failed, timestep too small", and search_start
gave no value there. At tt and ff it ran. The same deck at ss had given −0.069% in a
``signoff sim`` run of the same design a few hours before.

Cause
-----

Magic's extraction of the same GDS writes the capacitors in a different order from one run of
``make layout`` to the next. The two netlists held the same devices and the same 2,198 capacitors
with the same values, but in another order, and that order sets the order of the matrix and the
path of each Newton iteration. The settled run starts from the operating point of the running
ring, its metastable point, with the deck's eight slow nodes held by .ic. With the CI run's
ordering, gmin and source stepping both failed there, and ngspice's transient operating point
stopped on its smallest step. The deck's own ``op`` before it, without the .ic holds, converged
through the transient operating point with both orderings.

Fix
---

The deck holds the ring's five nodes by .ic at their stopped levels, n1, n3 and n5 low and n2 and
n4 high, in every run. The stopped runs hold them there anyway through the ring's reset devices,
and in the settled run the hold keeps the operating point off the metastable point, so the ring
starts from its reset pattern when the run begins.

Scratch runs of the deck that signoff wrote in that CI run, with the hold added (ngspice 45 with
signoff's start-up file):

==========================================  ====================  =========================
Run                                         count_error_pct       Wall time, shared machine
==========================================  ====================  =========================
ss, 125 °C, CI run's extraction, no hold    no value (op failed)  972 s in the CI run
ss, 125 °C, CI run's extraction, hold       −0.091                1,202 s
ss, 125 °C, earlier extraction, hold        −0.089                1,204 s
ss, 125 °C, earlier extraction, no hold     −0.069                ``signoff sim``, earlier
tt, CI run's extraction, hold               −0.086                523 s
tt, CI run's extraction, no hold (CI run)   −0.075                425 s
ff, CI run's extraction, hold               +0.002                642 s
ff, CI run's extraction, no hold (CI run)   −0.087                633 s
==========================================  ====================  =========================

Against the runs without the hold, the frequency of the search's first count moved by 0.004% at tt,
0.006% at ss and 0.060% at ff, and the settled frequency by 0.015%, 0.014% and 0.029%, the settled
ring now starting from its reset pattern and not from its metastable point. These lie within the
few hundredths of a percent by which the start already scattered at ff (ring_start_seam.rst),
against a row of ±1%.

Tried and not kept: ``.option gminsteps=0 rshunt=1e12``, as the ring decks use, got past the
failing operating point with the CI run's ordering, but at ss it spent over 25 minutes in
transient operating points with either ordering before it was stopped.

The clean-clone CI run of revision 27e8e8f, with the hold and with an extraction of its own, gave
−0.083, −0.093 and −0.114% at tt, ss and ff, in 363, 862 and 575 s. At ff the figure moved by
0.12% against the scratch run above on the CI run of 19e2b13's extraction, so the ordering of the
extracted netlist alone moves the figure by about a tenth of a percent there.

Seen again, and the order fixed
-------------------------------

In the clean-clone CI run of revision 2656e1b the deck's ``op`` before the settled run failed at ss
with yet another ordering. Direct Newton, gmin and source stepping all failed at the running
ring's metastable point, and ngspice fell back to its transient operating point, which runs the
oscillating ring and had not ended when the run reached its 30-minute time-out. The same ``op``
failed in the same way in scratch runs with a ``.nodeset`` of the ring's nodes at 0.85 V, with
``gminsteps=50``, with ``srcsteps=50 itl1=300`` and with the Sparse solver in place of KLU.

Two changes:

* ``make layout`` sorts the extracted capacitors by their nets and value and numbers them in that
  order (layout/order_capacitors.py), so every build of the same layout gives the same netlist.
  Two builds gave identical files.
* The deck pins the ring's five nodes at their stopped levels through 1 Ω for the settled run's
  ``op`` only, and leaves the pins at 1e15 Ω otherwise. The eight held nodes do not depend on the
  ring's levels. At tt, where the unpinned ``op`` converges, the pinned one gave the same values
  for all eight to the ten digits printed. At ss the pinned ``op`` converged by gmin stepping in
  under 3 s on the CI run's netlist and on the sorted one, and gave vpb 0.5311 V and vnb 1.0104 V,
  within 10 µV of the values the transient operating point had reached in the CI run.

The clean-clone CI run of revision 46eddc8, with both changes, gave −0.075, −0.079 and −0.074% at
tt, ss and ff, in 741, 659 and 1,102 s. At tt a ``signoff sim`` run of the deck on the same sorted
netlist without the pins had given −0.105%. The pins add five elements to the matrix, and the
figure moved by 0.03% with them, within the tenth of a percent by which the ordering alone moved it
before.

The order also moves the model bench's jitter estimate at ff and −40 °C. In ``signoff sim`` runs
of the model bench at ff on two builds of the same layout, the estimate there was 11.72 ps with one
unsorted order and 10.51 ps with the sorted order, against the 12 ps stretch. The figure at ff and
125 °C was 11.29 ps in both. The cause of that spread was not looked into here.
