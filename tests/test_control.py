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
        # 168 N / (8 STEP): 168 * 14 / 256 = 9.19, 168 * 8 / 192 = 7.0, 168 * 8 / 128 = 10.5 rounds up
        self.assertEqual(control.pump_code(32, 14), 9)
        self.assertEqual(control.pump_code(24, 8), 7)
        self.assertEqual(control.pump_code(16, 8), 11)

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
