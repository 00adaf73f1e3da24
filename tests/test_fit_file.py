import pathlib
import subprocess
import tempfile
import unittest

import numpy as np

from benches import fit
from model.loop import kvco_at

ROOT = pathlib.Path(__file__).resolve().parent.parent

PROBE = """
module probe;
  import model_fit::*;
  int band;
  real vtune;
  initial begin
    load_from_plusarg();
    if (!$value$plusargs("band=%d", band)) $fatal(1, "no band");
    if (!$value$plusargs("vtune=%f", vtune)) $fatal(1, "no vtune");
    $display("vco_hz %.9e", vco_hz(band, vtune));
    $finish;
  end
endmodule
"""


def partial_values(bands=(7, 9)):
    vtune = np.array([0.8, 0.9, 1.0, 1.1])
    vctrl = fit.span_grid(1.8, fit.VCTRL_STEP_V)
    codes = np.arange(16)[:, None]
    return {
        "corner": "ss", "temp_c": 125.0, "vdd_v": 1.71, "reference_hz": 5e7,
        "pfd_delay_s": 3.4e-10, "reset_delay_s": 2.9e-10, "divider_delay_s": 4.1e-10,
        "r1_ohm": 17e3, "c1_f": 25e-12, "c2_f": 0.27e-12, "r3_ohm": 5e3, "c3_f": 0.05e-12,
        "precharge_v": 0.855, "precharge_ohm": 5300.0, "bias_start_s": 3.1e-7,
        "window_low_v": 0.5, "window_high_v": 1.21,
        "vtune": vtune, "vco": {band: 2e8 + 5e7 * band + 3e8 * (vtune - 0.9) for band in bands},
        "vctrl": vctrl, "up": 4e-6 * codes + 0 * vctrl, "down": 4.1e-6 * codes + 0 * vctrl,
    }


class PartialTable(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.path = pathlib.Path(self.folder.name) / "fit.txt"
        fit.write_fit(partial_values(), self.path)
        self.lines = self.path.read_text().splitlines()

    def tearDown(self):
        self.folder.cleanup()

    def rewrite(self, lines):
        self.path.write_text("\n".join(lines) + "\n")

    def test_declares_its_bands(self):
        self.assertEqual([line for line in self.lines if line.startswith("vco_band")], ["vco_band 7", "vco_band 9"])
        self.assertEqual({line.split()[1] for line in self.lines if line.startswith("vco ")}, {"7", "9"})

    def test_present_band_reads(self):
        read = fit.read_fit(self.path)
        self.assertEqual(read["vco"].bands, (7, 9))
        np.testing.assert_allclose(read["vco"][9], 6.5e8 + 3e8 * (read["vtune"] - 0.9), rtol=1e-7)
        self.assertAlmostEqual(kvco_at(read, 7, 0.93) / 3e8, 1, delta=1e-6)
        self.assertEqual(read["up"].shape, (16, len(read["vctrl"])))

    def test_absent_band_is_refused(self):
        read = fit.read_fit(self.path)
        for band in (0, 8, 15):
            with self.assertRaises(fit.AbsentBand, msg=band):
                read["vco"][band]
        with self.assertRaises(fit.AbsentBand):
            kvco_at(read, 8, 0.95)
        with self.assertRaises(fit.AbsentBand):
            np.asarray(read["vco"], dtype=float)

    def test_full_table_still_needs_every_band(self):
        self.rewrite([line for line in self.lines if not line.startswith("vco_band")])
        with self.assertRaisesRegex(ValueError, "lacks rows"):
            fit.read_fit(self.path)

    def test_garbled_rows_fail(self):
        last = max(index for index, line in enumerate(self.lines) if line.startswith("vco 9 "))
        cases = {
            "row of an undeclared band": [line for line in self.lines if line != "vco_band 9"],
            "declared band without rows": self.lines + ["vco_band 3"],
            "band declared twice": self.lines + ["vco_band 7"],
            "declaration with two bands": [line.replace("vco_band 7", "vco_band 7 9") for line in self.lines],
            "declaration not a band": [line.replace("vco_band 7", "vco_band seven") for line in self.lines],
            "short row": [line for index, line in enumerate(self.lines) if index != last],
            "off the grid": [line.replace("vco 9 1 ", "vco 9 1.05 ") for line in self.lines],
            "frequency garbled": [line.replace("vco 7 0.9 ", "vco 7 0.9 6.5e8x") for line in self.lines],
        }
        for name, lines in cases.items():
            self.rewrite(lines)
            with self.assertRaises(ValueError, msg=name):
                fit.read_fit(self.path)

    def test_write_refuses_bad_rows(self):
        target = pathlib.Path(self.folder.name) / "bad.txt"
        for rows in ({7: np.ones(3)}, {16: np.ones(4)}, {}, {7: np.array([1e8, 2e8, np.nan, 4e8])}):
            values = partial_values()
            values["vco"] = rows
            with self.assertRaises(ValueError, msg=str(rows)):
                fit.write_fit(values, target)
        self.assertFalse(target.exists())


class ModelReader(unittest.TestCase):
    """model_fit.sv reads the same file in Icarus, and a lookup of an absent band stops the run."""

    @classmethod
    def setUpClass(cls):
        cls.folder = tempfile.TemporaryDirectory()
        folder = pathlib.Path(cls.folder.name)
        (folder / "probe.sv").write_text(PROBE)
        cls.executable = folder / "probe.vvp"
        subprocess.run(["iverilog", "-g2012", "-s", "probe", "-o", str(cls.executable),
                        str(ROOT / "model/model_fit.sv"), str(folder / "probe.sv")], check=True, capture_output=True)
        cls.path = folder / "fit.txt"
        fit.write_fit(partial_values(), cls.path)
        cls.lines = cls.path.read_text().splitlines()

    @classmethod
    def tearDownClass(cls):
        cls.folder.cleanup()

    def lookup(self, band, vtune, path=None):
        return subprocess.run(["vvp", "-n", str(self.executable), f"+fit={path or self.path}", f"+band={band}",
                               f"+vtune={vtune}"], capture_output=True, text=True)

    def test_present_band_reads(self):
        done = self.lookup(9, 0.95)
        self.assertEqual(done.returncode, 0, done.stdout + done.stderr)
        self.assertAlmostEqual(float(done.stdout.split("vco_hz ")[1].split()[0]) / 6.65e8, 1, delta=1e-9)

    def test_absent_band_stops(self):
        for band in (0, 8):
            done = self.lookup(band, 0.95)
            self.assertNotEqual(done.returncode, 0)
            self.assertIn(f"band {band} was not measured", done.stdout + done.stderr)
            self.assertNotIn("vco_hz ", done.stdout)

    def test_garbled_rows_stop(self):
        path = pathlib.Path(self.folder.name) / "garbled.txt"
        last = max(index for index, line in enumerate(self.lines) if line.startswith("vco 9 "))
        for lines in ([line for line in self.lines if line != "vco_band 9"],
                      [line for index, line in enumerate(self.lines) if index != last],
                      self.lines + ["vco_band 7"],
                      [line for line in self.lines if not line.startswith("vco_band")]):
            path.write_text("\n".join(lines) + "\n")
            done = self.lookup(7, 0.95, path)
            self.assertNotEqual(done.returncode, 0)
            self.assertNotIn("vco_hz ", done.stdout)


if __name__ == "__main__":
    unittest.main()
