import math
import unittest

import numpy as np

from model.loop import Loop, settling_cycles

PUMP_A = 40e-6
KVCO = 200e6
RATIO = 14
R1 = 8e3
C1 = 28e-12
START_S = 1.5e-9
BOUND_S = 5e-12


def second_order(scale=1.0, delay_s=0.0):
    """G = a (1 + s tau) / s^2 with a = Icp Kvco / (N C1) and tau = R1 C1. Scaling a by scale^2 and tau
    by 1 / scale keeps the damping and multiplies every frequency of the loop by scale."""
    return Loop(PUMP_A * scale ** 2, KVCO, RATIO, R1 / scale, C1, 0.0, 0.0, 0.0, delay_s=delay_s)


def closed_form(scale, cycles):
    """Start error at each reference edge, START_S e^(-zeta wn t) (cos wd t - zeta wn / wd sin wd t)."""
    a = PUMP_A * scale ** 2 * KVCO / (RATIO * C1)
    tau = R1 / scale * C1
    natural = math.sqrt(a)
    zeta = a * tau / (2 * natural)
    damped = natural * math.sqrt(1 - zeta ** 2)
    time = np.arange(cycles) / 50e6
    return START_S * np.exp(-zeta * natural * time) * (np.cos(damped * time)
                                                       - zeta * natural / damped * np.sin(damped * time))


class StartResponse(unittest.TestCase):
    def test_second_order_loop(self):
        exact = closed_form(1.0, 400)
        response = second_order().start_response(START_S, 400)
        self.assertLess(np.max(np.abs(response[1:] - exact[1:])), 0.01e-12)
        self.assertAlmostEqual(response[0], START_S, delta=1e-12)
        # the error changes sign, so an edge read the wrong way round would show
        self.assertLess(response.min(), -0.1 * START_S)

    def test_sign_follows_the_start(self):
        np.testing.assert_allclose(second_order().start_response(-START_S, 50),
                                   -second_order().start_response(START_S, 50), atol=1e-18)

    def test_garbled_start(self):
        for start in (math.nan, math.inf, 0.0):
            with self.assertRaises(ValueError, msg=start):
                second_order().start_response(start, 100)
        with self.assertRaises(ValueError):
            second_order().start_response(START_S, 1)


class SettlingLength(unittest.TestCase):
    def test_known_response(self):
        exact = closed_form(1.0, 1000)
        expected = int(np.flatnonzero(np.abs(exact) > BOUND_S)[-1]) + 1
        self.assertEqual(settling_cycles(second_order(), START_S, BOUND_S), expected)
        self.assertGreater(expected, 100)

    def test_twice_the_bandwidth_halves_it(self):
        slow = settling_cycles(second_order(), START_S, BOUND_S)
        fast = settling_cycles(second_order(2.0), START_S, BOUND_S)
        self.assertAlmostEqual(second_order(2.0).unity_gain_hz() / second_order().unity_gain_hz(), 2, delta=1e-6)
        self.assertAlmostEqual(fast / slow, 0.5, delta=0.03)

    def test_tighter_bound_takes_longer(self):
        self.assertGreater(settling_cycles(second_order(), START_S, BOUND_S / 3),
                           settling_cycles(second_order(), START_S, BOUND_S))

    def test_garbled_input_fails(self):
        for start, bound in ((math.nan, BOUND_S), (START_S, 0.0), (START_S, -BOUND_S), (START_S, 2 * START_S),
                             (START_S, math.nan)):
            with self.assertRaises(ValueError, msg=(start, bound)):
                settling_cycles(second_order(), start, bound)

    def test_unstable_loop_fails(self):
        # a delay of a quarter period at fc takes away more than the loop's whole margin
        with self.assertRaisesRegex(ValueError, "unstable"):
            settling_cycles(second_order(delay_s=400e-9), START_S, BOUND_S)

    def test_loop_too_slow_for_the_horizon_fails(self):
        with self.assertRaisesRegex(ValueError, "does not settle"):
            settling_cycles(second_order(0.2), START_S, BOUND_S, horizon_cycles=200)


if __name__ == "__main__":
    unittest.main()
