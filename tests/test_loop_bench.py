import pathlib
import re
import unittest
from unittest import mock

import numpy as np

from benches import fit, loop as bench
from model.control import band_count

ROOT = pathlib.Path(__file__).resolve().parent.parent


class BandPreset(unittest.TestCase):
    # a count is f / 3.125 MHz, so 700 MHz is 224 counts, and the searched band is kept while the
    # two counts add up to 448 or more

    def preset(self, middle):
        measured = []

        def ring(corner, band, behavioural):
            measured.append(band)
            return middle[band]

        with mock.patch.object(bench, "ring_frequency", ring):
            return bench.preset(None, []), sorted(set(measured))

    def ramp(self, start, step, changes=()):
        middle = [start + step * band for band in range(16)]
        for band, value in changes:
            middle[band] = value
        return middle

    def test_counts_as_the_controller(self):
        self.assertEqual(band_count(bench.OUTPUT_HZ), 224)
        self.assertEqual(band_count(687.5e6), 220)
        self.assertEqual(band_count(712.6e6), 228)

    def test_target_under_the_midpoint_keeps_the_searched_band(self):
        # 688 and 736 MHz, 220 and 236 counts
        self.assertEqual(self.preset(self.ramp(400e6, 48e6))[0], (6, 688e6, 15))

    def test_target_over_the_midpoint_takes_the_band_above(self):
        # 660 and 712 MHz, 211 and 228 counts
        self.assertEqual(self.preset(self.ramp(400e6, 52e6))[0], (6, 712e6, 17))

    def test_step_stays_between_the_searched_band_and_the_one_above(self):
        # 680 and 712 MHz, then 812.5 MHz, so a step taken from the chosen band would read 32 counts
        middle = self.ramp(300e6, 60e6, [(6, 680e6), (7, 712e6), (8, 812.5e6)])
        self.assertEqual(self.preset(middle)[0], (7, 712e6, 10))

    def test_unequal_neighbours_in_both_orders(self):
        # 10 MHz under the target and 30 MHz over it, then 30 MHz under and 10 MHz over
        self.assertEqual(self.preset(self.ramp(410e6, 40e6))[0], (7, 690e6, 13))
        self.assertEqual(self.preset(self.ramp(390e6, 40e6))[0], (8, 710e6, 13))

    def test_tie_keeps_the_searched_band(self):
        # 220 + 228 = 448 is a tie, and one count less takes the band above
        self.assertEqual(self.preset(self.ramp(400e6, 40e6, [(7, 687.5e6), (8, 712.5e6)]))[0][0], 7)
        self.assertEqual(self.preset(self.ramp(400e6, 40e6, [(7, 687.5e6), (8, 709.4e6)]))[0][0], 8)

    def test_top_band_is_kept(self):
        (band, frequency, step), _ = self.preset(self.ramp(400e6, 19e6, [(14, 660e6), (15, 690e6)]))
        self.assertEqual((band, frequency, step), (15, 690e6, 10))

    def test_target_under_band_0_keeps_band_0(self):
        (band, frequency, step), measured = self.preset(self.ramp(720e6, 6.25e6))
        self.assertEqual((band, frequency, step), (0, 720e6, 2))
        self.assertEqual(measured, [0, 1, 2, 4, 8])

    def test_failed_ring_run_fails(self):
        def ring(corner, band, behavioural):
            raise SystemExit(f"pll: the ring gave 0 edges at band {band}")

        with mock.patch.object(bench, "ring_frequency", ring), self.assertRaises(SystemExit):
            bench.preset(None, [])


class BandNearLock(unittest.TestCase):
    def setUp(self):
        self.grid = fit.span_grid(1.8, fit.VTUNE_STEP_V)

    def test_points_around_the_preset(self):
        self.assertEqual([round(self.grid[index], 2) for index in bench.band_indices(self.grid, 1.048)],
                         [0.9, 1.0, 1.1, 1.2])
        self.assertEqual([round(self.grid[index], 2) for index in bench.band_indices(self.grid, 0.87)],
                         [0.7, 0.8, 0.9, 1.0])

    def test_held_at_the_grid_ends(self):
        self.assertEqual([round(self.grid[index], 2) for index in bench.band_indices(self.grid, 1.45)],
                         [1.3, 1.4, 1.5])
        self.assertEqual([round(self.grid[index], 2) for index in bench.band_indices(self.grid, 0.32)],
                         [0.3, 0.4, 0.5])


class Settling(unittest.TestCase):
    def table(self, pump_a, band=11):
        vtune = np.array([0.9, 1.0, 1.1, 1.2])
        vctrl = fit.span_grid(1.8, fit.VCTRL_STEP_V)
        return {"reference_hz": 50e6, "r1_ohm": 21e3, "c1_f": 25e-12, "c2_f": 0.3e-12, "r3_ohm": 6e3,
                "c3_f": 0.06e-12, "vtune": vtune, "vco": fit.BandRows({band: 6.5e8 + 5e7 * (vtune - 1.0)}),
                "vctrl": vctrl, "up": np.full((16, len(vctrl)), pump_a), "down": np.full((16, len(vctrl)), pump_a)}

    def test_slower_loop_settles_longer(self):
        # a quarter of the pump current halves fc where the filter's zero lies well under it
        fast, cycles, tail = bench.settling(self.table(90e-6), 11, 15, 1.05)
        slow, longer, _ = bench.settling(self.table(22.5e-6), 11, 15, 1.05)
        self.assertAlmostEqual(fast.kvco_hz_per_v, 5e7, delta=1)
        self.assertLess(tail, bench.TAIL_BOUND_S)
        self.assertGreater(longer, 1.5 * cycles)
        self.assertLess(slow.unity_gain_hz(), 0.7 * fast.unity_gain_hz())

    def test_absent_band_is_refused(self):
        with self.assertRaises(fit.AbsentBand):
            bench.settling(self.table(90e-6), 10, 15, 1.05)


class FilterPreset(unittest.TestCase):
    def test_filter_hold_tied_off(self):
        text = bench.core_text([])
        lines = [line for line in text.splitlines() if line.startswith("xfilter ")]
        self.assertEqual(lines, ["xfilter vdd vss vss vdd vctrl vtune loop_filter"])
        self.assertIn("xpfd vdd vss ref_clk fb_clk hold ", text)


if __name__ == "__main__":
    unittest.main()
