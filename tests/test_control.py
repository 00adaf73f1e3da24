import math
import pathlib
import re
import unittest

from model import control

ROOT = pathlib.Path(__file__).resolve().parent.parent


def scale(path):
    found = re.findall(r"\bICP_SCALE\s*=\s*(\d+)", (ROOT / path).read_text())
    if len(found) != 1:
        raise ValueError(f"{path} sets ICP_SCALE {len(found)} times")
    return int(found[0])


class PumpCode(unittest.TestCase):
    def test_same_scale_everywhere(self):
        rtl = scale("rtl/lulring_control.sv")
        self.assertEqual(control.ICP_SCALE, rtl)
        self.assertEqual(scale("model/lulring_model.sv"), rtl)
        self.assertEqual(scale("tb/lulring_tb.sv"), rtl)

    def test_rounds_to_nearest(self):
        # 123 N / (8 STEP): 123 * 14 / 256 = 6.73, 123 * 8 / 192 = 5.13, 123 * 8 / 128 = 7.69
        self.assertEqual(control.pump_code(32, 14), 7)
        self.assertEqual(control.pump_code(24, 8), 5)
        self.assertEqual(control.pump_code(16, 8), 8)

    def test_larger_step_gives_smaller_code(self):
        self.assertGreater(control.pump_code(24, 14), control.pump_code(40, 14))
        self.assertLess(control.pump_code(24, 8), control.pump_code(24, 14))

    def test_held_in_range(self):
        self.assertEqual(control.pump_code(2, 14), 15)
        self.assertEqual(control.pump_code(400, 8), 1)

    def test_step_too_small_falls_back(self):
        self.assertEqual(control.pump_code(1, 14), 8)
        self.assertEqual(control.pump_code(0, 8), 5)
        self.assertEqual(control.pump_code(-3, 11), 7)


UNIT_CURRENT_A = 6.57e-6
COUNTS_PER_HZ = control.BAND_STEP_CYCLES / (control.SEARCH_RATIO * control.REFERENCE_HZ)


def ring_table(lowest_hz, growth, gain_per_volt):
    """Band frequencies at the precharge level, spaced by a constant ratio, and each band's gain
    (Hz/V) in proportion to its frequency, so the gain rises with frequency."""
    bands = [lowest_hz * growth ** band for band in range(16)]
    return bands, [gain_per_volt * frequency for frequency in bands]


def loop_gains(bands, gains, scale):
    """Pump code and Icp Kvco / N at each N, for the band a search keeps and the step it counts."""
    found = {}
    for ratio in range(8, 15):
        target = ratio * control.REFERENCE_HZ
        band = max(b for b in range(15) if bands[b] <= target)
        step = control.band_step(bands[band], bands[band + 1])
        code = control.pump_code(step, ratio, scale)
        found[ratio] = (step, code, UNIT_CURRENT_A * code * gains[band] / ratio)
    return found


def designed_gain(bands, gains, band, scale):
    """Icp Kvco / N that the rule aims at: ICP_SCALE / (8 STEP) codes a unit of N, against a
    gain that is in proportion to the band step."""
    step_hz = bands[band + 1] - bands[band]
    return UNIT_CURRENT_A * scale * gains[band] / (8 * COUNTS_PER_HZ * step_hz)


class PumpCodeOnRisingGain(unittest.TestCase):
    # steps of about 33 to 58 counts from 400 to 700 MHz, as the regulated ring's 38 to 49
    TABLE = dict(lowest_hz=1.5e8, growth=1.13, gain_per_volt=0.45)

    def test_loop_gain_held_over_n(self):
        bands, gains = ring_table(**self.TABLE)
        for variant, scale in control.ICP_SCALES.items():
            with self.subTest(variant=variant):
                found = loop_gains(bands, gains, scale)
                values = [gain for _, _, gain in found.values()]
                self.assertLessEqual(max(values) / min(values), 1.3)
                for ratio, (_, code, gain) in found.items():
                    self.assertTrue(1 <= code <= 15)
                    band = max(b for b in range(15) if bands[b] <= ratio * control.REFERENCE_HZ)
                    self.assertAlmostEqual(gain / designed_gain(bands, gains, band, scale), 1.0, delta=0.2)

    def test_steps_of_the_regulated_ring(self):
        bands, gains = ring_table(**self.TABLE)
        steps = [step for step, _, _ in loop_gains(bands, gains, control.ICP_SCALES["regulated"]).values()]
        self.assertGreaterEqual(min(steps), 30)
        self.assertLessEqual(max(steps), 60)

    def test_larger_step_gives_smaller_code(self):
        narrow = loop_gains(*ring_table(**self.TABLE), control.ICP_SCALES["regulated"])
        wide = loop_gains(*ring_table(1.5e8, 1.26, 0.45), control.ICP_SCALES["regulated"])
        for ratio in range(8, 15):
            self.assertGreater(wide[ratio][0], narrow[ratio][0])
            self.assertLess(wide[ratio][1], narrow[ratio][1])

    def test_known_codes(self):
        # 212 * 14 / (8 * 42) = 8.83 and 123 * 14 / (8 * 42) = 5.13; an inverted scale gives 1 and a
        # factor of 2 gives 4 or 15 (clamped from 17.7)
        self.assertEqual(control.pump_code(42, 14, control.ICP_SCALES["regulated"]), 9)
        self.assertEqual(control.pump_code(42, 14, control.ICP_SCALES["bare"]), 5)
        self.assertEqual(control.pump_code(100, 8, control.ICP_SCALES["regulated"]), 2)
        self.assertEqual(control.pump_code(35, 14, control.ICP_SCALES["regulated"]), 11)

    def test_regulated_codes_inside_range(self):
        scale = control.ICP_SCALES["regulated"]
        for step in range(35, 101):
            for ratio in (8, 11, 14):
                exact = scale * ratio / (8 * step)
                self.assertTrue(1 <= round(exact) <= 15, (step, ratio))
                self.assertEqual(control.pump_code(step, ratio, scale), math.floor(exact + 0.5))

    def test_factor_of_two_is_caught(self):
        bands, gains = ring_table(**self.TABLE)
        band = max(b for b in range(15) if bands[b] <= 11 * control.REFERENCE_HZ)
        scale = control.ICP_SCALES["regulated"]
        _, _, gain = loop_gains(bands, gains, 2 * scale)[11]
        self.assertGreater(gain / designed_gain(bands, gains, band, scale), 1.2)
        _, _, gain = loop_gains(bands, gains, scale // 2)[11]
        self.assertLess(gain / designed_gain(bands, gains, band, scale), 0.8)


class ScaleSources(unittest.TestCase):
    def test_regulated_scale_from_one_place(self):
        self.assertEqual(control.ICP_SCALES["bare"], control.ICP_SCALE)
        self.assertIn("regulated", control.ICP_SCALES)
        for path in ("tb/run.sh", "flow/run.sh"):
            self.assertIn("from model.control import ICP_SCALES", (ROOT / path).read_text(), path)
        config = (ROOT / "flow/config.mk").read_text()
        self.assertIn("VERILOG_TOP_PARAMS = ICP_SCALE $(LULRING_ICP_SCALE)", config)
        self.assertNotRegex(config, r"ICP_SCALE\s*[=:]?\s*\d")

    def test_no_scale_fails(self):
        with self.assertRaises(TypeError):
            control.pump_code(42, 14, None)
        with self.assertRaises(TypeError):
            control.pump_code(None, 14)
