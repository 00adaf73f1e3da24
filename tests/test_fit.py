import math
import pathlib
import tempfile
import unittest

import numpy as np

from benches import fit

R1, C1, C2, R3, C3 = 16e3, 28e-12, 0.5e-12, 6e3, 0.1e-12


def fit_values():
    vtune = fit.span_grid(1.8, fit.VTUNE_STEP_V)
    vctrl = fit.span_grid(1.8, fit.VCTRL_STEP_V)
    bands = np.arange(16)[:, None]
    return {
        "corner": "tt", "temp_c": 25.0, "vdd_v": 1.8, "reference_hz": 5e7,
        "pfd_delay_s": 3.1e-10, "reset_delay_s": 2.7e-10, "divider_delay_s": 3.5e-10,
        "r1_ohm": R1, "c1_f": C1, "c2_f": C2, "r3_ohm": R3, "c3_f": C3,
        "precharge_v": 0.9013, "precharge_ohm": 5251.0, "bias_start_s": 4.76e-7,
        "window_low_v": 0.5, "window_high_v": 1.3,
        "vtune": vtune, "vco": 2.1e8 + 5.5e7 * bands + 1.5e8 * (vtune - 0.9),
        "vctrl": vctrl, "up": 6.5e-6 * bands + 1e-8 * vctrl, "down": 6.6e-6 * bands + 0 * vctrl,
    }


def two_port(frequency):
    s = 2j * np.pi * frequency
    z = np.empty((len(frequency), 2, 2), dtype=complex)
    for k, value in enumerate(s):
        admittance = np.array([[value * C2 + 1 / (R1 + 1 / (value * C1)) + 1 / R3, -1 / R3],
                               [-1 / R3, 1 / R3 + value * C3]])
        z[k] = np.linalg.inv(admittance).T
    return z


class FitFile(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.path = pathlib.Path(self.folder.name) / "fit.txt"
        fit.write_fit(fit_values(), self.path, "generated for a test")
        self.lines = self.path.read_text().splitlines()

    def tearDown(self):
        self.folder.cleanup()

    def rewrite(self, lines):
        self.path.write_text("\n".join(lines) + "\n")

    def test_round_trip(self):
        values = fit_values()
        read = fit.read_fit(self.path)
        self.assertEqual(self.lines[0], "# generated for a test")
        self.assertEqual(read["corner"], "tt")
        for key in fit.SCALARS[1:]:
            self.assertAlmostEqual(read[key] / values[key], 1, delta=1e-6, msg=key)
        for key in ("vtune", "vco", "vctrl", "up", "down"):
            self.assertEqual(read[key].shape, np.shape(values[key]), key)
            np.testing.assert_allclose(read[key], values[key], rtol=1e-6, atol=1e-15)
        self.assertEqual(read["vco"].shape, (16, 13))

    def test_comments_anywhere(self):
        lines = ["# first", ""] + [line + "  # note" for line in self.lines]
        self.rewrite(lines)
        self.assertAlmostEqual(fit.read_fit(self.path)["r1_ohm"], R1, delta=1e-3)

    def test_missing_key(self):
        self.rewrite([line for line in self.lines if not line.startswith("c2_f ")])
        with self.assertRaisesRegex(ValueError, "c2_f"):
            fit.read_fit(self.path)

    def test_unknown_key(self):
        self.rewrite(self.lines + ["c4_f 1e-13"])
        with self.assertRaisesRegex(ValueError, "unknown"):
            fit.read_fit(self.path)

    def test_repeated_key(self):
        self.rewrite(self.lines + ["r1_ohm 15000"])
        with self.assertRaisesRegex(ValueError, "repeated"):
            fit.read_fit(self.path)

    def test_non_numeric_field(self):
        for bad in ("r1_ohm 16k", "r1_ohm nan", "r1_ohm inf"):
            self.rewrite([bad if line.startswith("r1_ohm ") else line for line in self.lines])
            with self.assertRaises(ValueError, msg=bad):
                fit.read_fit(self.path)
        self.rewrite([line.replace("vco 3 0.3 ", "vco 3 0.3 x") if line.startswith("vco 3 0.3 ") else line
                      for line in self.lines])
        with self.assertRaises(ValueError):
            fit.read_fit(self.path)

    def test_scalar_with_two_values(self):
        self.rewrite([line + " 1" if line.startswith("c1_f ") else line for line in self.lines])
        with self.assertRaises(ValueError):
            fit.read_fit(self.path)

    def test_ragged_tables(self):
        vco = [index for index, line in enumerate(self.lines) if line.startswith("vco 7 ")]
        pump = [index for index, line in enumerate(self.lines) if line.startswith("pump 15 ")]
        cases = {
            "short vco row": [line for index, line in enumerate(self.lines) if index != vco[-1]],
            "short pump row": [line for index, line in enumerate(self.lines) if index != pump[0]],
            "missing band": [line for line in self.lines if not line.startswith("vco 15 ")],
            "off the grid": [line.replace("vco 7 0.4 ", "vco 7 0.41 ") for line in self.lines],
            "descending": [line for line in self.lines if not line.startswith("vco ")]
                          + [line for line in self.lines if line.startswith("vco ")][::-1],
            "pump field missing": [line.rsplit(" ", 1)[0] if line.startswith("pump 2 ") else line
                                   for line in self.lines],
            "band out of range": self.lines + ["vco 16 0.3 1e8"],
            "band not an integer": [line.replace("vco 7 ", "vco 7.0 ") for line in self.lines],
        }
        for name, lines in cases.items():
            self.rewrite(lines)
            with self.assertRaises(ValueError, msg=name):
                fit.read_fit(self.path)

    def test_signs(self):
        for old, new in (("vco 4 0.3 ", "vco 4 0.3 -"), ("pump 4 0.3 ", "pump 4 0.3 -")):
            self.rewrite([line.replace(old, new) for line in self.lines])
            with self.assertRaises(ValueError, msg=new):
                fit.read_fit(self.path)

    def test_missing_file(self):
        with self.assertRaises(OSError):
            fit.read_fit(pathlib.Path(self.folder.name) / "absent.txt")

    def test_write_refuses_bad_values(self):
        target = pathlib.Path(self.folder.name) / "bad.txt"
        values = fit_values()
        values["vco"] = values["vco"][:15]
        with self.assertRaises(ValueError):
            fit.write_fit(values, target)
        values = fit_values()
        del values["bias_start_s"]
        with self.assertRaises(ValueError):
            fit.write_fit(values, target)
        values = fit_values()
        values["corner"] = "t t"
        with self.assertRaises(ValueError):
            fit.write_fit(values, target)
        self.assertFalse(target.exists())

    def test_summary(self):
        figures = fit.summary(fit_values())
        self.assertAlmostEqual(figures["f_band0_mhz"], 210, delta=1e-6)
        self.assertAlmostEqual(figures["f_band15_mhz"], 210 + 15 * 55, delta=1e-6)
        self.assertAlmostEqual(figures["icp_code8_ua"], (52 + 0.009 + 52.8) / 2, delta=1e-6)
        self.assertAlmostEqual(figures["r1_kohm"], 16, delta=1e-9)
        self.assertAlmostEqual(figures["reset_delay_ps"], 270, delta=1e-9)


class FilterFit(unittest.TestCase):
    def test_elements_recovered(self):
        frequency = np.geomspace(1e4, 1e8, 81)
        found = fit.fit_filter(frequency, two_port(frequency))
        for key, value in (("r1_ohm", R1), ("c1_f", C1), ("c2_f", C2), ("r3_ohm", R3), ("c3_f", C3)):
            self.assertAlmostEqual(found[key] / value, 1, delta=0.01, msg=key)
        self.assertLess(found["error"], 1e-3)

    def test_error_shows_a_wrong_network(self):
        frequency = np.geomspace(1e4, 1e8, 81)
        z = two_port(frequency)
        # a pole the network cannot hold, as a 1 kohm resistor would add in series with the pump
        z[:, 0, 0] += 1e3
        self.assertGreater(fit.fit_filter(frequency, z)["error"], 0.05)

    def test_tune_check_band(self):
        # the transfer 1% off above 20 MHz only, as a load with its own resonance there would leave it
        frequency = np.geomspace(1e4, 1e8, 81)
        z = two_port(frequency)
        z[frequency > 2e7, 0, 1] *= 1.01
        z[frequency > 2e7, 1, 0] *= 1.01
        whole = fit.fit_filter(frequency, z)
        below = fit.fit_filter(frequency, z, 1e7)
        self.assertLess(below["error"], 0.9 * whole["error"])
        self.assertEqual(below["tune_error"], whole["tune_error"])
        with self.assertRaises(ValueError):
            fit.fit_filter(frequency, z, 1e3)

    def test_bad_shape(self):
        with self.assertRaises(ValueError):
            fit.fit_filter(np.geomspace(1e4, 1e8, 5), np.zeros((5, 2)))

    def test_network(self):
        control, tune = fit.filter_impedance([1e3], R1, C1, C2, R3, C3)
        self.assertAlmostEqual(abs(control[0]) * 2 * math.pi * 1e3 * (C1 + C2 + C3), 1, delta=1e-3)
        self.assertAlmostEqual(abs(tune[0] / control[0]), 1, delta=1e-6)


def ring_waves(changes, stop, step=2e-12, stages=5):
    """Stage waveforms of an ideal ring whose frequency takes changes[k] = (time, hz) from its time."""
    time = np.arange(0, stop, step)
    frequency = np.full_like(time, changes[0][1])
    for moment, hz in changes[1:]:
        frequency[time >= moment] = hz
    phase = 2 * np.pi * np.concatenate(([0], np.cumsum(frequency[:-1] * step)))
    return time, [0.9 + 0.9 * np.sin(phase - 2 * np.pi * k * 2 / stages) for k in range(stages)]


class RingMeasurements(unittest.TestCase):
    def test_window_frequencies(self):
        time, waves = ring_waves([(0, 1e9), (10e-9, 1.2e9), (20e-9, 0.8e9)], 30e-9)
        periods = fit.stage_periods(time, waves, 0.9)
        found = fit.window_frequencies(periods, [(2e-9, 9.9e-9), (11e-9, 13e-9), (20.5e-9, 22.2e-9), (25e-9, 25.5e-9)])
        np.testing.assert_allclose(found[:3], [1e9, 1.2e9, 0.8e9], rtol=2e-4)
        self.assertTrue(math.isnan(found[3]))

    def test_short_window_uses_every_stage(self):
        # 1.15 periods hold a whole period of some stage node or edge, though not of one node alone
        time, waves = ring_waves([(0, 1e9)], 10e-9)
        periods = fit.stage_periods(time, waves, 0.9)
        found = fit.window_frequencies(periods, [(3.37e-9 + k * 0.1e-9, 4.52e-9 + k * 0.1e-9) for k in range(10)])
        np.testing.assert_allclose(found, 1e9, rtol=2e-4)

    def test_divider_delays(self):
        period = 1 / 700e6
        osc = np.arange(200) * period
        fb = osc[5::14] + 340e-12
        delays = fit.divider_delays(osc, fb, 700e6, after=2e-9)
        self.assertEqual(len(delays), len(fb))
        np.testing.assert_allclose(delays, 340e-12, atol=1e-15)
        self.assertEqual(len(fit.divider_delays(osc, fb, 400e6, after=0)), 0)
        self.assertEqual(len(fit.divider_delays(osc, fb, 700e6, after=osc[-1])), 0)

    def test_pulse_timing_both_orders(self):
        delay, both = fit.pulse_timing(10.0, 10.5, 10.3, 11.1, 10.8, 11.12)
        self.assertAlmostEqual(delay, 0.3, delta=1e-12)
        self.assertAlmostEqual(both, 11.1 - 10.8, delta=1e-12)
        delay, both = fit.pulse_timing(10.5, 10.0, 10.8, 11.12, 10.31, 11.1)
        self.assertAlmostEqual(delay, 0.31, delta=1e-12)
        self.assertAlmostEqual(both, 11.1 - 10.8, delta=1e-12)

    def test_settling_time(self):
        time = np.arange(0, 4e-6, 2e-9)
        start = 10e-9

        def output(tau, final):
            rise = np.where(time > start, 1 - np.exp(-(time - start) / tau), 0.0)
            ringing = 0.01 * final * (-1) ** np.arange(len(time))
            return final * rise + ringing

        slow, fast = output(200e-9, 16e-6), output(50e-9, 10e-6)
        expected = 200e-9 * math.log(50)
        for currents in ((slow, fast), (fast, slow)):
            found = fit.settling_time(time, currents, start, 0.02)
            self.assertAlmostEqual(found / expected, 1, delta=0.01)
        with self.assertRaises(ValueError):
            fit.settling_time(time, [output(5e-6, 1e-5)], start, 0.02)

    def test_span_grid(self):
        self.assertEqual(len(fit.span_grid(1.8, 0.1)), 13)
        np.testing.assert_allclose(np.diff(fit.span_grid(1.8, 0.1)), 0.1)
        self.assertEqual(len(fit.span_grid(1.71, 0.1)), 13)
        self.assertAlmostEqual(fit.span_grid(1.71, 0.1)[-1], 1.41, delta=1e-12)
        self.assertEqual(len(fit.span_grid(1.89, 0.1)), 14)
        self.assertLessEqual(np.diff(fit.span_grid(1.89, 0.1)).max(), 0.1)

    def test_window_span(self):
        for vdd, low, high, count in ((1.8, 0.5, 1.3, 9), (1.71, 0.485, 1.225, 9), (1.89, 0.4985, 1.3915, 10)):
            grid = fit.span_grid(vdd, fit.VTUNE_STEP_V)
            kept = grid[fit.window_span(grid, vdd)]
            self.assertEqual(len(kept), count)
            self.assertAlmostEqual(kept[0], low, delta=1e-3)
            self.assertAlmostEqual(kept[-1], high, delta=1e-3)
            self.assertTrue(kept[0] - 1e-9 <= fit.WINDOW_MARGIN_V < kept[1])
            self.assertTrue(kept[-2] < vdd - fit.WINDOW_MARGIN_V <= kept[-1] + 1e-9)
        with self.assertRaises(ValueError):
            fit.window_span(fit.span_grid(0.9, fit.VTUNE_STEP_V), 0.9)
        with self.assertRaises(ValueError):
            fit.window_span(np.linspace(0.6, 1.5, 10), 1.8)

    def test_point_run(self):
        run = fit.point_run(7, 3, 1e9, 1.3, fit.WINDOW_CYCLES)
        self.assertEqual((run.band, run.index, run.ratio), (7, 3, 14))
        self.assertAlmostEqual(run.tmax, 1 / (fit.STEPS_PER_CYCLE * 1.3e9), delta=1e-18)
        self.assertAlmostEqual(run.measure_from, fit.STARTUP_CYCLES * fit.SLOW_MARGIN / 1e9, delta=1e-18)
        self.assertAlmostEqual(run.stop - run.measure_from, fit.WINDOW_CYCLES * fit.SLOW_MARGIN / 1e9, delta=1e-18)
        self.assertEqual(fit.point_run(0, 0, 4e8, 1.05, fit.WINDOW_CYCLES).ratio, 8)
        # a margin under the slow one sets both sides
        seen = fit.point_run(2, 1, 5e8, 1.02, fit.WINDOW_CYCLES)
        self.assertAlmostEqual(seen.tmax, 1 / (fit.STEPS_PER_CYCLE * 5.1e8), delta=1e-18)
        self.assertAlmostEqual(seen.measure_from, fit.STARTUP_CYCLES * 1.02 / 5e8, delta=1e-18)
        # N follows the whole margin: 354 to 598 MHz overlaps N = 8 more, 438 to 598 MHz N = 14
        self.assertEqual(fit.point_run(0, 0, 4.6e8, 1.3, fit.WINDOW_CYCLES).ratio, 8)

    def test_divider_window_holds_an_fb_edge(self):
        for margin in (fit.ESTIMATE_MARGIN, fit.OBSERVED_MARGIN):
            run = fit.point_run(9, 4, 7e8, margin, fit.DIVIDER_CYCLES, 14)
            slowest = 7e8 / min(margin, fit.SLOW_MARGIN)
            self.assertGreaterEqual((run.stop - run.measure_from) * slowest, 14)

    def test_tier(self):
        estimates = 2e8 + 5e7 * np.arange(16)[:, None] + np.zeros((1, 3))
        margins = np.full((16, 3), fit.ESTIMATE_MARGIN)
        remaining = np.zeros((16, 3), dtype=bool)
        remaining[[1, 4, 10], 0] = True
        remaining[9, 2] = True
        runs = fit.tier(estimates, margins, remaining, [8])
        self.assertEqual([(run.band, run.index) for run in runs], [(1, 0), (4, 0), (9, 2), (10, 0)])
        # 400 MHz is band 4, then band 1 at 250 MHz is nearer than band 9 at 650 MHz
        cycles = [round((run.stop - run.measure_from) * estimates[run.band, run.index] / fit.SLOW_MARGIN, 6)
                  for run in runs]
        self.assertEqual(cycles, [fit.DIVIDER_CYCLES, fit.DIVIDER_CYCLES, fit.WINDOW_CYCLES, fit.WINDOW_CYCLES])
        self.assertTrue(all(run.stop - run.measure_from < 1e-8 for run in fit.tier(estimates, margins, remaining, [])))

    def test_interpolate(self):
        truth = 2.2e8 + 5.5e7 * np.arange(16)[:, None] + np.zeros((1, 13))
        band0, band15 = truth[0].copy(), truth[15].copy()
        measured = np.full((16, 13), math.nan)
        measured[12:] = truth[12:]
        np.testing.assert_allclose(fit.interpolate(measured, band0, band15), truth, rtol=1e-9)
        prior = fit.interpolate(np.full((16, 13), math.nan), np.full(13, 2e8), np.full(13, 1.1e9))
        self.assertAlmostEqual(prior[15, 0], 1.1e9, delta=1)
        self.assertAlmostEqual(prior[5, 0], 2e8 + 5 * 6e7, delta=1)
        # a measured band bounds both sides, so no estimate leaves the probes' span
        single = np.full((16, 13), math.nan)
        single[10, 3] = 8e8
        found = fit.interpolate(single, np.full(13, 2e8), np.full(13, 1.1e9))
        self.assertAlmostEqual(found[5, 3], 2e8 + 5 * 6e7, delta=1)
        self.assertAlmostEqual(found[12, 3], 8e8 + 2 * 6e7, delta=1)
        self.assertTrue(np.all(np.diff(found[:, 3]) > 0))
        # a measured band 0 replaces the probe
        single[0, 3] = 3e8
        self.assertAlmostEqual(fit.interpolate(single, np.full(13, 2e8), np.full(13, 1.1e9))[5, 3], 5.5e8, delta=1)

    def test_probe_curve(self):
        grid = fit.span_grid(1.8, 0.1)
        vtune = np.linspace(0.25, 1.55, 400)
        found = fit.probe_curve(grid, vtune, 1e9 + 1e8 * vtune)
        np.testing.assert_allclose(found, 1e9 + 1e8 * grid, rtol=1e-3)
        with self.assertRaises(SystemExit):
            fit.probe_curve(grid, np.array([0.9]), np.array([1e9]))

    def test_choose_ratio(self):
        self.assertEqual(fit.choose_ratio(600e6, 950e6), 14)
        self.assertEqual(fit.choose_ratio(380e6, 600e6), 8)
        self.assertEqual(fit.choose_ratio(450e6, 720e6), 14)
        self.assertEqual(fit.choose_ratio(1.0e9, 1.3e9), 8)

    def test_operating_point_keeps_magic_nets(self):
        with tempfile.TemporaryDirectory() as folder:
            path = pathlib.Path(folder) / "op.txt"
            path.write_text("time time xring.a_100_33782# m.xring.x1.msky130_fd_pr__nfet_01v8#body vdd#branch "
                            "i(vvtune) xring.n2 vtune\n0 0 0.51 0.02 -1e-3 2e-6 1.8 0.3\n")
            self.assertEqual(fit.read_operating_point(path), {"xring.a_100_33782#": 0.51, "xring.n2": 1.8, "vtune": 0.3})
            path.write_text("time xring.n2\n")
            with self.assertRaises(SystemExit):
                fit.read_operating_point(path)
            path.write_text("time xring.n2 vtune\n0 1.8\n")
            with self.assertRaises(SystemExit):
                fit.read_operating_point(path)

    def test_nodeset_leaves_out_driven_nodes(self):
        corner = fit.Corner("tt", pathlib.Path("header.spice"), pathlib.Path("cells.spice"), pathlib.Path("."), 1.8, 25.0)
        run = ("0 0.3 1e-8 0.3", 8, fit.band_sources(0, 1.8, 1e-8), 1e-8, 2e-11)
        voltages = {"band0": 1.8, "band3": 1.8, "vtune": 1.5, "n1": 1.8, "vdd": 1.8, fit.KICK_NODE: 0.9,
                    "xring.a_100_33782#": 0.51, "xring.vnb": 1.04, "xbias.nbias": 0.77}
        deck = fit.ring_deck(corner, "ring table", [run], "ring_0", voltages)
        nodeset = " ".join(line for line in deck.splitlines() if line.startswith(".nodeset"))
        self.assertEqual(set(nodeset.split()[1:]) - {".nodeset"},
                         {"v(xring.a_100_33782#)=0.51", "v(xring.vnb)=1.04", "v(xbias.nbias)=0.77"})
        self.assertNotIn("_op.txt", deck)
        self.assertIn("wrdata ring_0_op.txt all", fit.ring_deck(corner, "ring probe", [run], "ring_0"))

    def test_leakage_floor(self):
        np.testing.assert_array_equal(fit.leakage_floor(np.array([-1e-12, 5e-6])), [0, 5e-6])
        with self.assertRaises(SystemExit):
            fit.leakage_floor(np.array([-1e-6, 5e-6]))


if __name__ == "__main__":
    unittest.main()


class PumpCell(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.path = pathlib.Path(self.folder.name)

    def tearDown(self):
        self.folder.cleanup()

    def core(self, name, *lines):
        (self.path / f"{name}.spice").write_text(f".subckt {name} vdd vss\n" + "\n".join(lines) + "\n.ends\n")

    def test_parameters_of_each_core(self):
        self.core("pll_core", "xpump vdd vss up up_b down down_b ibias_cp icp0 icp1 icp2 icp3 hold_b vctrl charge_pump")
        self.core("pll_core_regulated", "xbias vdd vss pd ibias_cp ibias_vco ibias_amp bias",
                  "xpump vdd vss up up_b down down_b ibias_cp icp0 icp1 icp2 icp3 hold_b vctrl charge_pump reference_fingers=10")
        self.assertEqual(fit.pump_cell("ring_vco", self.path), "charge_pump")
        self.assertEqual(fit.pump_cell("ring_vco_regulated", self.path), "charge_pump reference_fingers=10")

    def test_project_cores(self):
        self.assertEqual(fit.pump_cell("ring_vco"), "charge_pump")
        self.assertRegex(fit.pump_cell("ring_vco_regulated"), r"^charge_pump reference_fingers=\d+$")

    def test_missing_doubled_or_garbled_instance_fails(self):
        for lines in ((), ("xpump a b charge_pump", "xpump c d charge_pump"), ("xpump a b pump",),
                      ("xpump a b charge_pump reference_fingers",)):
            with self.subTest(lines=lines):
                self.core("pll_core", *lines)
                with self.assertRaises(ValueError):
                    fit.pump_cell("ring_vco", self.path)
        with self.assertRaises(ValueError):
            fit.pump_cell("nokit_ring", self.path)
