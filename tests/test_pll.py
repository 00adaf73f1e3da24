import pathlib
import re
import unittest

from model import pll

ROOT = pathlib.Path(__file__).resolve().parent.parent


def scale(path):
    found = re.findall(r"\bICP_SCALE\s*=\s*(\d+)", (ROOT / path).read_text())
    if len(found) != 1:
        raise ValueError(f"{path} sets ICP_SCALE {len(found)} times")
    return int(found[0])


class PumpCode(unittest.TestCase):
    def test_same_scale_everywhere(self):
        control = scale("rtl/lulring_control.sv")
        self.assertEqual(pll.ICP_SCALE, control)
        self.assertEqual(scale("model/lulring_model.sv"), control)
        self.assertEqual(scale("tb/lulring_tb.sv"), control)

    def test_rounds_to_nearest(self):
        # 84 N / (8 STEP): 84 * 14 / 128 = 9.19, 84 * 8 / 96 = 7.0, 84 * 8 / 64 = 10.5 rounds up
        self.assertEqual(pll.pump_code(16, 14), 9)
        self.assertEqual(pll.pump_code(12, 8), 7)
        self.assertEqual(pll.pump_code(8, 8), 11)

    def test_larger_step_gives_smaller_code(self):
        self.assertGreater(pll.pump_code(12, 14), pll.pump_code(20, 14))
        self.assertLess(pll.pump_code(12, 8), pll.pump_code(12, 14))

    def test_held_in_range(self):
        self.assertEqual(pll.pump_code(2, 14), 15)
        self.assertEqual(pll.pump_code(200, 8), 1)

    def test_step_too_small_falls_back(self):
        self.assertEqual(pll.pump_code(1, 14), 8)
        self.assertEqual(pll.pump_code(0, 8), 5)
        self.assertEqual(pll.pump_code(-3, 11), 7)


class FilterPreset(unittest.TestCase):
    def test_filter_hold_tied_off(self):
        text = pll.core_text([])
        lines = [line for line in text.splitlines() if line.startswith("xfilter ")]
        self.assertEqual(lines, ["xfilter vdd vss vss vdd vctrl vtune loop_filter"])
        self.assertIn("xpfd vdd vss ref_clk fb_clk hold ", text)


if __name__ == "__main__":
    unittest.main()
