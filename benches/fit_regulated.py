import concurrent.futures
import dataclasses
import math
import time

import numpy as np

from benches import fit
from benches.fit import BANDS, REFERENCE_HZ, level_source
from benches.measure import crossings, read_wrdata
from benches.spice import ROOT, SimulationError, preamble, run_ngspice

WRAPPER = ROOT / "ip" / "ring_vco_regulated.spice"
NFET = "sky130_fd_pr__nfet_01v8"
STAGES = fit.STAGES

# ring on a swept vreg
VREG_STEP_V = 0.04
VREG_MARGIN_V = 0.03
RING_CYCLES = 20
ESTIMATE_MARGIN = 1.3
# a ring started from its kicked operating point took about three periods to settle at its lowest
# vreg (tt, -40 C), so the ends run long and every run is read from n1's third rising edge on
ENDS_STEP_S = 5e-12
ENDS_STOP_S = 20e-9
ENDS_FROM_S = 5e-9
SETTLED_RISES = 3
RING_RUNS = 2
RING_OPTIONS = ".option method=trap klu rshunt=1e12"

# a ring of about 0.3 mA at 1.2 V, the first guess of the load before the ring is measured
GUESS_LOAD_OHM = 4e3

# the vtune path, over the span that the linear loop scans
AC_SWEEP = "dec 20 1e4 1e8"
PATH_HZ = 3.5e6
NOISE_SWEEP = "dec 5 1e3 1e9"

# the check of regulator and ring together
CHECK_SETTLE_S = 15e-9
CHECK_CYCLES = 20
CHECK_OPTIONS = ".option method=trap klu gminsteps=1 itl2=200 noopiter rshunt=1e12"


# regulator and ring together

def pchip(x, y):
    """Slopes of a monotone piecewise cubic through the points (Fritsch and Carlson), for hermite()."""
    x, y = np.asarray(x, dtype=float), np.asarray(y, dtype=float)
    if x.ndim != 1 or x.shape != y.shape or len(x) < 2 or np.any(np.diff(x) <= 0):
        raise ValueError("need at least two points on an ascending grid")
    if not np.all(np.isfinite(y)):
        raise ValueError("the values must be finite")
    width = np.diff(x)
    secant = np.diff(y) / width
    slope = np.empty_like(x)
    slope[0], slope[-1] = secant[0], secant[-1]
    if len(x) > 2:
        slope[0] = end_slope(width[0], width[1], secant[0], secant[1])
        slope[-1] = end_slope(width[-1], width[-2], secant[-1], secant[-2])
    for index in range(1, len(x) - 1):
        left, right = secant[index - 1], secant[index]
        if left * right <= 0:
            slope[index] = 0.0
        else:
            first, second = 2 * width[index] + width[index - 1], width[index] + 2 * width[index - 1]
            slope[index] = (first + second) / (first / left + second / right)
    return slope


def end_slope(width, next_width, secant, next_secant):
    """The three-point slope at an end, held to the sign of its own secant and to three times it."""
    slope = ((2 * width + next_width) * secant - width * next_secant) / (width + next_width)
    if slope * secant <= 0:
        return 0.0
    if secant * next_secant <= 0 and abs(slope) > 3 * abs(secant):
        return 3 * secant
    return slope


def hermite(x, y, slope, at):
    """The piecewise cubic of pchip() at the points at, which must lie on the grid's span."""
    x, y = np.asarray(x, dtype=float), np.asarray(y, dtype=float)
    at = np.asarray(at, dtype=float)
    if np.any(at < x[0] - 1e-12) or np.any(at > x[-1] + 1e-12):
        raise ValueError(f"a point lies outside {x[0]:g} to {x[-1]:g}")
    index = np.clip(np.searchsorted(x, at, side="right") - 1, 0, len(x) - 2)
    width = x[index + 1] - x[index]
    t = (at - x[index]) / width
    return ((2 * t ** 3 - 3 * t ** 2 + 1) * y[index] + (t ** 3 - 2 * t ** 2 + t) * width * slope[index]
            + (-2 * t ** 3 + 3 * t ** 2) * y[index + 1] + (t ** 3 - t ** 2) * width * slope[index + 1])


def compose(vreg_table, ring_vreg, ring_hz):
    """The table f(band, vtune) of the regulated ring, the ring's frequency against vreg taken at the
    regulator's vreg(band, vtune)."""
    vreg_table = np.asarray(vreg_table, dtype=float)
    if vreg_table.ndim != 2 or not np.all(np.isfinite(vreg_table)):
        raise ValueError("vreg must be a finite table of bands and vtune points")
    ring_hz = np.asarray(ring_hz, dtype=float)
    if np.any(ring_hz <= 0):
        raise ValueError("the ring's frequencies must be positive")
    slope = pchip(ring_vreg, ring_hz)
    return hermite(ring_vreg, ring_hz, slope, vreg_table)


def load_line(vreg, current):
    """The straight line through the ring's supply current against vreg, least squares, as the
    resistance and the voltage at which it would draw nothing."""
    vreg, current = np.asarray(vreg, dtype=float), np.asarray(current, dtype=float)
    if vreg.shape != current.shape or len(vreg) < 2:
        raise ValueError("need at least two points of vreg and current")
    slope, offset = np.polyfit(vreg, current, 1)
    if not slope > 0:
        raise ValueError(f"the ring's current does not rise with vreg ({slope:g} A/V)")
    return 1 / slope, -offset / slope


class TunePath:
    """The regulator's response from vtune to vreg over its dc slope, a, as the factor that it puts
    on the oscillator's gain at each frequency. It is read from an .ac sweep, interpolated on log
    frequency in log magnitude and unwrapped phase, and held at the sweep's ends."""

    def __init__(self, frequency, response, dc_gain):
        frequency = np.asarray(frequency, dtype=float)
        response = np.asarray(response, dtype=complex)
        if frequency.ndim != 1 or frequency.shape != response.shape or len(frequency) < 2:
            raise ValueError("need at least two frequencies, each with a response")
        if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
            raise ValueError("frequencies must be positive and ascending")
        if not (np.all(np.isfinite(response)) and np.all(response != 0)):
            raise ValueError("the response must be finite and not zero")
        if not (math.isfinite(dc_gain) and dc_gain > 0):
            raise ValueError(f"the dc gain must be positive, not {dc_gain}")
        self.frequency = frequency
        self.magnitude = np.log(np.abs(response) / dc_gain)
        self.phase = np.unwrap(np.angle(response))

    def __call__(self, frequency_hz):
        at = np.log(np.asarray(frequency_hz, dtype=float))
        grid = np.log(self.frequency)
        return np.exp(np.interp(at, grid, self.magnitude) + 1j * np.interp(at, grid, self.phase))


def slope_at(grid, row, at):
    """Slope of a table row at one point, of the grid step that holds it."""
    grid, row = np.asarray(grid, dtype=float), np.asarray(row, dtype=float)
    segment = min(max(int(np.searchsorted(grid, at, side="right")) - 1, 0), len(grid) - 2)
    return float((row[segment + 1] - row[segment]) / (grid[segment + 1] - grid[segment]))


def dac_step(vreg_table, vtune, vdd):
    """Mean step of vreg from band to band at vdd/2 over the bands below the top, where vreg has not
    yet met the pass device's dropout (a step under a fifth of the median), and the bands used."""
    middle = np.array([np.interp(vdd / 2, vtune, row) for row in np.asarray(vreg_table, dtype=float)])
    steps = np.diff(middle)
    median = np.median(steps)
    if not median > 0:
        raise ValueError("vreg does not rise with the band")
    used = np.flatnonzero(steps > 0.2 * median)
    return float(np.mean(steps[used])), len(used)


# decks

def bias_lines():
    return level_source("pd", 0) + [
        "xbias vdd 0 pd ibias_cp ibias ibias_amp bias",
        f"xpump_load ibias_cp ibias_cp 0 0 {NFET} w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58",
        f"xamp_load ibias_amp ibias_amp 0 0 {NFET} w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58",
        "cw_ibias ibias 0 10f",
        "cw_ibias_cp ibias_cp 0 10f",
    ]


def band_levels(band, vdd):
    return [(band >> bit & 1) * vdd for bit in range(4)]


def regulator_deck(corner, title, load, vtune, band, control):
    """The regulator at hold low with the ring as a resistance to a source, noiseless, and vtune
    from a noiseless source, since the loop filter's noise is its own term."""
    resistance, offset = load
    vdd = corner.vdd
    lines = preamble(corner, title) + [".option method=trap noopiter"] + bias_lines()
    lines += level_source("en", f"{vdd:g}") + level_source("hold", 0)
    for bit, level in enumerate(band_levels(band, vdd)):
        lines += level_source(f"band{bit}", f"dc {level:g}")
    lines += [
        f"vtune tune_source 0 dc {vtune:.6f} ac 1",
        "rtune tune_source vtune 200 noisy=0",
        "xregulator vdd 0 en hold ibias band0 band1 band2 band3 vtune vreg regulator",
        f"rload vreg load_ref {resistance:.6g} noisy=0",
        f"vload load_ref 0 dc {offset:.6f}",
        ".control", "set wr_singlescale", "set wr_vecnames", *control, "rusage time", ".endc", ".end",
    ]
    return "\n".join(lines) + "\n"


def vreg_table(corner, grid, load, tag):
    """vreg at every band and vtune point of the grid, with the ring as the given load line."""
    control = []
    for band in range(BANDS):
        control += [f"alter vband{bit} dc = {level:g}" for bit, level in enumerate(band_levels(band, corner.vdd))]
        control += [f"dc vtune {grid[0]:.6f} {grid[-1] + (grid[1] - grid[0]) / 4:.6f} {grid[1] - grid[0]:.6f}",
                    f"wrdata {tag}_{band}.txt v(vreg)", "destroy all"]
    run_ngspice(regulator_deck(corner, "regulator dc", load, grid[0], 0, control), tag, corner)
    table = np.empty((BANDS, len(grid)))
    for band in range(BANDS):
        waves = read_wrdata(corner.folder / f"{tag}_{band}.txt")
        sweep = next(iter(waves.values()))
        if len(sweep) != len(grid) or np.max(np.abs(sweep - grid)) > 1e-5:
            raise SimulationError(f"fit: the vtune sweep of band {band} did not land on the grid")
        table[band] = waves["v(vreg)"]
    return table


def small_signal(corner, load, band, vtune):
    """vtune to vreg from .ac, and the noise at vreg from .noise, at one band and vtune."""
    control = ["op", "print v(vreg)", f"ac {AC_SWEEP}", "let path_re = real(v(vreg)/v(vtune))",
               "let path_im = imag(v(vreg)/v(vtune))", "wrdata regulator_ac.txt path_re path_im",
               f"noise v(vreg) vtune {NOISE_SWEEP}", "setplot noise1", "wrdata regulator_noise.txt onoise_spectrum"]
    run_ngspice(regulator_deck(corner, "regulator small signal", load, vtune, band, control),
                "regulator_small", corner)
    waves = read_wrdata(corner.folder / "regulator_ac.txt")
    frequency = next(iter(waves.values()))
    response = waves["path_re"] + 1j * waves["path_im"]
    noise = read_wrdata(corner.folder / "regulator_noise.txt")
    return frequency, response, next(iter(noise.values())), noise["onoise_spectrum"] ** 2


def ring_deck(corner, title, points, tag):
    """ring_regulated on a vreg source, loaded by the clock buffer and the divider, one transient
    for each point of (vreg, N, time step, stop)."""
    vdd = corner.vdd
    lines = preamble(corner, title) + [RING_OPTIONS]
    lines += level_source("en", f"{vdd:g}")
    for bit in range(3):
        lines += level_source(f"n{bit}", "dc 0")
    lines += [
        "vvreg vreg_source 0 dc 1",
        "vsense vreg_source vreg 0",
        "xring vreg vdd 0 en osc ring_regulated",
        "xdivider vdd 0 osc n0 n1 n2 fb_clk divider",
        "xbuffer vdd 0 osc clk_out clock_buffer",
        "cw_osc osc 0 8f",
        "cspine clk_out 0 200f",
        "cfb fb_clk 0 10f",
        ".ic v(xring.n1)=0",
        ".control", "set wr_singlescale", "set wr_vecnames",
    ]
    vectors = " ".join([f"v(xring.{stage})" for stage in STAGES] + ["v(osc)", "v(fb_clk)", "i(vsense)"])
    for number, (vreg, ratio, step, stop) in enumerate(points):
        lines += [f"alter vvreg dc = {vreg:.6f}"]
        lines += [f"alter vn{bit} dc = {((ratio - 8) >> bit & 1) * vdd:g}" for bit in range(3)]
        lines += [f"save {vectors}", f"tran {step:.4e} {stop:.6e} 0 {step:.4e}",
                  f"wrdata {tag}_{number}.txt {vectors}", "destroy all"]
    lines += ["rusage time", ".endc", ".end"]
    return "\n".join(lines) + "\n"


@dataclasses.dataclass
class RingPoint:
    frequency: float
    current: float
    steps_per_cycle: float
    delays: np.ndarray


def ring_point(path, vreg, vdd, start, step, ratio):
    """Frequency from every stage's periods after start, the mean supply current over whole cycles of
    n1, and the divider's delays near N times the reference. The stages swing to vreg, osc to vdd."""
    waves = read_wrdata(path)
    level = vreg / 2
    rises = crossings(waves["time"], waves["v(xring.n1)"], level, "rise")
    if len(rises) > SETTLED_RISES:
        start = max(start, rises[SETTLED_RISES - 1])
    periods = fit.stage_periods(waves["time"], [waves[f"v(xring.{stage})"] for stage in STAGES], level)
    periods = periods[periods[:, 0] >= start]
    if len(periods) < 2 * len(STAGES):
        raise SimulationError(f"fit: the ring ran {len(periods)} periods in {path.name}")
    frequency = 1 / np.mean(periods[:, 1] - periods[:, 0])
    rises = rises[rises >= start]
    inside = (waves["time"] >= rises[0]) & (waves["time"] <= rises[-1])
    current = np.trapezoid(waves["i(vsense)"][inside], waves["time"][inside]) / (rises[-1] - rises[0])
    osc = crossings(waves["time"], waves["v(osc)"], vdd / 2, "rise")
    fb = crossings(waves["time"], waves["v(fb_clk)"], vdd / 2, "rise")
    delays = fit.divider_delays(osc, fb, ratio * REFERENCE_HZ, start)
    return RingPoint(float(frequency), float(current), 1 / (step * frequency), delays)


def ring_top(corner, high, log):
    """The ring at the top of its vreg span, at a fine step."""
    tag = "ring_top"
    top_point = (high, 14, ENDS_STEP_S, ENDS_STOP_S)
    run_ngspice(ring_deck(corner, f"regulated ring at {high:.3f} V", [top_point], tag), tag, corner)
    top = ring_point(corner.folder / f"{tag}_0.txt", high, corner.vdd, ENDS_FROM_S, ENDS_STEP_S, 14)
    if top.frequency * ENDS_STOP_S < 2 * (SETTLED_RISES + RING_CYCLES) / 3:
        raise SimulationError(f"fit: the regulated ring ran only {top.frequency / 1e6:.1f} MHz at {high:.3f} V")
    log.append(f"ring top: {top.frequency / 1e6:.1f} MHz at {high:.3f} V")
    return top


def ring_curve(corner, low, high, top, log):
    """The ring's frequency and supply current on vreg points from low to high, and the divider's
    delay at N = 8 and 14, from the top point that ring_top() ran at high.

    Two chains run down the points in turn, since the ring slows steeply towards its threshold and
    no line through the ends foretells it. Each point takes its time step from the point above it,
    which runs faster, and its length from the slope of log f against vreg of the two points above
    it, over a margin."""

    count = max(RING_RUNS + 1, math.ceil((high - low) / VREG_STEP_V - 1e-9) + 1)
    vreg = np.linspace(low, high, count)

    def run_point(index, upper_hz, estimate_hz, stretch=1.0):
        lower = estimate_hz / ESTIMATE_MARGIN
        step = 1 / (fit.STEPS_PER_CYCLE * upper_hz * 1.02)
        stop = stretch * (SETTLED_RISES + RING_CYCLES) / lower
        ratio = fit.choose_ratio(lower, upper_hz)
        name = f"ring_point_{index}"
        run_ngspice(ring_deck(corner, f"regulated ring at {vreg[index]:.3f} V", [(vreg[index], ratio, step, stop)],
                              name), name, corner)
        return ratio, ring_point(corner.folder / f"{name}_0.txt", vreg[index], corner.vdd, 0.0, step, ratio)

    def chain(first):
        known = [(high, top.frequency)]
        found = {}
        for index in range(first, -1, -RING_RUNS):
            upper_v, upper_hz = known[-1]
            if len(known) > 1:
                slope = math.log(known[-2][1] / upper_hz) / (known[-2][0] - upper_v)
                estimate = upper_hz * math.exp(slope * (vreg[index] - upper_v))
            else:
                estimate = upper_hz * 0.8
            try:
                found[index] = run_point(index, upper_hz, estimate)
            except SimulationError:
                found[index] = run_point(index, upper_hz, estimate, stretch=3.0)
            known.append((vreg[index], found[index][1].frequency))
        return found

    found = {count - 1: (14, top)}
    with concurrent.futures.ThreadPoolExecutor(RING_RUNS) as pool:
        for result in pool.map(chain, range(count - 2, count - 2 - RING_RUNS, -1)):
            found |= result
    used = [found[k][0] for k in range(count)]
    results = [found[k][1] for k in range(count)]
    coarse = [k for k, point in enumerate(results) if point.steps_per_cycle < fit.STEPS_PER_CYCLE]
    if coarse:
        raise SimulationError(f"fit: the regulated ring at {vreg[coarse[0]]:.3f} V ran at "
                              f"{results[coarse[0]].steps_per_cycle:.0f} steps a cycle")
    frequency = np.array([point.frequency for point in results])
    if np.any(np.diff(frequency) <= 0):
        raise SimulationError("fit: the regulated ring does not speed up with vreg everywhere")
    delays = {}
    for ratio in fit.DIVIDER_RATIOS:
        values = np.concatenate([point.delays for point, chosen in zip(results, used) if chosen == ratio] + [[]])
        if not len(values):
            raise SimulationError(f"fit: no divider edge was seen near N = {ratio}")
        delays[ratio] = float(np.mean(values))
        log.append(f"divider delay at N = {ratio}: {delays[ratio] * 1e12:.1f} ps, {len(values)} edges")
    current = np.array([point.current for point in results])
    log.append("ring on vreg: " + ", ".join(f"{v:.3f} V {f / 1e6:.1f} MHz {i * 1e3:.3f} mA"
                                            for v, f, i in zip(vreg, frequency, current)))
    return vreg, frequency, current, delays


def check_deck(corner, band, vtune, stop, step):
    """ring_vco_regulated, regulator and ring together, at one band and vtune with hold low."""
    vdd = corner.vdd
    lines = preamble(corner, "regulated ring against its composition") + [f".include {WRAPPER}", CHECK_OPTIONS]
    lines += bias_lines() + level_source("en", f"{vdd:g}") + level_source("hold", 0)
    for bit, level in enumerate(band_levels(band, vdd)):
        lines += level_source(f"band{bit}", f"dc {level:g}")
    for bit in range(3):
        lines += level_source(f"n{bit}", f"dc {(6 >> bit & 1) * vdd:g}")
    lines += [
        f"vtune tune_source 0 dc {vtune:.6f}",
        "rtune tune_source vtune 200",
        "xring vdd 0 vtune band0 band1 band2 band3 ibias en hold osc ring_vco_regulated",
        "xdivider vdd 0 osc n0 n1 n2 fb_clk divider",
        "xbuffer vdd 0 osc clk_out clock_buffer",
        "cw_osc osc 0 8f",
        "cspine clk_out 0 200f",
        "cfb fb_clk 0 10f",
        ".ic v(xring.xring.n1)=0",
    ]
    vectors = " ".join([f"v(xring.xring.{stage})" for stage in STAGES] + ["v(xring.vreg)"])
    lines += [".control", "set wr_singlescale", "set wr_vecnames", f"save {vectors}",
              f"tran {step:.4e} {stop:.6e} 0 {step:.4e}", f"wrdata check.txt {vectors}", "rusage time",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def composition_check(corner, band, vtune, expected_hz):
    """Frequency and vreg of regulator and ring together after the regulator has taken up the ring's
    current."""
    step = 1 / (fit.STEPS_PER_CYCLE * expected_hz * ESTIMATE_MARGIN)
    stop = CHECK_SETTLE_S + CHECK_CYCLES * ESTIMATE_MARGIN / expected_hz
    run_ngspice(check_deck(corner, band, vtune, stop, step), "check", corner)
    waves = read_wrdata(corner.folder / "check.txt")
    settled = waves["time"] >= CHECK_SETTLE_S
    vreg = float(np.mean(waves["v(xring.vreg)"][settled]))
    periods = fit.stage_periods(waves["time"], [waves[f"v(xring.xring.{stage})"] for stage in STAGES], vreg / 2)
    periods = periods[periods[:, 0] >= CHECK_SETTLE_S]
    if len(periods) < 2 * len(STAGES):
        raise SimulationError(f"fit: regulator and ring together ran {len(periods)} periods")
    frequency = 1 / np.mean(periods[:, 1] - periods[:, 0])
    return float(frequency), vreg


# whole corner

@dataclasses.dataclass
class Regulator:
    band: int
    vtune: float
    frequency_hz: float
    fine_gain: float
    path: TunePath
    dac_step_v: float
    s_hz_per_v: float
    noise_frequency: np.ndarray
    noise_v2: np.ndarray
    check_hz: float
    check_error: float
    vreg_v: float
    check_vreg_v: float
    load_ohm: float
    load_v: float

    def figures(self):
        return {
            "fine_gain": self.fine_gain,
            "vtune_path_db": 20 * math.log10(abs(self.path(PATH_HZ))),
            "vtune_path_deg": math.degrees(np.angle(self.path(PATH_HZ))),
            "dac_step_mv": self.dac_step_v * 1e3,
            "fine_gain_per_dac_step": self.fine_gain / self.dac_step_v,
            "s_ghz_v": self.s_hz_per_v / 1e9,
            "band_700": self.band,
            "vtune_700": self.vtune,
            "vreg_700": self.vreg_v,
            "composition_check_mhz": self.check_hz / 1e6,
            "composition_table_mhz": self.frequency_hz / 1e6,
            "composition_error_pct": self.check_error * 100,
            "composition_vreg_error_mv": (self.check_vreg_v - self.vreg_v) * 1e3,
        }


def measure(corner, target_hz=700e6):
    """Every block of the regulated variant at the corner, as the fit file's values, and the
    regulator's figures. Also writes fit_log.txt in the folder."""
    from model import jitter

    corner.folder.mkdir(parents=True, exist_ok=True)
    log = [f"corner {corner.name}, {corner.temp:g} C, {corner.vdd:g} V, regulated variant"]
    values = {"corner": corner.name, "temp_c": corner.temp, "vdd_v": corner.vdd, "reference_hz": REFERENCE_HZ,
              "window_low_v": fit.WINDOW_MARGIN_V, "window_high_v": corner.vdd - fit.WINDOW_MARGIN_V}
    grid = fit.span_grid(corner.vdd, fit.VTUNE_STEP_V)
    grid = grid[fit.window_span(grid, corner.vdd)]
    started = time.perf_counter()

    def timed(name, step):
        begun = time.perf_counter()
        result = step()
        log.append(f"{name} took {time.perf_counter() - begun:.1f} s")
        return result

    def span():
        guess = vreg_table(corner, grid, (GUESS_LOAD_OHM, 0.0), "vreg_guess")
        low = math.floor((guess.min() - VREG_MARGIN_V) * 100) / 100
        high = math.ceil((guess.max() + VREG_MARGIN_V) * 100) / 100
        log.append(f"vreg with the guessed load: {guess.min():.3f} to {guess.max():.3f} V")
        return low, high, ring_top(corner, high, log)

    # the blocks shared with the bare variant go beside the span's runs, then the ring's two chains,
    # so that at most two ngspice runs go at a time
    steps = [
        ("pump", lambda: fit.pump_table(corner, log, "ring_vco_regulated")),
        ("detector", lambda: fit.pfd_timing(corner, log, "ring_vco_regulated")),
        ("filter", lambda: fit.filter_elements(corner, log, "ring_vco_regulated")),
        ("precharge", lambda: fit.precharge(corner, log)),
        ("bias", lambda: fit.bias_start(corner, log, "ring_vco_regulated")),
    ]
    with concurrent.futures.ThreadPoolExecutor(1) as side:
        span_future = side.submit(timed, "vreg span and ring top", span)
        results = {name: timed(name, step) for name, step in steps}
        low, high, top = span_future.result()
    ring_vreg, ring_hz, ring_a, delays = timed("ring on vreg", lambda: ring_curve(corner, low, high, top, log))
    load = load_line(ring_vreg, ring_a)
    log.append(f"ring load line: {load[0]:.0f} ohm to {load[1]:.3f} V")
    table = timed("vreg table", lambda: vreg_table(corner, grid, load, "vreg"))

    if table.min() < ring_vreg[0] or table.max() > ring_vreg[-1]:
        raise SimulationError(f"fit: vreg reaches {table.min():.3f} to {table.max():.3f} V, the ring was run "
                              f"from {ring_vreg[0]:.3f} to {ring_vreg[-1]:.3f} V")
    vco = compose(table, ring_vreg, ring_hz)
    values["vctrl"], values["up"], values["down"] = results["pump"]
    values["pfd_delay_s"], values["reset_delay_s"] = results["detector"]
    values |= results["filter"]
    values["precharge_v"], values["precharge_ohm"] = results["precharge"]
    values["bias_start_s"] = results["bias"]
    values["vtune"], values["vco"] = grid, vco
    values["divider_delay_s"] = float(np.mean(list(delays.values())))

    # at the band the controller would choose for 700 MHz
    point = jitter.operating_point(values, corner.vdd, target_hz)
    vreg = float(np.interp(point.vtune, grid, table[point.band]))
    s_hz_per_v = float(hermite(ring_vreg, ring_hz, pchip(ring_vreg, ring_hz), [vreg + 1e-4])[0]
                       - hermite(ring_vreg, ring_hz, pchip(ring_vreg, ring_hz), [vreg - 1e-4])[0]) / 2e-4
    with concurrent.futures.ThreadPoolExecutor(2) as pool:
        small = pool.submit(timed, "regulator small signal", lambda: small_signal(corner, load, point.band, point.vtune))
        check = pool.submit(timed, "composition check", lambda: composition_check(corner, point.band, point.vtune, target_hz))
        frequency, response, noise_frequency, noise_v2 = small.result()
        check_hz, check_vreg = check.result()

    fine_gain = slope_at(grid, table[point.band], point.vtune)
    path = TunePath(frequency, response, fine_gain)
    step, bands = dac_step(table, grid, corner.vdd)
    at = path(PATH_HZ)
    log.append(f"vtune path: dc slope {fine_gain:.4f}, {abs(response[0]):.4f} at {frequency[0]:g} Hz, "
               f"{20 * np.log10(abs(at)):+.2f} dB and {np.degrees(np.angle(at)):+.1f} deg at {PATH_HZ / 1e6:g} MHz; "
               f"DAC step {step * 1e3:.1f} mV over {bands} steps")
    regulator = Regulator(point.band, point.vtune, point.frequency, fine_gain, path, step, s_hz_per_v,
                          noise_frequency, noise_v2, check_hz, check_hz / point.frequency - 1, vreg, check_vreg, *load)
    log.append("composition check: " + ", ".join(f"{key} {value:.4g}" for key, value in regulator.figures().items()))
    log.append(f"measure took {time.perf_counter() - started:.1f} s")
    (corner.folder / "fit_log.txt").write_text("\n".join(log) + "\n")
    return values, regulator
