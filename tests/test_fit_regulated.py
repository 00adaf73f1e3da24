import math
import pathlib
import tempfile
import unittest

import numpy as np

from benches import fit, fit_regulated, model
from benches.spice import SimulationError
from model.loop import Loop

CASES = pathlib.Path(__file__).resolve().parent / "cases"


class Interpolation(unittest.TestCase):
    def setUp(self):
        self.vreg = np.linspace(1.0, 1.5, 11)
        self.frequency = 2e9 * (self.vreg - 0.9) ** 2

    def test_curve_between_points(self):
        at = np.linspace(1.0, 1.5, 101)
        found = fit_regulated.hermite(self.vreg, self.frequency, fit_regulated.pchip(self.vreg, self.frequency), at)
        np.testing.assert_allclose(found, 2e9 * (at - 0.9) ** 2, rtol=0.01)

    def test_stays_monotone(self):
        frequency = np.array([1e8, 1e8, 1e8, 5e8, 9e8])
        vreg = np.linspace(1.0, 1.4, 5)
        at = np.linspace(1.0, 1.4, 81)
        found = fit_regulated.hermite(vreg, frequency, fit_regulated.pchip(vreg, frequency), at)
        self.assertTrue(np.all(np.diff(found) >= -1e-3))

    def test_outside_the_points_fails(self):
        slope = fit_regulated.pchip(self.vreg, self.frequency)
        with self.assertRaises(ValueError):
            fit_regulated.hermite(self.vreg, self.frequency, slope, [1.6])

    def test_unordered_grid_fails(self):
        with self.assertRaises(ValueError):
            fit_regulated.pchip(self.vreg[::-1], self.frequency)

    def test_compose_reads_the_ring_at_vreg(self):
        # a ring of 2 GHz/V through 0.4 GHz at 1.1 V, a table of two bands 25 mV apart
        vreg = np.linspace(1.0, 1.4, 9)
        table = np.array([[1.1, 1.15], [1.125, 1.175]])
        found = fit_regulated.compose(table, vreg, 0.4e9 + 2e9 * (vreg - 1.1))
        np.testing.assert_allclose(found, [[0.4e9, 0.5e9], [0.45e9, 0.55e9]], rtol=1e-9)

    def test_compose_refuses_a_stopped_ring(self):
        with self.assertRaises(ValueError):
            fit_regulated.compose([[1.1]], [1.0, 1.2], [0.0, 1e9])


class LoadLine(unittest.TestCase):
    def test_known_line(self):
        vreg = np.array([1.1, 1.2, 1.3, 1.4])
        resistance, offset = fit_regulated.load_line(vreg, 2e-3 * (vreg - 1.0))
        self.assertAlmostEqual(resistance, 500, places=6)
        self.assertAlmostEqual(offset, 1.0, places=9)

    def test_falling_current_fails(self):
        with self.assertRaises(ValueError):
            fit_regulated.load_line([1.1, 1.2], [3e-4, 2e-4])

    def test_single_point_fails(self):
        with self.assertRaises(ValueError):
            fit_regulated.load_line([1.1], [3e-4])


class TunePathCase(unittest.TestCase):
    def setUp(self):
        self.frequency = np.geomspace(1e4, 1e8, 81)
        self.pole = 5e6
        self.response = 0.1 / (1 + 1j * self.frequency / self.pole)

    def test_pole_over_dc_gain(self):
        path = fit_regulated.TunePath(self.frequency, self.response, 0.1)
        at = path(self.pole)
        self.assertAlmostEqual(abs(at), 1 / math.sqrt(2), places=3)
        self.assertAlmostEqual(math.degrees(np.angle(at)), -45, places=1)
        self.assertAlmostEqual(abs(path(1e4)), 1, places=4)

    def test_dc_gain_divides(self):
        path = fit_regulated.TunePath(self.frequency, self.response, 0.05)
        self.assertAlmostEqual(abs(path(1e4)), 2, places=3)

    def test_held_beyond_the_sweep(self):
        path = fit_regulated.TunePath(self.frequency, self.response, 0.1)
        self.assertAlmostEqual(abs(path(1e9)), abs(path(1e8)), places=12)

    def test_garbled_inputs_fail(self):
        with self.assertRaises(ValueError):
            fit_regulated.TunePath(self.frequency[::-1], self.response, 0.1)
        with self.assertRaises(ValueError):
            fit_regulated.TunePath(self.frequency, np.where(self.frequency > 1e6, np.nan, self.response), 0.1)
        with self.assertRaises(ValueError):
            fit_regulated.TunePath(self.frequency, self.response, -0.1)

    def test_lag_lowers_the_margin(self):
        def loop(path):
            return Loop(50e-6, 150e6, 14, 20e3, 28e-12, 0.4e-12, 6e3, 0.1e-12, tune_path=path)

        bare = loop(None)
        lagging = loop(fit_regulated.TunePath(self.frequency, self.response, 0.1))
        leading = loop(fit_regulated.TunePath(self.frequency, 0.1 * (1 + 1j * self.frequency / self.pole), 0.1))
        self.assertLess(lagging.phase_margin_deg(), bare.phase_margin_deg() - 10)
        self.assertGreater(leading.phase_margin_deg(), bare.phase_margin_deg() + 10)
        self.assertLess(lagging.unity_gain_hz(), bare.unity_gain_hz())

    def test_no_start_response_off_the_axis(self):
        loop = Loop(50e-6, 150e6, 14, 20e3, 28e-12, 0.4e-12, 6e3, 0.1e-12,
                    tune_path=fit_regulated.TunePath(self.frequency, self.response, 0.1))
        with self.assertRaises(ValueError):
            loop.start_response(1e-9, 20)


class DacStep(unittest.TestCase):
    def setUp(self):
        self.vtune = np.linspace(0.5, 1.3, 9)

    def table(self, step):
        middle = 1.0 + step * np.arange(16)
        middle[14:] = middle[13] + 0.002 * np.arange(1, 3)
        return middle[:, None] + 0.05 * (self.vtune - 0.9)

    def test_saturated_codes_left_out(self):
        step, bands = fit_regulated.dac_step(self.table(0.02), self.vtune, 1.8)
        self.assertAlmostEqual(step, 0.02, places=9)
        self.assertEqual(bands, 13)

    def test_double_step(self):
        step, _ = fit_regulated.dac_step(self.table(0.04), self.vtune, 1.8)
        self.assertAlmostEqual(step, 0.04, places=9)

    def test_falling_table_fails(self):
        with self.assertRaises(ValueError):
            fit_regulated.dac_step(self.table(-0.02), self.vtune, 1.8)

    def test_slope_at(self):
        self.assertAlmostEqual(fit_regulated.slope_at(self.vtune, 0.05 * self.vtune ** 2, 0.93), 0.05 * 1.9, places=9)


class RingPoint(unittest.TestCase):
    def write(self, folder, vreg, frequency, current, ratio=8):
        time = np.arange(0, 40e-9, 2e-12)
        phase = 2 * np.pi * frequency * time
        columns = {"time": time}
        for index, stage in enumerate(fit_regulated.STAGES):
            columns[f"v(xring.{stage})"] = vreg / 2 * (1 + np.sin(phase - index * 4 * np.pi / 5))
        columns["v(osc)"] = 0.9 * (1 + np.sin(phase))
        columns["v(fb_clk)"] = 0.9 * (1 + np.sin(phase / ratio - 0.3))
        columns["i(vsense)"] = np.full(len(time), current)
        path = pathlib.Path(folder) / "point.txt"
        lines = [" ".join(columns)] + [" ".join(f"{columns[name][row]:.9e}" for name in columns)
                                       for row in range(len(time))]
        path.write_text("\n".join(lines) + "\n")
        return path

    def test_known_ring(self):
        with tempfile.TemporaryDirectory() as folder:
            # the stages swing to 0.8 V only, under vdd/2
            point = fit_regulated.ring_point(self.write(folder, 0.8, 500e6, 3e-4), 0.8, 1.8, 0.0, 2e-12, 8)
        self.assertAlmostEqual(point.frequency / 500e6, 1, places=4)
        self.assertAlmostEqual(point.current, 3e-4, places=9)
        self.assertAlmostEqual(point.steps_per_cycle, 1000, places=0)

    def test_stopped_ring_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = self.write(folder, 0.8, 20e6, 3e-4)
            with self.assertRaises(SimulationError):
                fit_regulated.ring_point(path, 0.8, 1.8, 0.0, 2e-12, 8)

    def test_garbled_file_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = self.write(folder, 0.8, 500e6, 3e-4)
            path.write_text(path.read_text().replace("e-", "x-", 1))
            with self.assertRaises(ValueError):
                fit_regulated.ring_point(path, 0.8, 1.8, 0.0, 2e-12, 8)


class RegulatedReadings(unittest.TestCase):
    def test_codes_follow_the_scale(self):
        # 212 * 14 / (8 * 40) = 9.28, a count high 9.05, a count low 9.52
        table = fit.read_fit(CASES / "fit_tt.txt")
        read = model.readings(table, 14, {"step": 40, "icp": 9, "band": 8, "vtune": 0.9}, scale=212)
        self.assertEqual([read[name]["code"] for name in ("measured", "high", "low")], [9, 9, 10])
        with self.assertRaises(SystemExit):
            model.readings(table, 14, {"step": 40, "icp": 9, "band": 8, "vtune": 0.9})


if __name__ == "__main__":
    unittest.main()
