import functools
import math
import pathlib
import shutil
import subprocess
import tempfile
import unittest

import numpy as np

from benches import measure

CASES = pathlib.Path(__file__).resolve().parent / "cases"

CLOCK = 700e6
PERIOD = 1 / CLOCK
REFERENCE = 50e6
REFERENCE_PERIOD = 1 / REFERENCE


@functools.cache
def supply_probe():
    """The waves of tests/cases/supply_probe.sp, simulated once in a temporary folder."""
    folder = pathlib.Path(tempfile.mkdtemp(prefix="supply_probe."))
    shutil.copy(CASES / "supply_probe.sp", folder)
    subprocess.run(["ngspice", "-b", "supply_probe.sp"], cwd=folder, check=True, capture_output=True)
    return folder / "supply_probe.txt"


def sine_clock(cycles, steps_per_cycle, level=0.9, amplitude=0.9):
    time = np.arange(cycles * steps_per_cycle + 1) * PERIOD / steps_per_cycle
    time = time + 0.37 * PERIOD / steps_per_cycle
    return time, level + amplitude * np.sin(2 * np.pi * CLOCK * time)


def modulated_edges(count, peak, frequency, period=PERIOD, phase=0.3):
    ideal = 3.1e-9 + np.arange(count) * period
    return ideal + peak * np.sin(2 * np.pi * frequency * ideal + phase)


def expected_spur(peak, period=PERIOD):
    return 20 * math.log10(2 * np.pi * peak / period / 2)


class ReadWrdataTest(unittest.TestCase):
    def write(self, text):
        folder = tempfile.TemporaryDirectory()
        self.addCleanup(folder.cleanup)
        path = pathlib.Path(folder.name) / "wave.txt"
        path.write_text(text)
        return path

    def test_ngspice_file(self):
        data = measure.read_wrdata(supply_probe())
        self.assertEqual(list(data), ["time", "v(ref)", "v(fb)", "i(vdd)"])
        self.assertEqual(len(data["time"]), 124)
        self.assertEqual(data["time"][0], 0.0)
        self.assertAlmostEqual(data["time"][-1], 21.5e-9, delta=1e-21)
        self.assertEqual(data["i(vdd)"][0], -1.8e-4)
        self.assertEqual(data["v(ref)"].max(), 1.8)

    def test_plain_columns(self):
        data = measure.read_wrdata(self.write(" time v(a)\n 0 1.5\n\n 1e-9 -2e-3 \n"))
        np.testing.assert_array_equal(data["time"], [0, 1e-9])
        np.testing.assert_array_equal(data["v(a)"], [1.5, -2e-3])

    def test_missing_file(self):
        with self.assertRaises(FileNotFoundError):
            measure.read_wrdata(CASES / "no_such_file.txt")

    def test_garbled(self):
        cases = {
            "empty": "",
            "blank lines": "\n  \n",
            "header only": " time v(a)\n",
            "one row": " time v(a)\n 0 1\n",
            "header of numbers": " 0 1\n 1e-9 2\n 2e-9 3\n",
            "repeated name": " time v(a) v(a)\n 0 1 1\n 1e-9 2 2\n",
            "text field": " time v(a)\n 0 1\n 1e-9 high\n",
            "short row": " time v(a) v(b)\n 0 1 2\n 1e-9 2\n 2e-9 3 4\n",
            "long row": " time v(a)\n 0 1\n 1e-9 2 3\n",
            "truncated": " time v(a)\n 0 1\n 1e-9 2\n 2e-",
            "nan": " time v(a)\n 0 1\n 1e-9 nan\n",
            "infinite": " time v(a)\n 0 inf\n 1e-9 1\n",
            "time backwards": " time v(a)\n 0 1\n 2e-9 2\n 1e-9 3\n",
            "time repeated": " time v(a)\n 0 1\n 1e-9 2\n 1e-9 3\n",
        }
        for name, text in cases.items():
            with self.subTest(name):
                with self.assertRaises(ValueError):
                    measure.read_wrdata(self.write(text))

    def test_line_number_in_message(self):
        cases = {
            " time v(a)\n 0 1\n 1e-9 2\n 2e-9 x1\n": r":4: .*'x1'",
            " time v(a) v(b)\n 0 1 2\n 1e-9 2\n 2e-9 3 4 5\n": r":3: 2 fields",
            " time v(a)\n 0 1\n\n 2e-9 2\n 1e-9 3\n": r":5: time is not strictly increasing",
            " time v(a)\n 0 1\n 1e-9 -inf\n": r":3: v\(a\) is -inf",
        }
        for text, message in cases.items():
            with self.subTest(message), self.assertRaisesRegex(ValueError, message):
                measure.read_wrdata(self.write(text))


class CrossingsTest(unittest.TestCase):
    def test_sine_edges(self):
        time, value = sine_clock(20, 50)
        rises = measure.crossings(time, value, 0.9, "rise")
        falls = measure.crossings(time, value, 0.9, "fall")
        np.testing.assert_allclose(rises, np.arange(1, 21) * PERIOD, rtol=0, atol=1e-3 * PERIOD)
        np.testing.assert_allclose(falls, (np.arange(20) + 0.5) * PERIOD, rtol=0, atol=1e-3 * PERIOD)

    def test_level_off_centre(self):
        time, value = sine_clock(20, 50)
        offset = math.asin(0.3 / 0.9) / (2 * np.pi) * PERIOD
        rises = measure.crossings(time, value, 1.2, "rise")
        falls = measure.crossings(time, value, 1.2, "fall")
        np.testing.assert_allclose(rises, np.arange(20) * PERIOD + offset, rtol=0, atol=1e-3 * PERIOD)
        np.testing.assert_allclose(falls, np.arange(20) * PERIOD + PERIOD / 2 - offset, rtol=0, atol=1e-3 * PERIOD)

    def test_interpolation_on_uneven_grid(self):
        time = np.array([0, 1, 1.5, 4, 4.25, 7]) * 1e-9
        value = np.array([0, 0, 0.6, 1.6, 1.8, 1.8])
        rises = measure.crossings(time, value, 0.9, "rise")
        np.testing.assert_allclose(rises, [1.5e-9 + 0.3 / 1.0 * 2.5e-9], rtol=1e-12)

    def test_ringing_counts_once(self):
        time = np.arange(8) * 1e-10
        value = np.array([0, 0.5, 0.95, 0.85, 0.98, 0.86, 1.8, 1.8])
        rises = measure.crossings(time, value, 0.9, "rise")
        np.testing.assert_allclose(rises, [1e-10 + 0.4 / 0.45 * 1e-10], rtol=1e-12)
        self.assertEqual(len(measure.crossings(time, value, 0.9, "rise", band=0)), 3)
        self.assertEqual(len(measure.crossings(time, value, 0.9, "fall")), 0)

    def test_edge_under_way_at_start(self):
        time = np.arange(4) * 1e-10
        self.assertEqual(len(measure.crossings(time, [0.88, 1.0, 1.8, 1.8], 0.9, "rise")), 0)
        self.assertEqual(len(measure.crossings(time, [0.5, 1.0, 1.8, 1.8], 0.9, "rise")), 1)

    def test_ngspice_file(self):
        data = measure.read_wrdata(supply_probe())
        time = data["time"]
        np.testing.assert_allclose(measure.crossings(time, data["v(ref)"], 0.9, "rise"),
                                   [1.05e-9, 11.05e-9, 21.05e-9], rtol=0, atol=1e-15)
        np.testing.assert_allclose(measure.crossings(time, data["v(ref)"], 0.9, "fall"),
                                   [6.05e-9, 16.05e-9], rtol=0, atol=1e-15)

    def test_bad_arguments(self):
        time, value = sine_clock(2, 50)
        for edge in ("up", "both", "Rise", ""):
            with self.subTest(edge=edge), self.assertRaises(ValueError):
                measure.crossings(time, value, 0.9, edge)
        with self.assertRaises(ValueError):
            measure.crossings(time, value, 0.9, "rise", band=-0.1)
        with self.assertRaises(ValueError):
            measure.crossings(time, value, math.nan, "rise")
        with self.assertRaises(ValueError):
            measure.crossings(time, value[:-1], 0.9, "rise")
        with self.assertRaises(ValueError):
            measure.crossings(time[::-1], value, 0.9, "rise")


class PhaseErrorsTest(unittest.TestCase):
    reference = 2e-9 + np.arange(10) * REFERENCE_PERIOD

    def test_late_and_early(self):
        for delay in (300e-12, -300e-12, 9e-9, -9e-9):
            with self.subTest(delay=delay):
                errors = measure.phase_errors(self.reference, self.reference + delay)
                np.testing.assert_allclose(errors, np.full(10, delay), rtol=1e-9)

    def test_known_errors(self):
        expected = np.linspace(-2e-9, 1.5e-9, 10)
        feedback = np.concatenate(([-15e-9], self.reference + expected, [self.reference[-1] + 2e-8]))
        np.testing.assert_allclose(measure.phase_errors(self.reference, feedback), expected, rtol=1e-9)

    def test_ngspice_file(self):
        data = measure.read_wrdata(supply_probe())
        reference = measure.crossings(data["time"], data["v(ref)"], 0.9, "rise")
        feedback = measure.crossings(data["time"], data["v(fb)"], 0.9, "rise")
        np.testing.assert_allclose(measure.phase_errors(reference, feedback), [200e-12] * 3, rtol=1e-6)
        np.testing.assert_allclose(measure.phase_errors(feedback, reference), [-200e-12] * 3, rtol=1e-6)

    def test_no_feedback_edge_near(self):
        with self.assertRaises(ValueError):
            measure.phase_errors(self.reference, self.reference[:-1] + 1e-9)
        with self.assertRaises(ValueError):
            measure.phase_errors(self.reference, self.reference + REFERENCE_PERIOD / 2)
        feedback = self.reference + 1e-9
        feedback[4] += 11e-9
        with self.assertRaises(ValueError):
            measure.phase_errors(self.reference, feedback)

    def test_shared_feedback_edge(self):
        reference = np.array([0, 20, 40, 45, 60, 80]) * 1e-9
        feedback = np.array([1, 21, 42, 61, 81]) * 1e-9
        with self.assertRaises(ValueError):
            measure.phase_errors(reference, feedback)

    def test_bad_lists(self):
        with self.assertRaises(ValueError):
            measure.phase_errors(self.reference[:1], self.reference)
        with self.assertRaises(ValueError):
            measure.phase_errors(self.reference, [])
        with self.assertRaises(ValueError):
            measure.phase_errors(self.reference[::-1], self.reference)


class WorstPhaseErrorTest(unittest.TestCase):
    def test_sign_kept_in_both_orders(self):
        cases = [
            ([80e-12, -120e-12], -120e-12),
            ([-120e-12, 80e-12], -120e-12),
            ([120e-12, -80e-12], 120e-12),
            ([-80e-12, 120e-12], 120e-12),
            ([5e-12, -30e-12, 29e-12], -30e-12),
            ([-7e-12], -7e-12),
        ]
        for errors, expected in cases:
            with self.subTest(errors=errors):
                self.assertEqual(measure.worst_phase_error(errors), expected)

    def test_bad_input(self):
        for errors in ([], [1e-12, math.nan]):
            with self.subTest(errors=errors), self.assertRaises(ValueError):
                measure.worst_phase_error(errors)


class SpurDbcTest(unittest.TestCase):
    def test_reference_modulation(self):
        for peak in (1e-12, 10e-12):
            for phase in (0.3, 2.0):
                with self.subTest(peak=peak, phase=phase):
                    edges = modulated_edges(14 * 40, peak, REFERENCE, phase=phase)
                    self.assertAlmostEqual(measure.spur_dbc(edges, REFERENCE), expected_spur(peak), delta=0.2)

    def test_low_band_clock(self):
        period = 1 / 400e6
        edges = modulated_edges(8 * 30, 10e-12, REFERENCE, period=period)
        self.assertAlmostEqual(measure.spur_dbc(edges, REFERENCE), expected_spur(10e-12, period), delta=0.2)

    def test_partial_reference_period_trimmed(self):
        for count in (14 * 4, 14 * 4 + 13, 14 * 9 + 7):
            with self.subTest(count=count):
                edges = modulated_edges(count, 10e-12, REFERENCE)
                self.assertAlmostEqual(measure.spur_dbc(edges, REFERENCE), expected_spur(10e-12), delta=0.2)

    def test_other_frequency_rejected(self):
        for count in (14 * 4, 14 * 5, 14 * 40):
            with self.subTest(count=count):
                edges = modulated_edges(count, 10e-12, REFERENCE / 2)
                self.assertLess(measure.spur_dbc(edges, REFERENCE), expected_spur(10e-12) - 15)

    def test_clean_clock_off_grid(self):
        edges = 3.1e-9 + np.arange(14 * 20) / (CLOCK * 1.0003)
        self.assertLess(measure.spur_dbc(edges, REFERENCE), -150)

    def test_too_short(self):
        with self.assertRaises(ValueError):
            measure.spur_dbc(modulated_edges(7, 1e-12, REFERENCE, period=REFERENCE_PERIOD), REFERENCE)
        with self.assertRaises(ValueError):
            measure.spur_dbc(modulated_edges(14 * 4 - 2, 1e-12, REFERENCE), REFERENCE)
        with self.assertRaises(ValueError):
            measure.spur_dbc(modulated_edges(14 * 4, 1e-12, REFERENCE)[::-1], REFERENCE)
        with self.assertRaises(ValueError):
            measure.spur_dbc(modulated_edges(14 * 4, 1e-12, REFERENCE), 0)


class AveragePowerTest(unittest.TestCase):
    def square_current(self):
        # 2 mA base, 10 mA for 6 ns in every 20 ns, mean 4.4 mA
        corners = []
        for start in np.arange(4) * 20e-9:
            corners += [(start, 2e-3), (start + 10e-12, 10e-3),
                        (start + 6e-9, 10e-3), (start + 6.01e-9, 2e-3)]
        corners.append((80e-9, 2e-3))
        corner_time, corner_current = np.array(corners).T
        filler = np.random.default_rng(7).uniform(0, 80e-9, 500)
        time = np.union1d(corner_time, filler)
        return time, np.interp(time, corner_time, corner_current)

    def test_square_wave_mean(self):
        time, current = self.square_current()
        for start in (0, 5e-12, 3e-9, 6.004e-9):
            with self.subTest(start=start):
                power = measure.average_power(time, current, 1.8, start, start + 60e-9)
                self.assertAlmostEqual(power / (1.8 * 4.4e-3), 1, delta=1e-6)

    def test_partial_windows(self):
        time, current = self.square_current()
        self.assertAlmostEqual(measure.average_power(time, current, 1.8, 21e-9, 25e-9) / 18e-3, 1, delta=1e-6)
        self.assertAlmostEqual(measure.average_power(time, current, 1.71, 27e-9, 39e-9) / 3.42e-3, 1, delta=1e-6)

    def test_supply_as_array(self):
        time, current = self.square_current()
        vdd = np.full_like(time, 1.89)
        power = measure.average_power(time, current, vdd, 0, 80e-9)
        self.assertAlmostEqual(power / (1.89 * 4.4e-3), 1, delta=1e-6)

    def test_ngspice_sign(self):
        data = measure.read_wrdata(supply_probe())
        time, supply = data["time"], data["i(vdd)"]
        self.assertAlmostEqual(measure.average_power(time, -supply, 1.8, 1e-9, 21e-9) / 162e-6, 1, delta=1e-6)
        self.assertAlmostEqual(measure.average_power(time, -supply, 1.8, 0.1e-9, 0.9e-9) / 324e-6, 1, delta=1e-6)
        self.assertLess(measure.average_power(time, supply, 1.8, 1e-9, 21e-9), 0)

    def test_bad_window(self):
        time, current = self.square_current()
        for start, stop in ((-1e-9, 10e-9), (70e-9, 81e-9), (10e-9, 10e-9), (20e-9, 10e-9)):
            with self.subTest(start=start, stop=stop), self.assertRaises(ValueError):
                measure.average_power(time, current, 1.8, start, stop)


class SettledAfterTest(unittest.TestCase):
    times = np.arange(10) * 20e-9

    def test_last_excursion_counts(self):
        cases = [
            ([5, -4, 0.5, 3, -0.2, 0.1, -0.3, 0.2, 0.1, 0.05], 4),
            ([-5, 4, 0.5, -3, 0.2, -0.1, 0.3, -0.2, -0.1, 0.05], 4),
            ([0.5, 0.2, 0.1, 0.3, 0.2, 0.1, -2, 0.2, 0.1, 0.05], 7),
            ([0.5, 0.2, 0.1, 0.3, 0.2, 0.1, 2, 0.2, 0.1, 0.05], 7),
            ([3, 1, -1, 0.5, 0, 0, 0, 0, 0, 0], 1),
            ([0.1] * 10, 0),
        ]
        for errors, index in cases:
            with self.subTest(errors=errors):
                self.assertEqual(measure.settled_after(self.times, errors, 1), self.times[index])

    def test_never_settled(self):
        self.assertIsNone(measure.settled_after(self.times, [0] * 9 + [1.5], 1))
        self.assertIsNone(measure.settled_after(self.times, [0] * 9 + [-1.5], 1))

    def test_bad_input(self):
        with self.assertRaises(ValueError):
            measure.settled_after(self.times, [0] * 9, 1)
        with self.assertRaises(ValueError):
            measure.settled_after(self.times, [0] * 10, -1)
        with self.assertRaises(ValueError):
            measure.settled_after([], [], 1)


if __name__ == "__main__":
    unittest.main()
