import contextlib
import io
import math
import pathlib
import unittest
from unittest import mock

import numpy as np

from benches import fit, loop as bench
from benches.spice import Corner
from model import loop as linear
from model.control import ICP_SCALES, band_count, band_step

ROOT = pathlib.Path(__file__).resolve().parent.parent


class BandPreset(unittest.TestCase):
    # the searched band is kept while its count and the one above add up to twice the target's, and
    # the steps are read from the same count rule, which the controller owns

    def preset(self, middle, ratio=14):
        measured = []

        def ring(corner, band, behavioural, ring_ratio, variant):
            self.assertEqual(ring_ratio, ratio)
            self.assertIs(variant, bench.BARE)
            measured.append(band)
            return middle[band]

        with mock.patch.object(bench, "ring_frequency", ring):
            return bench.preset(None, [], ratio), sorted(set(measured))

    def ramp(self, start, step, changes=()):
        middle = [start + step * band for band in range(16)]
        for band, value in changes:
            middle[band] = value
        return middle

    def test_counts_as_the_controller(self):
        self.assertEqual(2 * band_count(bench.OUTPUT_HZ), band_count(687.5e6) + band_count(712.5e6))
        self.assertLess(band_count(687.5e6), band_count(bench.OUTPUT_HZ))
        self.assertGreater(band_count(712.6e6), band_count(bench.OUTPUT_HZ))

    def test_target_under_the_midpoint_keeps_the_searched_band(self):
        # 688 and 736 MHz
        self.assertEqual(self.preset(self.ramp(400e6, 48e6))[0], (6, 688e6, band_step(688e6, 736e6)))

    def test_target_over_the_midpoint_takes_the_band_above(self):
        # 660 and 712 MHz
        self.assertEqual(self.preset(self.ramp(400e6, 52e6))[0], (6, 712e6, band_step(660e6, 712e6)))

    def test_step_stays_between_the_searched_band_and_the_one_above(self):
        # 680 and 712 MHz, then 812.5 MHz, so a step taken from the chosen band would read three times more
        middle = self.ramp(300e6, 60e6, [(6, 680e6), (7, 712e6), (8, 812.5e6)])
        self.assertEqual(self.preset(middle)[0], (7, 712e6, band_step(680e6, 712e6)))
        self.assertGreater(band_step(712e6, 812.5e6), 2 * band_step(680e6, 712e6))

    def test_unequal_neighbours_in_both_orders(self):
        # 10 MHz under the target and 30 MHz over it, then 30 MHz under and 10 MHz over
        step = band_step(0, 40e6)
        self.assertEqual(self.preset(self.ramp(410e6, 40e6))[0], (7, 690e6, step))
        self.assertEqual(self.preset(self.ramp(390e6, 40e6))[0], (8, 710e6, step))

    def test_tie_keeps_the_searched_band(self):
        # 687.5 and 712.5 MHz are a tie, and a band above that reads a count less takes it
        self.assertEqual(self.preset(self.ramp(400e6, 40e6, [(7, 687.5e6), (8, 712.5e6)]))[0][0], 7)
        self.assertEqual(self.preset(self.ramp(400e6, 40e6, [(7, 687.5e6), (8, 709.4e6)]))[0][0], 8)

    def test_top_band_is_kept(self):
        (band, frequency, step), _ = self.preset(self.ramp(400e6, 19e6, [(14, 660e6), (15, 690e6)]))
        self.assertEqual((band, frequency, step), (15, 690e6, band_step(660e6, 690e6)))

    def test_target_under_band_0_keeps_band_0(self):
        (band, frequency, step), measured = self.preset(self.ramp(720e6, 6.25e6))
        self.assertEqual((band, frequency, step), (0, 720e6, band_step(720e6, 726.25e6)))
        self.assertEqual(measured, [0, 1, 2, 4, 8])

    def test_target_follows_the_ratio(self):
        # band 6 of this ramp gives 550 MHz and band 12 gives 700 MHz, and at N = 8 the ramp starts over 400 MHz
        step = band_step(0, 25e6)
        self.assertEqual(self.preset(self.ramp(400e6, 25e6), 11)[0], (6, 550e6, step))
        self.assertEqual(self.preset(self.ramp(400e6, 25e6), 14)[0], (12, 700e6, step))
        self.assertEqual(self.preset(self.ramp(412.5e6, 25e6), 8)[0], (0, 412.5e6, step))

    def test_failed_ring_run_fails(self):
        def ring(corner, band, behavioural, ratio, variant):
            raise SystemExit(f"pll: the ring gave 0 edges at band {band}")

        with mock.patch.object(bench, "ring_frequency", ring), self.assertRaises(SystemExit):
            bench.preset(None, [])


class BandNearLock(unittest.TestCase):
    def setUp(self):
        self.grid = fit.span_grid(1.8, fit.VTUNE_STEP_V)

    def points(self, vtune, grid=None):
        grid = self.grid if grid is None else grid
        return [round(grid[index], 2) for index in bench.band_indices(grid, vtune)]

    def test_points_around_the_preset(self):
        self.assertEqual(self.points(1.048), [0.9, 1.0, 1.1, 1.2, 1.3, 1.4])
        self.assertEqual(self.points(0.87), [0.7, 0.8, 0.9, 1.0, 1.1, 1.2])

    def test_row_covers_the_start_swing(self):
        # the ss run's start lifted vtune from 1.087 to 1.295 V on the 1.71 V grid
        grid = fit.span_grid(1.71, fit.VTUNE_STEP_V)
        points = self.points(1.0866, grid)
        self.assertLessEqual(points[0], 1.077)
        self.assertGreaterEqual(points[-1], 1.295)

    def test_held_at_the_grid_ends(self):
        self.assertEqual(self.points(1.45), [1.3, 1.4, 1.5])
        self.assertEqual(self.points(0.32), [0.3, 0.4, 0.5, 0.6, 0.7])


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


def corner():
    return Corner("tt", pathlib.Path("header.spice"), pathlib.Path("cells.spice"), pathlib.Path("."), 1.8, 27.0)


class Ratio(unittest.TestCase):
    def levels(self, lines):
        return {line.split()[0]: line.split()[3] for line in lines if line.startswith("vn")}

    def test_divider_bits(self):
        self.assertEqual(self.levels(bench.sources(corner(), 5, 9, 11)), {"vn0": "1.8", "vn1": "1.8", "vn2": "0"})
        self.assertEqual(self.levels(bench.sources(corner(), 5, 9, 14)), {"vn0": "0", "vn1": "1.8", "vn2": "1.8"})
        self.assertEqual(self.levels(bench.sources(corner(), 5, 9, 8)), {"vn0": "0", "vn1": "0", "vn2": "0"})

    def test_loop_deck_sets_the_divider(self):
        text = bench.loop_deck(corner(), 5, 9, 0.9, [], 80e-9, [90e-9, 110e-9], 125e-9, "loop", 11)
        self.assertEqual(self.levels(text.splitlines()), {"vn0": "1.8", "vn1": "1.8", "vn2": "0"})

    def test_point_run_keeps_a_given_ratio(self):
        self.assertEqual(fit.point_run(7, 3, 5.5e8, 1.3, fit.WINDOW_CYCLES, 11).ratio, 11)
        self.assertEqual(fit.point_run(0, 0, 4e8, 1.05, fit.WINDOW_CYCLES).ratio, 8)
        self.assertEqual(fit.point_run(0, 0, 4e8, 1.05, fit.WINDOW_CYCLES, 14).ratio, 14)

    def run_main(self, *arguments):
        calls = []
        with mock.patch.object(bench, "loop", lambda *values: calls.append(values)), \
                mock.patch.object(Corner, "from_environment", classmethod(lambda cls: "corner")):
            bench.main(list(arguments))
        return calls

    def test_ratio_and_offset_reach_the_loop(self):
        bare = bench.BARE
        self.assertEqual(self.run_main(), [("corner", [], 14, 0.0, bare, None)])
        self.assertEqual(self.run_main("--ratio", "11"), [("corner", [], 11, 0.0, bare, None)])
        self.assertEqual(self.run_main("--ratio", "8", "--offset-ppm", "3000"), [("corner", [], 8, 3000.0, bare, None)])

    def test_variant_reaches_the_loop(self):
        regulated = bench.VARIANTS["regulated"]
        self.assertEqual(self.run_main("--variant", "regulated"), [("corner", [], 14, 0.0, regulated, None)])
        self.assertEqual(self.run_main("--variant", "regulated", "--behavioural", "pfd"),
                         [("corner", ["pfd"], 14, 0.0, regulated, None)])

    def test_unknown_variant_and_missing_stand_in_refused(self):
        for arguments in (("--variant", "nokit"), ("--variant", ""), ("--variant", "regulated", "--behavioural", "ring_vco")):
            with self.subTest(arguments=arguments), contextlib.redirect_stderr(io.StringIO()), \
                    self.assertRaises(SystemExit) as stop:
                self.run_main(*arguments)
            self.assertEqual(stop.exception.code, 2)

    def test_other_ratio_refused(self):
        for text in ("7", "15", "0", "-14", "11.5", "eleven", ""):
            error = io.StringIO()
            with self.subTest(ratio=text), contextlib.redirect_stderr(error), self.assertRaises(SystemExit) as stop:
                self.run_main("--ratio", text)
            self.assertEqual(stop.exception.code, 2)
            self.assertIn("N must be", error.getvalue())

    def test_garbled_offset_refused(self):
        for text in ("nan", "inf", "3e5", "fast"):
            with self.subTest(offset=text), contextlib.redirect_stderr(io.StringIO()), self.assertRaises(SystemExit):
                self.run_main("--offset-ppm", text)


class Agreement(unittest.TestCase):
    def setUp(self):
        self.start = linear.Loop(40e-6, 300e6, 14, 21e3, 25e-12, 0.3e-12, 6e3, 0.06e-12).start_response(1.5e-9, 120)

    def test_offsets_are_taken_out(self):
        self.assertAlmostEqual(bench.agreement(self.start - 25e-12, self.start + 10e-12), 0, delta=1e-9)

    def test_share_of_the_step(self):
        # 30 ps at cycle 10 of a 1.5 ns step, either way round
        bumped = self.start.copy()
        bumped[10] += 30e-12
        self.assertAlmostEqual(bench.agreement(bumped, self.start), 2.0, delta=0.01)
        self.assertAlmostEqual(bench.agreement(self.start, bumped), 2.0, delta=0.01)

    def test_step_is_the_transistors(self):
        # a model with half the response differs by half the step
        self.assertAlmostEqual(bench.agreement(self.start, self.start / 2), 50, delta=0.1)
        self.assertAlmostEqual(bench.agreement(self.start / 2, self.start), 100, delta=0.2)

    def test_garbled_input_fails(self):
        broken = self.start.copy()
        broken[3] = math.nan
        for measured, modelled in ((broken, self.start), (self.start, broken), (self.start, self.start[:-1]),
                                   (self.start[:5], self.start[:5])):
            with self.assertRaises(SystemExit):
                bench.agreement(measured, modelled)


class PresetOffset(unittest.TestCase):
    # a ring of 600 MHz + 200 MHz/V (vtune - 0.9 V) reaches 700 MHz at 1.4 V, and 0.3% more at 1.4105 V
    def vtune(self, offset_ppm, ratio=14):
        def ring(corner, band, vtune, behavioural, tag, ring_ratio, variant):
            return 600e6 + 200e6 * (vtune - 0.9)

        with mock.patch.object(bench, "ring_frequency_at", ring):
            return bench.preset_vtune(corner(), 5, 600e6, [], ratio, offset_ppm)

    def test_no_offset(self):
        vtune, slope = self.vtune(0.0)
        self.assertAlmostEqual(vtune, 1.4, delta=1e-9)
        self.assertAlmostEqual(slope, 200e6, delta=1)

    def test_fast_and_slow(self):
        self.assertAlmostEqual(self.vtune(3000)[0], 1.4105, delta=1e-9)
        self.assertAlmostEqual(self.vtune(-3000)[0], 1.3895, delta=1e-9)

    def test_follows_the_ratio(self):
        self.assertAlmostEqual(self.vtune(0.0, 11)[0], 0.65, delta=1e-9)

    def test_offset_off_the_window_fails(self):
        # 3% fast needs 1.505 V, over vdd - 0.3 V
        self.assertAlmostEqual(self.vtune(28000)[0], 1.498, delta=1e-9)
        with self.assertRaises(SystemExit):
            self.vtune(30000)


class GainFit(unittest.TestCase):
    def setUp(self):
        self.loop = linear.Loop(40e-6, 300e6, 14, 21e3, 25e-12, 0.3e-12, 6e3, 0.06e-12)
        cycles = max(linear.MINIMUM_CYCLES,
                     linear.settling_cycles(self.loop, bench.FIT_STEP_S, bench.FIT_SHARE * bench.FIT_STEP_S))
        self.errors = linear.scaled(self.loop, 0.8).start_response(-bench.FIT_STEP_S, cycles) - 30e-12

    def test_known_factor(self):
        factor, fitted, residual = bench.gain_fit(self.loop, self.errors, -30e-12)
        self.assertAlmostEqual(factor, 0.8, delta=0.005)
        self.assertLess(residual, 0.5)
        self.assertLess(fitted.unity_gain_hz(), 0.9 * self.loop.unity_gain_hz())
        self.assertEqual(self.loop.pump_a, 40e-6)

    def test_residual_is_a_share_of_the_step(self):
        bumped = self.errors.copy()
        bumped[10] += 5e-12
        self.assertAlmostEqual(bench.gain_fit(self.loop, bumped, -30e-12)[2], 2.0, delta=0.3)

    def test_garbled_response_fails(self):
        errors = self.errors.copy()
        errors[5] = math.nan
        with self.assertRaises(SystemExit):
            bench.gain_fit(self.loop, errors, -30e-12)
        with self.assertRaises(SystemExit):
            bench.gain_fit(self.loop, self.errors[:linear.MINIMUM_CYCLES - 1], -30e-12)
        with self.assertRaises(SystemExit):
            bench.gain_fit(self.loop, self.errors, 0.0)


class FilterPreset(unittest.TestCase):
    def test_filter_hold_tied_off(self):
        text = bench.core_text([])
        lines = [line for line in text.splitlines() if line.startswith("xfilter ")]
        self.assertEqual(lines, ["xfilter vdd vss vss vdd vctrl vtune loop_filter"])
        self.assertIn("xpfd vdd vss ref_clk fb_clk hold ", text)


def square(time, frequency, delay=0.0, vdd=1.8):
    return np.where(np.sin(2 * np.pi * frequency * (time - delay)) >= 0, vdd, 0.0)


def ring_waves(frequency, delay, ratio=14, stop=60e-9):
    # osc and clk_out in phase, fb_clk rising delay after every ratio-th osc rise
    time = np.arange(0, stop, 1e-12)
    return {"time": time, "v(osc)": square(time, frequency), "v(clk_out)": square(time, frequency),
            "v(fb_clk)": square(time, frequency / ratio, delay)}


class RegulatedRing(unittest.TestCase):
    regulated = bench.VARIANTS["regulated"]

    def test_point_figures(self):
        frequency, delays = bench.point_figures(ring_waves(700e6, 320e-12), 0.9, 700e6, 20e-9)
        self.assertAlmostEqual(frequency, 700e6, delta=0.1e6)
        self.assertEqual(len(delays), 2)
        self.assertTrue(np.allclose(delays, 320e-12, atol=3e-12))

    def test_point_figures_garbled(self):
        waves = ring_waves(700e6, 320e-12)
        for broken in ({key: value for key, value in waves.items() if key != "v(fb_clk)"},
                       {**waves, "v(clk_out)": np.zeros_like(waves["time"])}):
            with self.assertRaises(SystemExit):
                bench.point_figures(broken, 0.9, 700e6, 20e-9)

    def test_band_row_follows_the_grid(self):
        # 700 MHz at 1.0 V and 300 MHz/V, so a row read in the wrong order would fall
        def deck(corner_, band, behavioural, vtune, stop, tag, ratio, variant, vectors, held):
            self.assertIs(variant, self.regulated)
            self.assertFalse(held)
            self.assertEqual((band, ratio), (9, 14))
            return ring_waves(700e6 + 300e6 * (vtune - 1.0), 280e-12)

        with mock.patch.object(bench, "ring_deck", deck):
            vtune, row, delay = bench.regulated_band_row(corner(), 9, 1.0, [], 14, self.regulated)
        self.assertEqual([round(value, 2) for value in vtune], [0.8, 0.9, 1.0, 1.1, 1.2, 1.3, 1.4])
        self.assertTrue(np.allclose(row, 700e6 + 300e6 * (vtune - 1.0), rtol=2e-4))
        self.assertAlmostEqual(delay, 280e-12, delta=3e-12)

    def test_band_row_without_divider_edges_fails(self):
        def deck(corner_, band, behavioural, vtune, stop, tag, ratio, variant, vectors, held):
            waves = ring_waves(700e6, 280e-12)
            return {**waves, "v(fb_clk)": np.zeros_like(waves["time"])}

        with mock.patch.object(bench, "ring_deck", deck), self.assertRaises(SystemExit):
            bench.regulated_band_row(corner(), 9, 1.0, [], 14, self.regulated)

    def test_core_and_start(self):
        text = bench.loop_deck(corner(), 9, 9, 0.9, [], 80e-9, [90e-9, 110e-9], 125e-9, "loop", 14, self.regulated)
        lines = text.splitlines()
        # the regulator's hold is tied low, and the pfd's and pump's are released as in the bare loop
        self.assertIn("xring vdd vss vtune band0 band1 band2 band3 ibias_vco vco_en vss osc ring_vco_regulated", lines)
        self.assertIn("xfilter vdd vss vss vdd vctrl vtune loop_filter", lines)
        self.assertIn("xpfd vdd vss ref_clk fb_clk hold up up_b down down_b pfd", lines)
        self.assertTrue(any(line.startswith("xcore ") and line.endswith(" pll_core_regulated") for line in lines))
        self.assertIn(f".include {ROOT / 'ip/ring_vco_regulated.spice'}", lines)
        for line in (".ic v(xcore.xring.xring.n1)=0", ".nodeset v(xcore.osc)=0", ".option gminsteps=1 itl2=200"):
            self.assertIn(line, lines)

    def test_bare_deck_keeps_its_start(self):
        lines = bench.loop_deck(corner(), 9, 9, 0.9, [], 80e-9, [90e-9, 110e-9], 125e-9, "loop", 14).splitlines()
        self.assertIn(".ic v(xcore.xring.n1)=0", lines)
        self.assertFalse([line for line in lines if "regulated" in line or line.startswith((".nodeset", ".option gmin"))])
        self.assertTrue(any(line.startswith("xcore ") and line.endswith(" pll_core") for line in lines))

    def test_fit_deck_takes_the_variant_ring(self):
        deck = fit.filter_deck(corner())
        self.assertEqual(bench.variant_text(deck, bench.BARE), deck)
        lines = bench.variant_text(deck, self.regulated).splitlines()
        self.assertIn("xring vdd 0 vtune band0 band1 band2 band3 ibias_vco vco_en hold osc ring_vco_regulated", lines)
        self.assertFalse([line for line in lines if line.endswith(" ring_vco")])
        self.assertLess(lines.index(".nodeset v(osc)=0"), lines.index(".control"))

    def test_fit_deck_without_one_ring_fails(self):
        deck = fit.filter_deck(corner())
        ring = next(line for line in deck.splitlines() if line.startswith("xring "))
        for broken in (deck.replace(ring + "\n", ""), deck.replace(ring, ring + "\n" + ring)):
            with self.assertRaises(SystemExit):
                bench.variant_text(broken, self.regulated)

    def test_core_without_a_held_ring_fails(self):
        broken = bench.dataclasses.replace(self.regulated, ring="ring_nokit")
        with self.assertRaises(SystemExit):
            bench.core_text([], broken)

    def test_held_levels(self):
        def levels(held):
            lines = bench.sources(corner(), 8, 9, 14, held=held)
            return {line.split()[0]: line.split()[3] for line in lines if line.startswith("vhold")}

        self.assertEqual(levels(True), {"vhold": "1.8", "vhold_b": "0"})
        self.assertEqual(levels(False), {"vhold": "0", "vhold_b": "1.8"})

    def test_lock_is_read_with_hold_low(self):
        # 27 MHz lower with hold low, as the regulated ring's set line reads at tt
        calls = []

        def ring(corner_, band, vtune, behavioural, tag, ratio, variant):
            calls.append((band, vtune, variant))
            return 642e6

        with mock.patch.object(bench, "ring_frequency_at", ring):
            self.assertEqual(bench.lock_frequency(corner(), 7, 669e6, [], 14, self.regulated), 642e6)
            self.assertEqual(bench.lock_frequency(corner(), 7, 669e6, [], 14, bench.BARE), 669e6)
        self.assertEqual(calls, [(7, 0.9, self.regulated)])

    def test_forced_band(self):
        self.assertEqual(Ratio.run_main(self, "--variant", "regulated", "--band", "8"),
                         [("corner", [], 14, 0.0, self.regulated, 8)])
        for text in ("16", "-1", "eight"):
            with self.subTest(band=text), contextlib.redirect_stderr(io.StringIO()), self.assertRaises(SystemExit):
                Ratio.run_main(self, "--band", text)

    def test_preset_check(self):
        bench.check_preset(700.5e6, 14, 7, 1.1)
        bench.check_preset(551.5e6, 11, 7, 1.1)
        bench.check_preset(702.1e6, 14, 7, 1.1, 3000)
        # the saturated band 7 of the regulated ring at tt, 2.4% slow, and a run 1% fast
        for frequency, ratio, offset in ((683.5e6, 14, 0), (707e6, 14, 0), (700e6, 11, 0), (697e6, 14, 3000),
                                         (math.nan, 14, 0)):
            with self.subTest(frequency=frequency, ratio=ratio), self.assertRaises(SystemExit):
                bench.check_preset(frequency, ratio, 7, 1.343, offset)

    def test_pump_code_takes_the_variant_scale(self):
        self.assertEqual(self.regulated.scale, ICP_SCALES["regulated"])
        self.assertEqual(bench.BARE.scale, ICP_SCALES["bare"])


if __name__ == "__main__":
    unittest.main()
