Regulated duty search at ff and −40 °C
======================================

Seen
----

In the row run of the regulated duty bench (``signoff sim signoff/lulring.toml duty_regulated
--corner C --samples 10 -j 3``, regulator with its local reference, schematic), six of the ten ff
samples left at least one target frequency more than 1% off after the search's four runs, so the
row read no value there. Sample 7 missed three targets. At tt one sample and at ss three samples
missed one target each. Every duty cycle read was 47.9 to 50.9%.

Cause
-----

At ff and −40 °C the fine gain is 0.051, against 0.109 at tt, and the fine pair saturates before
vtune reaches the top of the window. Near the window's top the secant steps then move the
frequency by under 1 MHz a run (536.7, 540.5, 542.2 and 542.8 MHz for a 550 MHz target in ff
sample 2) before a step leaves the window and the search moves to the next band.

Fix
---

The search takes up to eight runs a target in place of four. Scratch runs of the failing samples'
decks with six runs met every target except one of ff sample 2, which eight runs met. In the CI run of
revision afa2a87 every target of the bare duty bench came within 1% in four runs or fewer, and the
search stops there, so the bare figures do not move. The ff samples take
20 to 27 runs in place of 13 to 19.
