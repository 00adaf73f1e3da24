import math
import pathlib
import tempfile
import unittest

import numpy as np

from model import jitter

CASES = pathlib.Path(__file__).resolve().parent / "cases"

F0 = 700e6
KAPPA = 1.1e-8
OFFSETS = np.geomspace(1e3, 1e9, 400)


def spectrum(kappa, corner=0.0):
    return F0 ** 2 * kappa ** 2 / OFFSETS ** 2 * (1 + corner / OFFSETS)


def synthetic_kicks(sensitivity, full=jitter.FULL_KICKS, half=jitter.HALF_KICKS, half_gain=1.0, period=1.4e-9):
    """Edges of a ring whose period never changes and whose edges all move by the kick's shift
    from the next edge on, as the impulse sensitivity describes. A kick lands at its planned time,
    so at a phase moved by the shifts before it."""
    phases = (np.arange(full) + 0.5) / full
    planned = [(phase, 4e-15) for phase in phases] + [(phases[3 * index], 2e-15) for index in range(half)]
    kicks, shifts, landed = [], [], []
    for index, (phase, charge) in enumerate(planned):
        charge *= (-1) ** index
        actual = (phase - sum(shifts) / period) % 1
        gain = half_gain if index >= full else 1
        kicks.append((period * (1 + 2 * index + phase), charge))
        shifts.append(sensitivity(actual) * charge * gain)
        landed.append(actual)
    kicks = np.array(kicks)
    edges = []
    for kind in range(10):
        ideal = period * (0.1 * kind + np.arange(2 * len(kicks) + 4))
        edges.append(ideal + np.concatenate(([0], np.cumsum(shifts)))[np.searchsorted(kicks[:, 0], ideal)])
    return edges, kicks, np.sort(landed[:full]), period


def bump(phase):
    return 2.5e3 * np.sin(2 * np.pi * phase) + 0.8e3 * np.cos(4 * np.pi * phase) + 0.3e3


class KappaFit(unittest.TestCase):
    def test_known_kappa_is_recovered_and_doubled_kappa_rejected(self):
        def recovered(found):
            return abs(found / KAPPA - 1) < 0.1

        kappa, corner = jitter.phase_noise_fit(OFFSETS, spectrum(KAPPA), F0)
        self.assertTrue(recovered(kappa))
        self.assertLess(corner, 1e4)
        doubled, _ = jitter.phase_noise_fit(OFFSETS, spectrum(2 * KAPPA), F0)
        self.assertFalse(recovered(doubled))

    def test_known_corner_is_recovered(self):
        for corner in (15e6, 3e6):
            with self.subTest(corner=corner):
                kappa, found = jitter.phase_noise_fit(OFFSETS, spectrum(KAPPA, corner), F0)
                self.assertLess(abs(found / corner - 1), 0.1)
                self.assertLess(abs(kappa / KAPPA - 1), 0.1)

    def test_spectrum_without_points_in_band_fails(self):
        with self.assertRaises(ValueError):
            jitter.phase_noise_fit(OFFSETS[:100], spectrum(KAPPA)[:100], F0)

    def test_negative_spectrum_fails(self):
        with self.assertRaises(ValueError):
            jitter.phase_noise_fit(OFFSETS, -spectrum(KAPPA), F0)


class Integration(unittest.TestCase):
    def test_one_over_f_squared(self):
        low, high = jitter.BAND_HZ
        area = F0 ** 2 * KAPPA ** 2 * (1 / low - 1 / high)
        expected = math.sqrt(2 * area) / (2 * math.pi * F0)
        self.assertAlmostEqual(jitter.integrated_jitter(OFFSETS, spectrum(KAPPA)) / expected, 1, delta=1e-3)

    def test_one_over_f_cubed(self):
        low, high = jitter.BAND_HZ
        level = 1e-3
        area = level / 2 * (1 / low ** 2 - 1 / high ** 2)
        expected = math.sqrt(2 * area) / (2 * math.pi * F0)
        self.assertAlmostEqual(jitter.integrated_jitter(OFFSETS, level / OFFSETS ** 3) / expected, 1, delta=1e-3)

    def test_flat_spectrum_in_picoseconds(self):
        # -120 dBc/Hz flat over 25 MHz is 0.0071 rad, 1.6 ps at 700 MHz
        flat = np.full(len(OFFSETS), 1e-12)
        expected = math.sqrt(2 * 1e-12 * (25e6 - 10e3)) / (2 * math.pi * F0)
        self.assertAlmostEqual(jitter.integrated_jitter(OFFSETS, flat) / expected, 1, delta=1e-3)
        self.assertAlmostEqual(expected * 1e12, 1.61, delta=0.01)

    def test_spectrum_short_of_the_band_fails(self):
        short = OFFSETS < 20e6
        with self.assertRaises(ValueError):
            jitter.integrated_jitter(OFFSETS[short], spectrum(KAPPA)[short])

    def test_unsorted_frequencies_fail(self):
        with self.assertRaises(ValueError):
            jitter.integrated_jitter(OFFSETS[::-1], spectrum(KAPPA)[::-1])


class WhiteAndFlicker(unittest.TestCase):
    frequency = np.geomspace(1e3, 1e9, 25)

    def test_parts_are_recovered(self):
        density = 4e-23 + 3e-16 * self.frequency ** -0.9
        white, flicker, exponent = jitter.split_white_flicker(self.frequency, density)
        self.assertAlmostEqual(white[0] / 4e-23, 1, delta=0.05)
        self.assertAlmostEqual(exponent[0], 0.9, delta=0.03)
        self.assertAlmostEqual(flicker[0] * 1e6 ** -exponent[0] / (3e-16 * 1e6 ** -0.9), 1, delta=0.05)

    def test_white_alone(self):
        white, flicker, _ = jitter.split_white_flicker(self.frequency, np.full(25, 2e-22))
        self.assertAlmostEqual(white[0] / 2e-22, 1, delta=1e-6)
        self.assertEqual(flicker[0], 0)

    def test_rows_are_fitted_apart(self):
        rows = np.array([1e-22 + 1e-15 / self.frequency, 5e-22 + 1e-17 / self.frequency])
        white, flicker, _ = jitter.split_white_flicker(self.frequency, rows)
        self.assertAlmostEqual(white[1] / white[0], 5, delta=0.25)
        self.assertLess(flicker[1], flicker[0] / 50)

    def test_negative_density_fails(self):
        with self.assertRaises(ValueError):
            jitter.split_white_flicker(self.frequency, -np.ones(25))


class NoiseFiles(unittest.TestCase):
    def test_good_file(self):
        frequency, columns = jitter.read_noise(CASES / "jitter_noise.txt", ["onoise_spectrum", "onoise_rhold_vnb"])
        self.assertEqual(len(frequency), 7)
        self.assertAlmostEqual(columns["onoise_spectrum"][0], 1.004988e-10)

    def test_missing_column_fails(self):
        with self.assertRaises(ValueError):
            jitter.read_noise(CASES / "jitter_noise_missing_column.txt", ["onoise_spectrum", "onoise_rhold_vnb"])

    def test_garbled_field_fails(self):
        with self.assertRaises(ValueError):
            jitter.read_noise(CASES / "jitter_noise_garbled.txt", ["onoise_spectrum"])

    def test_missing_file_fails(self):
        with self.assertRaises(OSError):
            jitter.read_noise(CASES / "jitter_noise_absent.txt", ["onoise_spectrum"])


class ImpulseSensitivity(unittest.TestCase):
    def test_known_sensitivity_is_recovered(self):
        edges, kicks, phases, period = synthetic_kicks(bump)
        found = jitter.impulse_sensitivity(edges, kicks, period)
        expected = bump(found.phase)
        self.assertLess(np.max(np.abs(found.per_charge - expected)), 1e-3 * np.max(np.abs(expected)))
        self.assertLess(np.max(np.abs(np.sort(found.phase) - phases)), 1e-6)
        self.assertAlmostEqual(found.linearity, 1, delta=0.01)

    def test_sublinear_half_kicks_are_seen(self):
        edges, kicks, _, period = synthetic_kicks(bump, half_gain=0.8)
        self.assertAlmostEqual(jitter.impulse_sensitivity(edges, kicks, period).linearity, 0.8, delta=0.01)

    def test_too_few_kicks_fail(self):
        edges, kicks, _, period = synthetic_kicks(bump, full=jitter.MINIMUM_KICKS - 1)
        with self.assertRaises(ValueError):
            jitter.impulse_sensitivity(edges, kicks, period)

    def test_kick_without_settled_edges_fails(self):
        edges, kicks, _, period = synthetic_kicks(bump)
        cut = kicks[5, 0]
        edges = [found[(found < cut) | (found > kicks[6, 0])] for found in edges]
        with self.assertRaises(ValueError):
            jitter.impulse_sensitivity(edges, kicks, period)


class RingSpectra(unittest.TestCase):
    def test_white_noise_gives_kappa(self):
        # a sensitivity of 1e3 s/C over the whole cycle and 1e-22 A^2/Hz into each of five nodes
        # give kappa^2 = 5/2 * 1e6 * 1e-22
        phase = (np.arange(24) + 0.5) / 24
        frequency = np.geomspace(1e3, 1e9, 25)
        sensitivity = jitter.Sensitivity(phase, np.full(24, 1e3), 1.0, 0.0)
        noise = jitter.StageNoise(phase, frequency, ["xunit"], np.full((24, 1, 25), 1e-22), np.full((24, 4), -1e-3))
        ring = jitter.ring_spectra(sensitivity, noise, F0, OFFSETS, [5 * F0] * 4, {})
        self.assertAlmostEqual(ring.kappa / math.sqrt(2.5e-16), 1, delta=1e-6)
        self.assertTrue(np.allclose(ring.sensitivity_gain, 5 * F0))
        self.assertLess(ring.free_running["ring_flicker"].max(), 1e-6 * ring.free_running["ring_white"].min())

    def test_flicker_follows_the_mean_sensitivity(self):
        # a sensitivity that averages to zero over the cycle hides flicker that is the same
        # at every phase, and one of constant sign shows it
        phase = (np.arange(24) + 0.5) / 24
        frequency = np.geomspace(1e3, 1e9, 25)
        density = np.broadcast_to(1e-15 / frequency, (24, 1, 25)).copy()
        noise = jitter.StageNoise(phase, frequency, ["xunit"], density, np.full((24, 4), -1e-3))
        balanced = jitter.Sensitivity(phase, 1e3 * np.sin(2 * np.pi * phase), 1.0, 0.0)
        offset = jitter.Sensitivity(phase, 1e3 + 1e3 * np.sin(2 * np.pi * phase), 1.0, 0.0)
        hidden = jitter.ring_spectra(balanced, noise, F0, OFFSETS, [1.0] * 4, {})
        shown = jitter.ring_spectra(offset, noise, F0, OFFSETS, [1.0] * 4, {})
        self.assertLess(hidden.free_running["ring_flicker"][0], 1e-6 * shown.free_running["ring_flicker"][0])
        expected = F0 ** 2 * 5 * (1e3 ** 2 * 1e-15 / 1e3) / (2 * 1e3 ** 2)
        self.assertAlmostEqual(shown.free_running["ring_flicker"][0] / expected, 1, delta=0.02)


    def test_flicker_of_a_line_device_follows_the_measured_gain(self):
        # the device on vnb is scaled by the square of measured over frozen gain, the other is not
        phase = (np.arange(24) + 0.5) / 24
        frequency = np.geomspace(1e3, 1e9, 25)
        density = np.broadcast_to(1e-15 / frequency, (24, 2, 25)).copy()
        names = ["xring.xstage1.xnband0_0", "xring.xstage1.xnsw"]
        noise = jitter.StageNoise(phase, frequency, names, density, np.full((24, 4), -1e-3))
        offset = jitter.Sensitivity(phase, 1e3 + 1e3 * np.sin(2 * np.pi * phase), 1.0, 0.0)
        frozen = 5 * F0 * 1e3 * 1e-3
        ring = jitter.ring_spectra(offset, noise, F0, OFFSETS, [frozen / 2, 1, 1, 1], {"xnband0_0": "vnb"})
        self.assertAlmostEqual(ring.flicker_devices[names[0]] / ring.flicker_devices[names[1]], 0.25, delta=1e-6)


class OperatingPoint(unittest.TestCase):
    grid = np.linspace(0.5, 1.3, 9)

    def table(self, step):
        return self.bands([400e6 + step * band for band in range(16)])

    def bands(self, middle):
        return {"vtune": self.grid, "vco": np.array([value + 200e6 * (self.grid - 0.9) for value in middle])}

    def test_band_and_its_vtune(self):
        point = jitter.operating_point(self.table(48e6), 1.8)
        self.assertEqual(point.band, 6)
        self.assertAlmostEqual(point.vtune, 0.9 + 12e6 / 200e6, places=9)
        self.assertAlmostEqual(point.kvco, 200e6, delta=1)

    def test_closer_of_the_searched_band_and_the_one_above(self):
        # 660 and 712 MHz meet at 686 MHz, under the target, so the band above is nearer
        self.assertEqual(jitter.operating_point(self.table(52e6), 1.8).band, 6)
        # 680 and 736 MHz meet at 708 MHz, over it
        self.assertEqual(jitter.operating_point(self.table(56e6), 1.8).band, 5)
        self.assertEqual(jitter.operating_point(self.table(50e6), 1.8).band, 6)

    def test_unequal_neighbours_in_both_orders(self):
        # 10 MHz under the target and 30 MHz over it, then 30 MHz under and 10 MHz over
        point = jitter.operating_point(self.bands([410e6 + 40e6 * band for band in range(16)]), 1.8)
        self.assertEqual(point.band, 7)
        self.assertAlmostEqual(point.vtune, 0.9 + 10e6 / 200e6, places=9)
        point = jitter.operating_point(self.bands([390e6 + 40e6 * band for band in range(16)]), 1.8)
        self.assertEqual(point.band, 8)
        self.assertAlmostEqual(point.vtune, 0.9 - 10e6 / 200e6, places=9)

    def test_midpoint_keeps_the_searched_band(self):
        middle = [400e6 + 40e6 * band for band in range(16)]
        self.assertEqual(jitter.operating_point(self.bands(middle), 1.8).band, 7)
        middle[8] = 719.9e6
        self.assertEqual(jitter.operating_point(self.bands(middle), 1.8).band, 8)

    def test_top_band_is_kept(self):
        point = jitter.operating_point(self.bands([400e6 + 19e6 * band for band in range(16)]), 1.8)
        self.assertEqual(point.band, 15)
        self.assertAlmostEqual(point.vtune, 0.9 + 15e6 / 200e6, places=9)

    def test_target_under_band_0_keeps_band_0(self):
        point = jitter.operating_point(self.bands([720e6 + 2e6 * band for band in range(16)]), 1.8)
        self.assertEqual(point.band, 0)
        self.assertAlmostEqual(point.vtune, 0.9 - 20e6 / 200e6, places=9)

    def test_given_band(self):
        point = jitter.operating_point(self.table(48e6), 1.8, band=5)
        self.assertEqual(point.band, 5)
        self.assertAlmostEqual(point.vtune, 0.9 + 60e6 / 200e6, places=9)

    def test_ragged_table_fails(self):
        table = self.table(48e6)
        table["vco"] = table["vco"][:, :-1]
        with self.assertRaises(ValueError):
            jitter.operating_point(table, 1.8)

    def test_garbled_table_fails(self):
        table = self.table(48e6)
        table["vco"][7, 4] = np.nan
        with self.assertRaises(ValueError):
            jitter.operating_point(table, 1.8)

    def test_target_outside_the_band_fails(self):
        table = self.table(48e6)
        table["vco"][6] = np.linspace(600e6, 690e6, 9)
        table["vco"][7] = np.linspace(760e6, 800e6, 9)
        with self.assertRaises(ValueError):
            jitter.operating_point(table, 1.8)


class Results(unittest.TestCase):
    def test_round_trip(self):
        with tempfile.TemporaryDirectory() as folder:
            path = pathlib.Path(folder) / "phase_noise.txt"
            closed = {name: spectrum(KAPPA) * (index + 1) for index, name in enumerate(jitter.TERMS)}
            total = sum(closed.values())
            fake = type("Corner", (), {"name": "tt", "temp": -40.0, "vdd": 1.8})()
            jitter.write_results(path, fake, {"jitter_ps": 9.5}, OFFSETS, closed, total, total)
            figures, columns = jitter.read_results(path)
        self.assertEqual(figures["corner"], "tt")
        self.assertEqual(figures["label"], jitter.LABEL)
        self.assertEqual(figures["jitter_ps"], 9.5)
        self.assertTrue(np.allclose(columns["pump"], closed["pump"], rtol=1e-5))


if __name__ == "__main__":
    unittest.main()


class SchematicRing(unittest.TestCase):
    def test_extracted_ring_is_replaced(self):
        with tempfile.TemporaryDirectory() as folder:
            netlist = pathlib.Path(folder) / "cells.spice"
            netlist.write_text(".subckt divider vdd vss\n.ends divider\n"
                               ".subckt ring_vco vdd vss vtune\nX0 a b c vss sky130_fd_pr__nfet_01v8 w=1 l=0.15\n.ends\n"
                               ".subckt clock_buffer vdd vss\n.ends clock_buffer\n")
            cells = jitter.subcircuits(jitter.schematic_ring(netlist, folder))
            self.assertIn("ring_vco_stage", cells)
            self.assertIn("divider", cells)
            self.assertIn("clock_buffer", cells)
            self.assertNotIn(["x0", "a", "b", "c", "vss", "sky130_fd_pr__nfet_01v8"], cells["ring_vco"])

    def test_netlist_without_ring_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            netlist = pathlib.Path(folder) / "cells.spice"
            netlist.write_text(".subckt divider vdd vss\n.ends divider\n")
            with self.assertRaises(ValueError):
                jitter.schematic_ring(netlist, folder)
