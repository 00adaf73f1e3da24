Regulated band overlap and lowest band
======================================

Seen
----

The ring bench on the regulated variant (regulator of revision bb20602, ring_regulated of
revision 45742bb) missed the regulated_band_overlap row at −40 °C at every corner. Its worst overlap was 14.58% at
tt, 14.55% at ss and 15.10% at ff, each between bands 0 and 1, and the next pair gave 17.3 to
17.9%. At 125 °C the worst overlap was 38.6% at tt. At ff and 125 °C band 0 read 531.7 MHz at
0.5 V and 539.4 MHz at vdd − 0.5 V, so the regulated_range_low row missed (at most 400 MHz) and
bands 0 and 1 overlapped by −14.5%. The range rows were met everywhere else (lowest band 204.3 to
343.3 MHz, highest 1005 to 1516 MHz).

.. list-table:: Lowest bands at −40 °C, ``signoff sim signoff/lulring.toml ring_regulated --corner C``
   :header-rows: 1

   * - Corner
     - Band 0 at 0.5 V, vdd/2, vdd − 0.5 V
     - Band 1 at 0.5 V
     - overlap_pct, bands 0 and 1
   * - tt
     - 256.0, 297.5, 318.1 MHz
     - 309.1 MHz
     - 14.58%
   * - ss
     - 204.3, 234.1, 255.6 MHz
     - 248.1 MHz
     - 14.55%
   * - ff
     - 337.4, 392.9, 414.5 MHz
     - 402.9 MHz
     - 15.10%

Cause
-----

In the lowest bands at −40 °C the upper half of the tuning window gains about half as much as
the lower half (band 0 at tt: 41.5 MHz from 0.5 V to vdd/2, 20.7 MHz from vdd/2 to vdd − 0.5 V),
so a band spans 62 MHz against a band step of 53 MHz. At 125 °C the two halves gain about the
same. The bench does not print vreg, so it does not tell whether the fine part a · (vtune − vdd/2)
itself compresses at the top of the window or the ring's gain falls with vreg there.

At ff and 125 °C the ring needs about 0.92 V for 400 MHz, and band 0 hardly moves with vtune
(7.7 MHz over the window against 16 to 63 MHz in bands 1 to 3), which points to vreg held at a
floor of the regulator's output there rather than at the DAC's code 0.

Fix
---

None on the bench. The rows stay missed until the regulator's fine span, or its DAC step at the
low codes, leaves at least 20% of overlap at −40 °C, and its lowest vreg at ff and 125 °C reaches
the ring's 400 MHz. The regulator bench's vtune-to-vreg gain and vreg at band 0 at those
conditions would show where each comes from.
