import copy
import math

import numpy as np

REFERENCE_HZ = 50e6
LOWEST_HZ = 1e4
HIGHEST_HZ = 1e8
SCAN_POINTS = 241
BISECTIONS = 60
# time samples a reference cycle, and the contour's shift times the period, for start_response
SAMPLES_PER_CYCLE = 20
SHIFT = 18.0
HORIZON_CYCLES = 1000


class Loop:
    """Linear model of the locked loop: pump, passive third-order filter, oscillator and divider, with
    the detector's sampling taken as a delay. tune_path, if given, is the factor against frequency
    (Hz) that a block between vtune and the oscillator puts on kvco, the regulator's in the regulated
    variant. It is known on the imaginary axis only, so such a loop has no start_response."""

    def __init__(self, pump_a, kvco_hz_per_v, ratio, r1_ohm, c1_f, c2_f, r3_ohm, c3_f,
                 reference_hz=REFERENCE_HZ, delay_s=None, tune_path=None):
        values = {"pump_a": pump_a, "kvco_hz_per_v": kvco_hz_per_v, "ratio": ratio, "r1_ohm": r1_ohm,
                  "c1_f": c1_f, "reference_hz": reference_hz}
        for name, value in values.items():
            if not (math.isfinite(value) and value > 0):
                raise ValueError(f"{name} must be positive, not {value}")
        for name, value in {"c2_f": c2_f, "r3_ohm": r3_ohm, "c3_f": c3_f}.items():
            if not (math.isfinite(value) and value >= 0):
                raise ValueError(f"{name} must not be negative, not {value}")
        self.pump_a = pump_a
        self.kvco_hz_per_v = kvco_hz_per_v
        self.ratio = ratio
        self.r1_ohm = r1_ohm
        self.c1_f = c1_f
        self.c2_f = c2_f
        self.r3_ohm = r3_ohm
        self.c3_f = c3_f
        self.reference_hz = reference_hz
        self.delay_s = 0.5 / reference_hz + 1e-9 if delay_s is None else delay_s
        if not (math.isfinite(self.delay_s) and self.delay_s >= 0):
            raise ValueError(f"delay_s must not be negative, not {self.delay_s}")
        if tune_path is not None and not callable(tune_path):
            raise ValueError("tune_path must be a function of frequency")
        self.tune_path = tune_path

    def _tune_path(self, s):
        if self.tune_path is None:
            return 1
        if np.any(np.real(s) != 0):
            raise ValueError("a measured tune path is known on the imaginary axis only")
        return self.tune_path(np.abs(np.imag(s)) / (2 * np.pi))

    def _parts(self, frequency_hz):
        """The vctrl admittance and the vctrl-to-vtune transfer."""
        return self._parts_at(2j * np.pi * np.asarray(frequency_hz, dtype=float))

    def _parts_at(self, s):
        tune = 1 / (1 + s * self.r3_ohm * self.c3_f)
        admittance = s * self.c2_f + s * self.c1_f / (1 + s * self.r1_ohm * self.c1_f) + s * self.c3_f * tune
        return admittance, tune

    def impedance(self, frequency_hz):
        """Transimpedance from the pump current to vtune, in ohms."""
        admittance, tune = self._parts(frequency_hz)
        return tune / admittance

    def open_loop(self, frequency_hz):
        return self.gain(2j * np.pi * np.asarray(frequency_hz, dtype=float))

    def gain(self, s):
        """The open-loop gain at the complex frequency s (rad/s)."""
        admittance, tune = self._parts_at(np.asarray(s, dtype=complex))
        pump = self.pump_a / (2 * np.pi) * tune / admittance
        oscillator = 2 * np.pi * self.kvco_hz_per_v * self._tune_path(s) / s
        return pump * oscillator / self.ratio * np.exp(-s * self.delay_s)

    def start_response(self, start_error_s, cycles):
        """Phase error at each of cycles reference edges after the loop starts locked in frequency with
        the given phase error, the first edge at the start. It is 1/(s (1 + G)) taken back to time by
        a Fourier series on a contour shifted right by SHIFT over the series' period, which is twice
        the span."""
        if not (math.isfinite(start_error_s) and start_error_s != 0):
            raise ValueError(f"the start error must be finite and not zero, not {start_error_s}")
        if int(cycles) != cycles or cycles < 2:
            raise ValueError(f"cycles must be a whole number of at least 2, not {cycles}")
        period = 1 / self.reference_hz
        points = 2 * int(cycles) * SAMPLES_PER_CYCLE
        span = points * period / SAMPLES_PER_CYCLE
        shift = SHIFT / span
        s = shift + 2j * np.pi * np.arange(points // 2 + 1) / span

        # the 1/s step is taken out, so that what is transformed falls off fast enough
        gain = self.gain(s)
        closed = gain / (s * (1 + gain))
        time = np.arange(points) * span / points
        follow = np.exp(shift * time) * np.fft.irfft(closed, points) * points / span
        edges = np.arange(int(cycles)) * SAMPLES_PER_CYCLE
        return start_error_s * (1 - follow[edges])

    def unity_gain_hz(self):
        """Where |G| first falls through 1, by a scan of a log grid and a bisection of the step found."""
        grid = np.geomspace(LOWEST_HZ, HIGHEST_HZ, SCAN_POINTS)
        above = np.abs(self.open_loop(grid)) >= 1
        falls = np.flatnonzero(above[:-1] & ~above[1:])
        if not len(falls):
            raise ValueError(f"the loop gain does not cross 1 between {LOWEST_HZ:g} and {HIGHEST_HZ:g} Hz")
        low, high = math.log(grid[falls[0]]), math.log(grid[falls[0] + 1])
        for _ in range(BISECTIONS):
            middle = (low + high) / 2
            if abs(self.open_loop(math.exp(middle))) >= 1:
                low = middle
            else:
                high = middle
        return math.exp((low + high) / 2)

    def phase_margin_deg(self):
        # the phase is summed from its parts, so that a delay beyond a half turn is not wrapped
        frequency = self.unity_gain_hz()
        admittance, tune = self._parts(frequency)
        phase = -np.angle(admittance, deg=True) + np.angle(tune, deg=True) - 90 - 360 * frequency * self.delay_s
        if self.tune_path is not None:
            phase += float(np.angle(self.tune_path(frequency), deg=True))
        return float(180 + phase)

    def vco_transfer(self, frequency_hz):
        gain = self.open_loop(frequency_hz)
        return 1 / (1 + gain)

    def reference_transfer(self, frequency_hz):
        gain = self.open_loop(frequency_hz)
        return self.ratio * gain / (1 + gain)

    def pump_transfer(self, frequency_hz):
        gain = self.open_loop(frequency_hz)
        return 2 * np.pi / self.pump_a * self.ratio * gain / (1 + gain)


def settling_cycles(loop, start_error_s, bound_s, horizon_cycles=HORIZON_CYCLES):
    """The number of reference cycles after which the linear loop's response to a start with the
    given phase error stays within bound_s, up to the horizon. The loop must settle within the first
    half of the horizon, so that the rest shows it staying there."""
    if not (math.isfinite(bound_s) and 0 < bound_s < abs(start_error_s)):
        raise ValueError(f"the bound must lie between 0 and the start error, not {bound_s}")
    margin = loop.phase_margin_deg()
    if not margin > 0:
        raise ValueError(f"the loop is unstable, with a phase margin of {margin:.1f} degrees")
    error = loop.start_response(start_error_s, horizon_cycles)
    outside = np.flatnonzero(np.abs(error) > bound_s)
    cycles = int(outside[-1]) + 1
    if cycles > horizon_cycles // 2:
        raise ValueError(f"the loop does not settle within {bound_s:g} s in {horizon_cycles // 2} cycles")
    return cycles


def kvco_at(fit, band, vtune):
    """Slope of the band's table in Hz/V: the difference over each grid step, placed at the step's
    middle and interpolated linearly, held at the ends."""
    grid = np.asarray(fit["vtune"], dtype=float)
    row = np.asarray(fit["vco"][band], dtype=float)
    middles = (grid[1:] + grid[:-1]) / 2
    return float(np.interp(vtune, middles, np.diff(row) / np.diff(grid)))


def pump_current(fit, code, vctrl):
    """Mean of IUP and IDOWN at vctrl, each interpolated linearly."""
    up = np.interp(vctrl, fit["vctrl"], fit["up"][code])
    down = np.interp(vctrl, fit["vctrl"], fit["down"][code])
    return float((up + down) / 2)


def figures(fit, ratio, band, vtune, code, tune_path=None):
    kvco = kvco_at(fit, band, vtune)
    pump = pump_current(fit, code, vtune)
    loop = Loop(pump, kvco, ratio, fit["r1_ohm"], fit["c1_f"], fit["c2_f"], fit["r3_ohm"], fit["c3_f"],
                reference_hz=fit["reference_hz"], tune_path=tune_path)
    return {
        "bandwidth_mhz": loop.unity_gain_hz() / 1e6,
        "phase_margin_deg": loop.phase_margin_deg(),
        "kvco_mhz_per_v": kvco / 1e6,
        "pump_ua": pump * 1e6,
    }


# gain fit: factors scanned on a log grid, then the best bracket narrowed by golden sections
GAIN_LOW = 0.2
GAIN_HIGH = 5.0
GAIN_POINTS = 49
GAIN_SECTIONS = 40
OFFSET_CYCLES = 5
MINIMUM_CYCLES = 20
START_SHARE = 0.1


def scaled(loop, factor):
    """The loop with its open-loop gain times factor, carried on the pump current."""
    result = copy.copy(loop)
    result.pump_a = loop.pump_a * factor
    return result


def static_offset(errors):
    """Mean of the last OFFSET_CYCLES phase errors, where a settled response holds its static error."""
    return float(np.mean(np.asarray(errors, dtype=float)[-OFFSET_CYCLES:]))


def best_factor(loop, step_s, measured):
    """The factor on the loop's gain whose response to a phase step best fits measured in the
    least-squares sense."""
    def cost(logarithm):
        response = scaled(loop, math.exp(logarithm)).start_response(step_s, len(measured))
        return float(np.sum((measured - response) ** 2))

    grid = np.linspace(math.log(GAIN_LOW), math.log(GAIN_HIGH), GAIN_POINTS)
    costs = [cost(point) for point in grid]
    best = int(np.argmin(costs))
    if best in (0, GAIN_POINTS - 1):
        raise ValueError(f"no factor between {GAIN_LOW:g} and {GAIN_HIGH:g} fits the response")

    low, high = grid[best - 1], grid[best + 1]
    ratio = (math.sqrt(5) - 1) / 2
    left, right = high - ratio * (high - low), low + ratio * (high - low)
    left_cost, right_cost = cost(left), cost(right)
    for _ in range(GAIN_SECTIONS):
        if left_cost < right_cost:
            high, right, right_cost = right, left, left_cost
            left = high - ratio * (high - low)
            left_cost = cost(left)
        else:
            low, left, left_cost = left, right, right_cost
            right = low + ratio * (high - low)
            right_cost = cost(right)
    return math.exp((low + high) / 2)


def fit_step_gain(loop, step_s, errors, offset_s):
    """The factor on the loop's open-loop gain whose response to a phase step of step_s best fits the
    measured phase errors, which begin at the step's first edge. offset_s is the static error held
    before the step, so the response need not have settled by its last cycle."""
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 1 or len(errors) < MINIMUM_CYCLES:
        raise ValueError(f"the response needs at least {MINIMUM_CYCLES} cycles, not {errors.size}")
    if not (np.all(np.isfinite(errors)) and math.isfinite(offset_s)):
        raise ValueError("the response or its offset holds a value that is not finite")
    if not (math.isfinite(step_s) and step_s != 0):
        raise ValueError(f"the step must be finite and not zero, not {step_s}")
    measured = errors - offset_s
    if abs(measured[0] / step_s - 1) > START_SHARE:
        raise ValueError(f"the response starts {measured[0]:.4g} s from its offset, not at the step of {step_s:.4g} s")
    return best_factor(loop, step_s, measured)
