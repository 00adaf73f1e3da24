import math
import unittest

import numpy as np

from model import loop as linear

STEP_S = -0.25e-9
SHARE = 0.1


def model_loop():
    # near the tt loop at 700 MHz: fc 2.8 MHz, 65 degrees
    return linear.Loop(40e-6, 300e6, 14, 21e3, 25e-12, 0.3e-12, 6e3, 0.06e-12)


def response(factor, step=STEP_S, cycles=None):
    """The scaled loop's response over the cycles the bench would run for the unscaled loop."""
    if cycles is None:
        cycles = max(linear.MINIMUM_CYCLES, linear.settling_cycles(model_loop(), step, SHARE * abs(step)))
    return linear.scaled(model_loop(), factor).start_response(step, cycles)


class KnownFactor(unittest.TestCase):
    def check(self, errors, factor, step=STEP_S, offset=0.0):
        self.assertAlmostEqual(linear.fit_step_gain(model_loop(), step, errors + offset, offset) / factor, 1,
                               delta=0.02)

    def test_clean(self):
        for factor in (0.7, 1.3):
            self.check(response(factor), factor)

    def test_static_offset(self):
        for factor in (0.7, 1.3):
            for offset in (25e-12, -25e-12):
                self.check(response(factor), factor, offset=offset)

    def test_ripple(self):
        for factor in (0.7, 1.3):
            errors = response(factor)
            self.check(errors + 2e-12 * (-1) ** np.arange(len(errors)), factor)
            self.check(errors + 2e-12 * np.sin(0.9 * np.arange(len(errors))), factor)

    def test_positive_step(self):
        self.check(response(0.7, -STEP_S), 0.7, -STEP_S)

    def test_window_is_short(self):
        # the bench stops once the response stays within a tenth of the step, before it settles
        loop = linear.scaled(model_loop(), 0.5)
        cycles = max(linear.MINIMUM_CYCLES, linear.settling_cycles(loop, STEP_S, SHARE * abs(STEP_S)))
        errors = loop.start_response(STEP_S, cycles)
        self.assertGreater(np.max(np.abs(errors[-5:])), 0.02 * abs(STEP_S))
        self.assertAlmostEqual(linear.fit_step_gain(model_loop(), STEP_S, errors, 0.0), 0.5, delta=0.01)

    def test_scaled_gain(self):
        loop = model_loop()
        self.assertEqual(linear.scaled(loop, 2.0).pump_a, 2 * loop.pump_a)
        self.assertEqual(loop.pump_a, 40e-6)
        gain = abs(linear.scaled(loop, 1.3).open_loop(1e6)) / abs(loop.open_loop(1e6))
        self.assertAlmostEqual(gain, 1.3, delta=1e-9)


class BadResponse(unittest.TestCase):
    def test_too_short(self):
        with self.assertRaisesRegex(ValueError, "at least"):
            linear.fit_step_gain(model_loop(), STEP_S, response(1.0, cycles=linear.MINIMUM_CYCLES - 1), 0.0)

    def test_not_finite(self):
        errors = response(1.0)
        errors[7] = math.nan
        with self.assertRaisesRegex(ValueError, "finite"):
            linear.fit_step_gain(model_loop(), STEP_S, errors, 0.0)
        with self.assertRaisesRegex(ValueError, "finite"):
            linear.fit_step_gain(model_loop(), STEP_S, response(1.0), math.nan)

    def test_wrong_sign(self):
        with self.assertRaisesRegex(ValueError, "not at the step"):
            linear.fit_step_gain(model_loop(), STEP_S, -response(1.0), 0.0)

    def test_offset_not_taken_out(self):
        # an offset of a fifth of the step left in moves the first point off the step
        with self.assertRaisesRegex(ValueError, "not at the step"):
            linear.fit_step_gain(model_loop(), STEP_S, response(1.0) + 50e-12, 0.0)

    def test_garbled_step(self):
        for step in (0.0, math.nan):
            with self.assertRaises(ValueError, msg=step):
                linear.fit_step_gain(model_loop(), step, response(1.0), 0.0)

    def test_no_factor_fits(self):
        # a response that never leaves the step fits no gain in range
        with self.assertRaisesRegex(ValueError, "no factor"):
            linear.fit_step_gain(model_loop(), STEP_S, np.full(30, STEP_S), 0.0)


if __name__ == "__main__":
    unittest.main()
