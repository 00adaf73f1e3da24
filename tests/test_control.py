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
        # 84 N / (8 STEP): 84 * 14 / 128 = 9.19, 84 * 8 / 96 = 7.0, 84 * 8 / 64 = 10.5 rounds up
        self.assertEqual(control.pump_code(16, 14), 9)
        self.assertEqual(control.pump_code(12, 8), 7)
        self.assertEqual(control.pump_code(8, 8), 11)

    def test_larger_step_gives_smaller_code(self):
        self.assertGreater(control.pump_code(12, 14), control.pump_code(20, 14))
        self.assertLess(control.pump_code(12, 8), control.pump_code(12, 14))

    def test_held_in_range(self):
        self.assertEqual(control.pump_code(2, 14), 15)
        self.assertEqual(control.pump_code(200, 8), 1)

    def test_step_too_small_falls_back(self):
        self.assertEqual(control.pump_code(1, 14), 8)
        self.assertEqual(control.pump_code(0, 8), 5)
        self.assertEqual(control.pump_code(-3, 11), 7)
