import pathlib
import re
import tempfile
import unittest

from benches import band_hold
from benches.spice import Corner

POINT = re.compile(r"^\* point (\d+), band (\d+), vtune (\S+) V$", re.M)
TEMPERATURE = re.compile(r"^option temp = (\S+)$", re.M)
SUPPLY = re.compile(r"^vdd vdd 0 (\S+)$", re.M)


def linear(band, vtune, temperature, supply_v, drift_per_c=0.0, pushing_per_v=0.0, gain_hz_per_v=100e6):
    """A ring of 40 MHz a band from 300 MHz at vdd/2, with a gain about vdd/2 and relative drifts."""
    scale = (1 + drift_per_c * (temperature - 25)) * (1 + pushing_per_v * (supply_v - 1.8))
    return scale * (300e6 + 40e6 * band + gain_hz_per_v * (vtune - supply_v / 2))


def fake_runner(model, log):
    def run(text, name):
        temperature = float(TEMPERATURE.search(text).group(1))
        supply_v = float(SUPPLY.search(text).group(1))
        lines = []
        for match in POINT.finditer(text):
            index, band, vtune = int(match.group(1)), int(match.group(2)), float(match.group(3))
            log.append((temperature, supply_v, band, vtune))
            lines.append(f"point_{index} = {model(band, vtune, temperature, supply_v):.9e}")
        return "\n".join(lines) + "\n"
    return run


def corner(vdd=1.8):
    folder = pathlib.Path(tempfile.mkdtemp())
    return Corner("tt", folder / "header.spice", folder / "netlist.spice", folder, vdd, 25.0)


def case(margin, name="a"):
    return {"margin_pct": margin, "move": name}


class Choice(unittest.TestCase):
    TABLE = {band: 300e6 + 40e6 * band for band in range(16)}

    def test_highest_band_at_or_below(self):
        self.assertEqual(band_hold.choose_band(self.TABLE, 395e6), 2)

    def test_upper_neighbour_above_the_midpoint(self):
        self.assertEqual(band_hold.choose_band(self.TABLE, 401e6), 3)
        self.assertEqual(band_hold.choose_band(self.TABLE, 400e6), 2)

    def test_ends_of_the_code(self):
        self.assertEqual(band_hold.choose_band(self.TABLE, 250e6), 0)
        self.assertEqual(band_hold.choose_band(self.TABLE, 2e9), 15)

    def test_search_asks_for_the_bands_it_tries(self):
        with self.assertRaises(band_hold.Missing) as raised:
            band_hold.choose_band({}, 700e6)
        self.assertEqual(raised.exception.band, 8)
        with self.assertRaises(band_hold.Missing) as raised:
            band_hold.choose_band({8: self.TABLE[8]}, 500e6)
        self.assertEqual(raised.exception.band, 4)

    def test_band_zero_only_when_the_search_ends_there(self):
        table = {band: self.TABLE[band] for band in (1, 2, 4, 8)}
        with self.assertRaises(band_hold.Missing) as raised:
            band_hold.choose_band(table, 250e6)
        self.assertEqual(raised.exception.band, 0)

    def test_unordered_pair_fails(self):
        table = dict(self.TABLE)
        table[0] = 400e6
        with self.assertRaises(ValueError):
            band_hold.choose_band(table, 320e6)

    def test_garbled_frequency_fails(self):
        table = dict(self.TABLE)
        table[8] = float("nan")
        with self.assertRaises(ValueError):
            band_hold.choose_band(table, 700e6)


class Margin(unittest.TestCase):
    def test_inside_and_outside(self):
        self.assertAlmostEqual(band_hold.margin_pct(400e6, 340e6, 420e6), 5.0)
        self.assertAlmostEqual(band_hold.margin_pct(400e6, 410e6, 500e6), -2.5)
        self.assertAlmostEqual(band_hold.margin_pct(400e6, 300e6, 390e6), -2.5)

    def test_swapped_edges_fail(self):
        with self.assertRaises(ValueError):
            band_hold.margin_pct(400e6, 420e6, 340e6)

    def test_missing_edge_fails(self):
        with self.assertRaises(ValueError):
            band_hold.margin_pct(400e6, 0.0, 420e6)


class Worst(unittest.TestCase):
    def test_either_order(self):
        self.assertEqual(band_hold.worst([case(1.0, "a"), case(-2.0, "b")])["move"], "b")
        self.assertEqual(band_hold.worst([case(-2.0, "b"), case(1.0, "a")])["move"], "b")

    def test_no_cases_fails(self):
        with self.assertRaises(ValueError):
            band_hold.worst([])


class Moves(unittest.TestCase):
    def test_ten_moves_at_each_corner(self):
        for vdd in band_hold.SUPPLIES:
            plan = band_hold.moves(vdd)
            self.assertEqual(len(plan), 10)
            temperature = [move for move in plan if move.kind == "temperature"]
            self.assertEqual({move.run[1] for move in temperature}, {vdd})
            self.assertIn(((-40, vdd), (125, vdd)), [(move.calibration, move.run) for move in temperature])
            self.assertIn(((125, vdd), (-40, vdd)), [(move.calibration, move.run) for move in temperature])
            supply = [move for move in plan if move.kind == "supply"]
            self.assertEqual({move.calibration[1] for move in supply}, {1.8})
            self.assertEqual(sorted(move.run[1] for move in supply), [1.71] * 3 + [1.89] * 3)

    def test_supply_outside_the_range_fails(self):
        with self.assertRaises(ValueError):
            band_hold.moves(1.2)


class Points(unittest.TestCase):
    def test_read_in_order(self):
        self.assertEqual(band_hold.read_points("point_1 = 2e8\npoint_0 = 1e8\n", 2), [1e8, 2e8])

    def test_missing_point_fails(self):
        with self.assertRaises(ValueError):
            band_hold.read_points("point_0 = 1e8\n", 2)

    def test_garbled_point_fails(self):
        with self.assertRaises(ValueError):
            band_hold.read_points("point_0 = 1e8\npoint_1 = nan\n", 2)
        with self.assertRaises(ValueError):
            band_hold.read_points("point_0 = 1e8\npoint_1 = 1e8x\n", 2)

    def test_stopped_ring_fails(self):
        with self.assertRaises(ValueError):
            band_hold.read_points("point_0 = 0\n", 1)

    def test_repeated_point_fails(self):
        with self.assertRaises(ValueError):
            band_hold.read_points("point_0 = 1e8\npoint_0 = 2e8\n", 1)


class Run(unittest.TestCase):
    def run_bench(self, model, vdd=1.8):
        log = []
        cases = band_hold.Bench(corner(vdd), fake_runner(model, log)).run()
        return cases, log

    def test_known_margin_without_drift(self):
        cases, _ = self.run_bench(linear)
        # 400 MHz keeps band 2 (380 MHz at vdd/2), whose window runs from 340 to 420 MHz at 1.8 V
        chosen = [case for case in cases if case["ratio"] == 8 and case["move"] == "cold_to_hot"]
        self.assertEqual(chosen[0]["band"], 2)
        self.assertAlmostEqual(chosen[0]["margin_pct"], 5.0, places=6)
        # at 1.71 V the window of band 2 runs from 344.5 to 415.5 MHz, so 400 MHz lies 3.875% inside
        low = [case for case in cases if case["ratio"] == 8 and case["move"] == "room_supply_low"]
        self.assertAlmostEqual(low[0]["margin_pct"], 3.875, places=6)
        self.assertEqual(len(cases), 70)

    def test_hot_ring_runs_out_of_its_low_edge(self):
        def drifting(band, vtune, temperature, supply_v):
            return linear(band, vtune, temperature, supply_v, drift_per_c=0.0005)
        cases, _ = self.run_bench(drifting)
        result = band_hold.figures(cases)
        # at -40 C band 3 (406.6 MHz at vdd/2) lies nearer 400 MHz than band 2 (367.9 MHz). At 125 C it
        # runs 1.05 times its room frequency, 399 MHz at 0.5 V, so 400 MHz lies only 0.25% inside
        hot = [case for case in cases if case["ratio"] == 8 and case["move"] == "cold_to_hot"][0]
        self.assertEqual(hot["band"], 3)
        self.assertAlmostEqual(hot["low_hz"], 399e6, delta=1)
        self.assertAlmostEqual(hot["margin_pct"], 0.25, places=6)
        self.assertLess(result["cold_to_hot_pct"], result["room_to_hot_pct"])
        self.assertLess(result["temperature_margin_pct"], 5.0)
        self.assertGreater(result["supply_margin_pct"], result["temperature_margin_pct"])

    def test_every_edge_at_the_run_condition(self):
        cases, log = self.run_bench(linear, vdd=1.71)
        for case in cases:
            run = case["run"]
            self.assertIn((run[0], run[1], case["band"], 0.5), log)
            self.assertIn((run[0], run[1], case["band"], round(run[1] - 0.5, 6)), log)

    def test_corner_supply_sets_the_temperature_moves(self):
        cases, log = self.run_bench(linear, vdd=1.89)
        temperature = [case for case in cases if case["kind"] == "temperature"]
        self.assertTrue(all(case["run"][1] == 1.89 and case["calibration"][1] == 1.89 for case in temperature))

    def test_each_point_once(self):
        _, log = self.run_bench(linear)
        self.assertEqual(len(log), len(set(log)))

    def test_figures_name_the_worst_case(self):
        def pushed(band, vtune, temperature, supply_v):
            return linear(band, vtune, temperature, supply_v, pushing_per_v=0.8)
        cases, _ = self.run_bench(pushed)
        result = band_hold.figures(cases)
        self.assertEqual(result["hold_margin_pct"], result["supply_margin_pct"])
        self.assertLess(result["supply_margin_pct"], 0)
        self.assertIn(result["worst_run_vdd"], (1.71, 1.89))
        self.assertEqual(result["worst_calibration_vdd"], 1.8)

    def test_stopped_point_fails_the_bench(self):
        def stopped(band, vtune, temperature, supply_v):
            return 0.0 if temperature == 125 and vtune == 0.5 else linear(band, vtune, temperature, supply_v)
        with self.assertRaises(ValueError):
            self.run_bench(stopped)


if __name__ == "__main__":
    unittest.main()
