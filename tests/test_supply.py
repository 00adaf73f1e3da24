import math
import os
import tempfile
import unittest

import numpy as np

from benches import supply

F0 = 700e6
CORNER_HZ = 2e6
LOW, HIGH = supply.NOISE_BAND_HZ


def ideal_highpass(corner_hz=CORNER_HZ):
    """A grid with a step from 0 to 1 at the corner, two points a part in 1e9 apart."""
    below = np.geomspace(LOW, corner_hz * (1 - 1e-9), 400)
    above = np.geomspace(corner_hz, HIGH, 400)
    frequency = np.concatenate((below, above))
    share = np.concatenate((np.zeros(400), np.ones(400)))
    return frequency, share


def write_log(path, values):
    with open(path, "w") as stream:
        stream.write("Circuit: supply bench\n")
        for name, value in values.items():
            stream.write(f"{name} = {value}\n")


def write_ac(folder, frequency, magnitude, header=None):
    with open(os.path.join(folder, supply.AC_FILE), "w") as stream:
        stream.write(header or f" frequency {supply.AC_VECTOR}\n")
        for point, value in zip(frequency, magnitude):
            stream.write(f" {point:.9e} {value:.9e}\n")


BARE = {
    "band_700": 7, "vtune_700": 1.02, "f_nominal_mhz": 700.0, "f_vdd_high_mhz": 721.0, "f_vdd_low_mhz": 678.0,
    "f_ring_high_mhz": 750.0, "f_ring_low_mhz": 650.0, "ring_step_v": 0.045,
}
REGULATED = {
    "band_700": 9, "vtune_700": 0.8, "f_nominal_mhz": 700.0, "f_vdd_high_mhz": 700.9, "f_vdd_low_mhz": 699.5,
    "f_tune_high_mhz": 730.0, "f_tune_low_mhz": 670.0, "vreg_nominal_v": 1.2, "vreg_tune_high_v": 1.21,
    "vreg_tune_low_v": 1.19, "running_current_ma": 0.75, "operating_current_ma": 1.9, "vreg_operating_v": 1.15,
}


class Density(unittest.TestCase):
    def test_one_millivolt_over_the_band(self):
        self.assertAlmostEqual(supply.noise_density() / (1e-6 / (1e8 - 1e4)), 1, delta=1e-12)


class Jitter(unittest.TestCase):
    def test_flat_pushing_through_an_ideal_highpass(self):
        frequency, share = ideal_highpass()
        pushing = 0.48e9
        variance = pushing ** 2 * supply.noise_density() * (1 / CORNER_HZ - 1 / HIGH)
        expected = math.sqrt(variance) / (2 * math.pi * F0)
        result = supply.supply_jitter_s(frequency, np.full(len(frequency), pushing), share)
        self.assertAlmostEqual(result / expected, 1, delta=2e-3)
        self.assertAlmostEqual(expected * 1e12, 7.7, delta=0.1)

    def test_rising_pushing_is_squared(self):
        frequency, share = ideal_highpass()
        slope = 100.0
        variance = slope ** 2 * supply.noise_density() * (HIGH - CORNER_HZ)
        expected = math.sqrt(variance) / (2 * math.pi * F0)
        result = supply.supply_jitter_s(frequency, slope * frequency, share)
        self.assertAlmostEqual(result / expected, 1, delta=2e-3)

    def test_jitter_scales_with_pushing_and_output_frequency(self):
        frequency, share = ideal_highpass()
        one = supply.supply_jitter_s(frequency, np.full(len(frequency), 1e8), share)
        two = supply.supply_jitter_s(frequency, np.full(len(frequency), 2e8), share)
        self.assertAlmostEqual(two / one, 2, delta=1e-9)
        slower = supply.supply_jitter_s(frequency, np.full(len(frequency), 1e8), share, f0=350e6)
        self.assertAlmostEqual(slower / one, 2, delta=1e-9)

    def test_spectrum_short_of_the_band_fails(self):
        frequency, share = ideal_highpass()
        with self.assertRaises(ValueError):
            supply.supply_jitter_s(frequency[:-1], np.ones(len(frequency) - 1), share[:-1])

    def test_negative_or_nan_input_fails(self):
        frequency, share = ideal_highpass()
        for bad in (-1.0, math.nan):
            pushing = np.ones(len(frequency))
            pushing[3] = bad
            with self.assertRaises(ValueError):
                supply.supply_jitter_s(frequency, pushing, share)


class Pushing(unittest.TestCase):
    def test_larger_step_down(self):
        self.assertAlmostEqual(supply.worst_pushing(700e6, 700.5e6, 698.2e6), 1.8e6 / 0.045, delta=1e-3)

    def test_larger_step_up(self):
        self.assertAlmostEqual(supply.worst_pushing(700e6, 701.8e6, 699.5e6), 1.8e6 / 0.045, delta=1e-3)

    def test_sign_does_not_matter(self):
        self.assertAlmostEqual(supply.worst_pushing(700e6, 698.2e6, 700.5e6), 1.8e6 / 0.045, delta=1e-3)

    def test_missing_reading_fails(self):
        for bad in (0.0, math.nan, -700e6):
            with self.assertRaises(ValueError):
                supply.worst_pushing(700e6, bad, 699e6)

    def test_gain_through_two_points(self):
        self.assertAlmostEqual(supply.supply_gain(730e6, 670e6, 1.21, 1.19), 3e9, delta=1)
        with self.assertRaises(ValueError):
            supply.supply_gain(730e6, 670e6, 1.19, 1.21)


class LoopShape(unittest.TestCase):
    def test_bandwidth_floor(self):
        for corner in ("tt", "ss", "ff"):
            loop = supply.loop_at_bandwidth(corner)
            self.assertAlmostEqual(loop.unity_gain_hz() / 1.2e6, 1, delta=1e-6)

    def test_highpass_ends(self):
        loop = supply.loop_at_bandwidth("tt")
        share = supply.highpass(loop, np.array([1e4, 1e8]))
        self.assertLess(share[0], 1e-3)
        self.assertAlmostEqual(share[1], 1, delta=0.02)

    def test_unknown_corner_fails(self):
        with self.assertRaises(ValueError):
            supply.loop_at_bandwidth("nokit")


class Files(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.path = self.folder.name
        self.frequency = np.geomspace(1e4, 1e8, 81)
        self.gain = 0.01 * np.ones(81)

    def tearDown(self):
        self.folder.cleanup()

    def write(self, bare=BARE, regulated=REGULATED, ac=True):
        write_log(os.path.join(self.path, "supply_bare.log"), bare)
        write_log(os.path.join(self.path, "supply_regulated.log"), regulated)
        if ac:
            write_ac(self.path, self.frequency, self.gain)

    def test_whole_reading(self):
        self.write()
        printed = supply.evaluate(self.path, "tt")
        self.assertAlmostEqual(printed["bare_pushing_mhz_v"], 22 / 0.045, delta=1e-6)
        self.assertAlmostEqual(printed["pushing_mhz_v"], 0.9 / 0.045, delta=1e-6)
        self.assertAlmostEqual(printed["s_ghz_v"], 3.0, delta=1e-6)
        self.assertAlmostEqual(printed["bare_s_ghz_v"], 100 / 0.09 / 1e3, delta=1e-9)
        self.assertAlmostEqual(printed["ac_pushing_mhz_v"], 30.0, delta=1e-6)
        self.assertEqual((printed["band_700"], printed["bare_band_700"]), (9, 7))
        ratio = printed["bare_supply_jitter_ps"] / printed["supply_jitter_ps"]
        self.assertAlmostEqual(ratio, (22 / 0.045) / 30.0, delta=1e-6)

    def test_bare_ring_against_the_architecture(self):
        # about 8 ps at 0.48 GHz/V through an ideal high-pass at 2 MHz, and more through the loop at
        # 1.2 MHz, whose peaking and slower skirt pass more
        bare = dict(BARE, f_vdd_high_mhz=700 + 0.48e3 * 0.045, f_vdd_low_mhz=700 - 0.40e3 * 0.045)
        self.write(bare=bare)
        printed = supply.evaluate(self.path, "tt")
        self.assertAlmostEqual(printed["bare_pushing_mhz_v"], 480, delta=1e-6)
        self.assertGreater(printed["bare_supply_jitter_ps"], 10)
        self.assertLess(printed["bare_supply_jitter_ps"], 16)

    def test_missing_ac_file_fails(self):
        self.write(ac=False)
        with self.assertRaises(OSError):
            supply.evaluate(self.path, "tt")

    def test_garbled_ac_file_fails(self):
        self.write()
        with open(os.path.join(self.path, supply.AC_FILE), "a") as stream:
            stream.write(" 2e8 nan\n")
        with self.assertRaises(ValueError):
            supply.evaluate(self.path, "tt")

    def test_ac_file_without_the_vector_fails(self):
        self.write()
        write_ac(self.path, self.frequency, self.gain, header=" frequency v(vreg)\n")
        with self.assertRaises(ValueError):
            supply.evaluate(self.path, "tt")

    def test_failed_or_missing_reading_fails(self):
        for change in ({"f_nominal_mhz": "failed"}, {"f_vdd_low_mhz": None}, {"vreg_tune_low_v": "nan"}):
            regulated = {name: value for name, value in {**REGULATED, **change}.items() if value is not None}
            self.write(regulated=regulated)
            with self.subTest(change=change), self.assertRaises(ValueError):
                supply.evaluate(self.path, "tt")

    def test_unknown_corner_fails(self):
        self.write()
        with self.assertRaises(ValueError):
            supply.evaluate(self.path, "nokit")

    def test_last_printed_value_counts(self):
        path = os.path.join(self.path, "supply_bare.log")
        write_log(path, dict(BARE, f_nominal_mhz=700))
        with open(path, "a") as stream:
            stream.write("f_nominal_mhz = 701\n")
        self.assertEqual(supply.read_figures(path, ["f_nominal_mhz"])["f_nominal_mhz"], 701)


class Deck(unittest.TestCase):
    def test_each_ring_in_its_own_deck(self):
        corner = supply.Corner("tt", "/tmp/header.spice", "/tmp/netlist.spice", "/tmp", 1.8, 25.0)
        bare = supply.deck(corner, "bare")
        regulated = supply.deck(corner, "regulated")
        self.assertIn(" ring_vco\n", bare)
        self.assertNotIn("ring_vco_regulated", bare)
        self.assertIn(" ring_vco_regulated\n", regulated)
        self.assertIn("regulated=0 ", bare)
        self.assertIn("regulated=1 ", regulated)

    def test_expected_failures_only(self):
        text = "Error: measure  last_rise  when(WHEN) : out of interval\n"
        self.assertIsNone(supply.FAILURES.search(supply.EXPECTED.sub("", text)))
        text = "Error: measure  edge_last  when(WHEN) : out of interval\n"
        self.assertIsNotNone(supply.FAILURES.search(supply.EXPECTED.sub("", text)))


if __name__ == "__main__":
    unittest.main()
