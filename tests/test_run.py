import atexit
import contextlib
import functools
import io
import pathlib
import shutil
import tempfile
import unittest

import numpy as np

from benches import run

CASES = pathlib.Path(__file__).resolve().parent / "cases"
FLAT = CASES / "model_flat.txt"
LINEAR = CASES / "model_linear.txt"
BANDS = CASES / "model_bands.txt"

RATIO = 14
PERIOD = 20e-9
DIVIDER_DELAY = 2.5e-10
LOCKED = "result lock_us=11.4650 locked=1 band=9 icp=14 step=12 vtune=0.780000 cal_fail=0 lock=1 error_ps=-0.0100 spread_ps=0.0200\n"
COUNT = "assertions = 0\n"


def folder(test):
    path = pathlib.Path(tempfile.mkdtemp(prefix="model_run."))
    test.addCleanup(shutil.rmtree, path, True)
    return path


@functools.cache
def executable(simulator):
    """The model built once per simulator for the whole module."""
    path = pathlib.Path(tempfile.mkdtemp(prefix=f"model_build_{simulator}."))
    atexit.register(shutil.rmtree, path, True)
    return run.build(path, simulator)


def fake(test, stdout, code=0):
    """A stand-in executable that prints the given output and exits with the given code."""
    path = folder(test) / "fake_model"
    path.write_text(f"#!/bin/sh\ncat <<'END'\n{stdout}END\nexit {code}\n")
    path.chmod(0o755)
    return path


def state(**changes):
    values = dict(band=9, icp=14, ratio=RATIO, vctrl=0.9, c1_top=0.9, vtune=0.9, reference_s=DIVIDER_DELAY)
    return values | changes


class ParseTest(unittest.TestCase):
    def test_locked(self):
        fields, assertions = run.parse_result(LOCKED + COUNT)
        self.assertEqual(fields["band"], "9")
        self.assertEqual(run.number(fields, "lock_us"), 11.465)
        self.assertEqual(assertions, 0)

    def test_assertion_count(self):
        self.assertEqual(run.parse_result(LOCKED + "assertions = 3\n")[1], 3)

    def test_missing_result(self):
        with self.assertRaises(run.ModelError):
            run.parse_result(COUNT)

    def test_two_results(self):
        with self.assertRaises(run.ModelError):
            run.parse_result(LOCKED + LOCKED + COUNT)

    def test_missing_count(self):
        with self.assertRaises(run.ModelError):
            run.parse_result(LOCKED)

    def test_garbled_field(self):
        fields, _ = run.parse_result(LOCKED.replace("lock_us=11.4650", "lock_us=11.4x") + COUNT)
        with self.assertRaises(run.ModelError):
            run.number(fields, "lock_us")

    def test_missing_field(self):
        fields, _ = run.parse_result(LOCKED.replace(" band=9", "") + COUNT)
        with self.assertRaises(run.ModelError):
            run.number(fields, "band", int)


class LockParseTest(unittest.TestCase):
    def test_locked(self):
        result = run.lock(fake(self, LOCKED + COUNT), FLAT, RATIO, folder(self))
        self.assertEqual(result["lock_us"], 11.465)
        self.assertEqual((result["band"], result["icp"]), (9, 14))
        self.assertEqual(result["vtune"], 0.78)
        self.assertFalse(result["cal_fail"])
        self.assertTrue(result["locked"])

    def test_not_locked(self):
        text = LOCKED.replace("lock_us=11.4650 locked=1", "lock_us=60.0000 locked=0").replace("cal_fail=0", "cal_fail=1")
        message = io.StringIO()
        with contextlib.redirect_stderr(message):
            result = run.lock(fake(self, text + "assertions = 2\n"), FLAT, RATIO, folder(self))
        self.assertIn("no lock", message.getvalue())
        self.assertEqual(result["lock_us"], run.BOUND_US)
        self.assertFalse(result["locked"])
        self.assertTrue(result["cal_fail"])
        self.assertEqual(result["assertions"], 2)

    def test_crash(self):
        with self.assertRaises(run.ModelError):
            run.lock(fake(self, LOCKED + COUNT, code=3), FLAT, RATIO, folder(self))

    def test_fatal(self):
        with self.assertRaises(run.ModelError):
            run.lock(fake(self, "%Fatal: model_fit.sv:12: fit: r1_ohm is missing\n"), FLAT, RATIO, folder(self))

    def test_no_count(self):
        with self.assertRaises(run.ModelError):
            run.lock(fake(self, LOCKED), FLAT, RATIO, folder(self))

    def test_missing_executable(self):
        with self.assertRaises(run.ModelError):
            run.lock(folder(self) / "absent", FLAT, RATIO, folder(self))

    def test_missing_fit(self):
        with self.assertRaises(run.ModelError):
            run.lock(fake(self, LOCKED + COUNT), CASES / "absent.txt", RATIO, folder(self))


class FitFileTest(unittest.TestCase):
    def garbled(self, old, new, simulator="icarus"):
        path = folder(self) / "fit.txt"
        text = FLAT.read_text()
        self.assertIn(old, text)
        path.write_text(text.replace(old, new, 1))
        with self.assertRaises(run.ModelError):
            run.step(executable(simulator), path, state(), folder(self), step_cycle=2, cycles=4)

    def test_missing_key(self):
        self.garbled("r1_ohm 15960\n", "")

    def test_missing_key_verilator(self):
        self.garbled("r1_ohm 15960\n", "", "verilator")

    def test_unknown_key(self):
        self.garbled("r1_ohm 15960\n", "r1_ohm 15960\nr2_ohm 100\n")

    def test_non_numeric(self):
        self.garbled("c2_f 4.0e-13", "c2_f 4.0e-13x")

    def test_repeated_key(self):
        self.garbled("r3_ohm 5980\n", "r3_ohm 5980\nr3_ohm 5980\n")

    def test_ragged_table(self):
        self.garbled("vco 7 1.5", "vco 7 1.4")


class FlatStepTest(unittest.TestCase):
    """With every band flat at 1.001 N times the reference, fb_clk runs 1e-3 fast whatever the loop
    does, so the phase error falls by 20 ns x 1e-3 / 1.001 a cycle and by 1 ns more at the step."""

    def check(self, simulator):
        errors = run.step(executable(simulator), FLAT, state(), folder(self), step_cycle=10, cycles=20)
        slope = -PERIOD * (1 - 1 / 1.001)
        self.assertAlmostEqual(errors[0], 0.0, delta=1e-15)
        expected = slope * np.arange(20) - 1e-9 * (np.arange(20) >= 10)
        np.testing.assert_allclose(errors, expected, rtol=0, atol=5e-15)

    def test_icarus(self):
        self.check("icarus")

    def test_verilator(self):
        self.check("verilator")

    def test_no_step(self):
        errors = run.step(executable("verilator"), FLAT, state(), folder(self), step_cycle=10, cycles=20, step_s=0.0)
        np.testing.assert_allclose(errors, -PERIOD * (1 - 1 / 1.001) * np.arange(20), rtol=0, atol=5e-15)

    def test_early_step(self):
        # a step of -0.5 ns advances the reference, so fb falls behind by as much
        errors = run.step(executable("verilator"), FLAT, state(), folder(self), step_cycle=10, cycles=20, step_s=-0.5e-9)
        expected = -PERIOD * (1 - 1 / 1.001) * np.arange(20) + 0.5e-9 * (np.arange(20) >= 10)
        np.testing.assert_allclose(errors, expected, rtol=0, atol=5e-15)

    def test_garbled_step(self):
        with self.assertRaisesRegex(ValueError, "finite"):
            run.step(executable("verilator"), FLAT, state(), folder(self), cycles=20, step_s=float("nan"))


def read_case(path):
    scalars, vco, pump = {}, {}, {}
    for line in path.read_text().splitlines():
        fields = line.split()
        if not fields or fields[0].startswith("#") or fields[0] == "corner":
            continue
        if fields[0] == "vco":
            vco.setdefault(int(fields[1]), []).append((float(fields[2]), float(fields[3])))
        elif fields[0] == "pump":
            pump.setdefault(int(fields[1]), []).append((float(fields[2]), float(fields[3]), float(fields[4])))
        else:
            scalars[fields[0]] = float(fields[1])
    return scalars, vco, pump


def exponential(matrix):
    if not matrix.any():
        return np.eye(len(matrix))
    scaling = max(0, int(np.ceil(np.log2(np.abs(matrix).sum(axis=1).max()))) + 1)
    reduced = matrix / 2**scaling
    result = term = np.eye(len(matrix))
    for k in range(1, 25):
        term = term @ reduced / k
        result = result + term
    for _ in range(scaling):
        result = result @ result
    return result


def reference_errors(path, start, step_cycle, cycles, step=1e-12):
    """The same loop in fixed 1 ps steps: the filter by its exact step matrix, the phase by the
    trapezoidal rule, edges by linear interpolation. Needs a pump flat in vctrl."""
    scalars, vco, pump = read_case(path)
    vtunes, hertz = np.array(vco[start["band"]]).T
    current = pump[start["icp"]][0][1]
    r1, c1, c2, r3, c3 = (scalars[key] for key in ("r1_ohm", "c1_f", "c2_f", "r3_ohm", "c3_f"))
    conductance = np.array([[1 / r1 + 1 / r3, -1 / r1, -1 / r3], [-1 / r1, 1 / r1, 0], [-1 / r3, 0, 1 / r3]])
    system = np.zeros((4, 4))
    system[:3, :3] = -conductance / np.array([[c2], [c1], [c3]])

    def propagator(pump_current, span):
        driven = system.copy()
        driven[0, 3] = pump_current / c2
        return exponential(driven * span)

    steps = {level: propagator(level, step) for level in (0.0, current, -current)}
    pfd, reset, divider = scalars["pfd_delay_s"], scalars["reset_delay_s"], scalars["divider_delay_s"]
    period = 1 / scalars["reference_hz"]
    references = [start["reference_s"] + k * period + 1e-9 * (k >= step_cycle) for k in range(cycles)]
    pending = [(time + pfd, "up") for time in references] + [(divider, "fb")]
    state = np.array([start["vctrl"], start["c1_top"], start["vtune"], 1.0])
    time = phase = 0.0
    rate = np.interp(state[2], vtunes, hertz)
    next_edge = start["ratio"]
    up = down = False
    feedback = []

    def advance(span, matrix):
        """One step; returns the time of an fb_clk edge that it schedules, if any."""
        nonlocal state, time, phase, rate, next_edge
        state = matrix @ state
        now = np.interp(state[2], vtunes, hertz)
        gained = 0.5 * (rate + now) * span
        edge = None
        if phase + gained >= next_edge:
            edge = time + (next_edge - phase) / gained * span + divider
            pending.append((edge, "fb"))
            next_edge += start["ratio"]
        time, phase, rate = time + span, phase + gained, now
        return edge

    while pending and time < references[-1] + period / 2:
        pending.sort()
        event, kind = pending[0]
        level = 0.0 if up == down else current if up else -current
        earlier = False
        while time + step <= event and not earlier:
            edge = advance(step, steps[level])
            earlier = edge is not None and edge < event
        if earlier:
            continue
        advance(event - time, propagator(level, event - time))
        pending.pop(0)
        if kind == "fb":
            feedback.append(event)
            pending.append((event + pfd, "down"))
        elif kind == "reset":
            up = down = False
        else:
            up, down = up or kind == "up", down or kind == "down"
            if up and down:
                pending.append((event + reset, "reset"))
    return np.array(feedback[:cycles]) - np.array(references)


class ReferenceTest(unittest.TestCase):
    """Five cycles at rest and twenty after the step against a fine fixed-step run of the same loop,
    which tracks vtune through the pump pulses that the model's half cycles straddle."""

    @classmethod
    def setUpClass(cls):
        cls.start = state(vtune=0.88, c1_top=0.91, vctrl=0.9)
        cls.expected = reference_errors(LINEAR, cls.start, 5, 25)

    def check(self, simulator):
        errors = run.step(executable(simulator), LINEAR, self.start, folder(self), step_cycle=5, cycles=25)
        self.assertGreater(np.ptp(self.expected), 0.5e-9)
        np.testing.assert_allclose(errors, self.expected, rtol=0, atol=0.02e-12)

    def test_icarus(self):
        self.check("icarus")

    def test_verilator(self):
        self.check("verilator")


class LinearStepTest(unittest.TestCase):
    """A linear oscillator at 700 MHz at vdd/2, started at rest, takes a 1 ns step of the reference
    and settles back."""

    @classmethod
    def setUpClass(cls):
        cls.folder = pathlib.Path(tempfile.mkdtemp(prefix="model_step."))
        cls.errors = run.step(executable("verilator"), LINEAR, state(), cls.folder, step_cycle=20, cycles=120)

    @classmethod
    def tearDownClass(cls):
        shutil.rmtree(cls.folder, True)

    def test_rest(self):
        self.assertLess(np.abs(self.errors[:20]).max(), 1e-12)

    def test_step(self):
        self.assertAlmostEqual(self.errors[20], -1e-9, delta=1e-12)
        self.assertGreater(self.errors[21], self.errors[20])

    def test_settles(self):
        self.assertLess(np.abs(self.errors[-10:]).max(), 5e-12)
        self.assertGreater(self.errors[20:].max(), 10e-12)


if __name__ == "__main__":
    unittest.main()


class LockTest(unittest.TestCase):
    """A cold start at N = 14 on model_bands.txt. At rest the earlier of up and down is on alone for
    the phase error, so the error is 280 ps x (IDOWN - IUP) / min(IUP, IDOWN) at the locked vtune,
    with the pump's 5%/V slopes."""

    @classmethod
    def setUpClass(cls):
        cls.folder = pathlib.Path(tempfile.mkdtemp(prefix="model_lock."))
        cls.results = {simulator: run.lock(executable(simulator), BANDS, RATIO, cls.folder / simulator)
                       for simulator in ("verilator", "icarus")}

    @classmethod
    def tearDownClass(cls):
        shutil.rmtree(cls.folder, True)

    def test_locked(self):
        result = self.results["verilator"]
        self.assertTrue(result["locked"])
        self.assertLess(result["lock_us"], 25)
        self.assertEqual(result["assertions"], 0)
        self.assertFalse(result["cal_fail"])

    def test_frequency(self):
        result = self.results["verilator"]
        vtunes, hertz = np.array(read_case(BANDS)[1][result["band"]]).T
        self.assertAlmostEqual(np.interp(result["vtune"], vtunes, hertz) / (RATIO * 50e6), 1, delta=2e-5)

    def test_static_error(self):
        offset = self.results["verilator"]["vtune"] - 0.9
        up, down = 1 + 0.05 * offset, 1 - 0.05 * offset
        self.assertGreater(abs(offset), 0.05)
        self.assertAlmostEqual(self.results["verilator"]["error_ps"], 280 * (down - up) / min(up, down), delta=0.05)
        self.assertLess(self.results["verilator"]["spread_ps"], 1)

    def test_simulators_agree(self):
        verilator, icarus = self.results["verilator"], self.results["icarus"]
        for key in ("lock_us", "band", "icp", "cal_fail", "assertions"):
            self.assertEqual(verilator[key], icarus[key], key)
        self.assertAlmostEqual(verilator["vtune"], icarus["vtune"], delta=1e-5)
        self.assertAlmostEqual(verilator["error_ps"], icarus["error_ps"], delta=0.01)
