import argparse
import concurrent.futures
import dataclasses
import math
import pathlib
import sys
import time

import numpy as np

from benches.measure import crossings, read_wrdata
from benches.spice import ROOT, Corner, SimulationError, analysis_seconds, preamble, run_ngspice

REFERENCE_HZ = 50e6
EDGE_S = 100e-12
BANDS = 16
CODES = 16
SCALARS = ("corner", "temp_c", "vdd_v", "reference_hz", "pfd_delay_s", "reset_delay_s", "divider_delay_s",
           "r1_ohm", "c1_f", "c2_f", "r3_ohm", "c3_f", "precharge_v", "precharge_ohm", "bias_start_s",
           "window_low_v", "window_high_v")

# grids and the pump's compliance window
GRID_MARGIN_V = 0.3
VTUNE_STEP_V = 0.1
VCTRL_STEP_V = 0.2
WINDOW_MARGIN_V = 0.5

# ring table schedule. Each point runs alone from its own operating point with the band held, since
# on the drawn ring a band change took over 5 ns to settle (the select lines' drivers, tt and -40 C).
STEPS_PER_CYCLE = 50
# a kicked point's frequency after 1.5 cycles lies within the spread that a 1% change of the time
# step gives (ss, 125 C and ff, -40 C), while after one cycle it still runs slow
STARTUP_CYCLES = 1.5
WINDOW_CYCLES = 1.2
ESTIMATE_MARGIN = 1.3
OBSERVED_MARGIN = 1.05
# the estimates lie within 1% above the ring and up to 12% below it (tt and ff, -40 C), so the
# window allows a slower ring by less than the time step allows a faster one
SLOW_MARGIN = 1.05
# the runs nearest each divider target run this many cycles, so that its delay is seen. 16 cycles
# hold at least one fb edge at N = 14 and moved the mean delay by under 0.4 ps against 32.
DIVIDER_CYCLES = 16
DIVIDER_POINTS = 2
MAXIMUM_TIERS = 8
# the points of a tier are shared among this many ngspice runs at once, because the table takes
# most of the model bench's time and the bench is rerun at six conditions on two cores by a fault
TIER_RUNS = 3
MAXIMUM_ATTEMPTS = 3
STAGES = ("n1", "n2", "n3", "n4", "n5")
KICK_NODE = "xring.n1"

# ramps of bands 0 and 15 that seed the schedule
PROBE_BANDS = (15, 0)
PROBE_HIGH_HZ = (1.8e9, 0.55e9)
PROBE_START_S = (2.5e-9, 6e-9)
PROBE_RAMP_S = (12e-9, 30e-9)
PROBE_STEPS_PER_CYCLE = 25
PROBE_LAG_S = 1.5e-9

# divider delay, taken where the ring runs within this share of N times the reference
DIVIDER_RATIOS = (8, 14)
DIVIDER_TOLERANCE = 0.3

# bias start-up
BIAS_STOP_S = 4e-6
BIAS_PD_FALL_S = 10e-9
BIAS_TOLERANCE = 0.02

# pfd cases: fb against ref in each reference cycle, the first one a warm-up
PFD_OFFSETS_S = (0.0, 0.5e-9, -0.5e-9, 0.0)

# filter fit, with the precharge probe current
AC_POINTS_PER_DECADE = 20
AC_START_HZ = 1e4
AC_STOP_HZ = 1e8
FIT_TOLERANCE = 0.03
PROBE_CURRENT_A = 2e-6
# the regulator's input on vtune is no capacitance above about 10 MHz, near its own loop's
# crossover, so with it as the load v(vtune) is checked up to there, three times the loop's
# highest allowed bandwidth
TUNE_CHECK_HZ = {"ring_vco": math.inf, "ring_vco_regulated": 10e6}

NFET = "sky130_fd_pr__nfet_01v8"

# the regulated variant's drop-in has ring_vco's ports but is no cell, so its file is included here
RING_FILES = {"ring_vco": [], "ring_vco_regulated": [ROOT / "ip" / "ring_vco_regulated.spice"]}
RING_CORES = {"ring_vco": "pll_core", "ring_vco_regulated": "pll_core_regulated"}


def pump_cell(ring="ring_vco", folder=ROOT / "ip"):
    """The charge pump as the core that holds the ring instantiates it, its parameters included, so
    that a fit measures the pump of that core."""
    if ring not in RING_CORES:
        raise ValueError(f"fit: no ring {ring!r}")
    path = pathlib.Path(folder) / f"{RING_CORES[ring]}.spice"
    instances = [line.split() for line in path.read_text().splitlines() if line.split()[:1] == ["xpump"]]
    if len(instances) != 1 or "charge_pump" not in instances[0]:
        raise ValueError(f"fit: {path} has no single xpump instance of charge_pump")
    words = instances[0]
    parameters = words[words.index("charge_pump") + 1:]
    if any("=" not in word for word in parameters):
        raise ValueError(f"fit: the xpump instance of {path} ends with {' '.join(parameters)!r}, not parameters")
    return " ".join(["charge_pump"] + parameters)


# fit file

class AbsentBand(LookupError):
    pass


class BandRows:
    """The vco rows of a fit that measured only some bands. A lookup of any other band raises
    AbsentBand, and so does turning the rows into a whole table."""

    def __init__(self, rows):
        self.rows = {}
        for band, row in sorted(rows.items()):
            if not (isinstance(band, (int, np.integer)) and 0 <= band < BANDS):
                raise ValueError(f"vco band {band!r} is outside 0 to {BANDS - 1}")
            self.rows[int(band)] = np.asarray(row, dtype=float)
        if not self.rows:
            raise ValueError("a vco table needs at least one band")

    @property
    def bands(self):
        return tuple(self.rows)

    def __contains__(self, band):
        return band in self.rows

    def __getitem__(self, band):
        if isinstance(band, (int, np.integer)) and int(band) in self.rows:
            return self.rows[int(band)]
        raise AbsentBand(f"fit: band {band!r} was not measured, the table holds bands "
                         f"{', '.join(map(str, self.bands))}")

    def __array__(self, dtype=None, copy=None):
        raise AbsentBand(f"fit: the table holds bands {', '.join(map(str, self.bands))} only, not all {BANDS}")


def write_fit(values, path, comment=None):
    """Write a fit file. values holds every scalar key and the tables vtune, vco, vctrl, up and down as
    read_fit returns them; comment, if given, becomes the leading comment lines. vco is either a table
    of every band or a BandRows (or a dict of band to row), whose bands the file then declares."""
    vtune, vco, bands = _grid_and_table(values, "vtune", "vco")
    vctrl, up, _ = _grid_and_table(values, "vctrl", "up")
    _, down, _ = _grid_and_table(values, "vctrl", "down")
    lines = [f"# {line}".rstrip() for line in comment.splitlines()] if comment else []
    for key in SCALARS:
        if key not in values:
            raise ValueError(f"fit value {key} is missing")
        if key == "corner":
            name = str(values[key])
            if not name or len(name.split()) != 1 or name.startswith("#"):
                raise ValueError(f"corner name {name!r} is not one word")
            lines.append(f"corner {name}")
        else:
            lines.append(f"{key} {_finite(values[key], key):.7g}")
    if np.any(vco <= 0):
        raise ValueError("vco frequencies must be positive")
    if np.any(up < 0) or np.any(down < 0):
        raise ValueError("pump currents must not be negative")
    if isinstance(values["vco"], (BandRows, dict)):
        lines += [f"vco_band {band}" for band in bands]
    for row, band in enumerate(bands):
        lines += [f"vco {band} {v:.6g} {f:.7g}" for v, f in zip(vtune, vco[row])]
    for code in range(CODES):
        lines += [f"pump {code} {v:.6g} {i:.6g} {j:.6g}" for v, i, j in zip(vctrl, up[code], down[code])]
    pathlib.Path(path).write_text("\n".join(lines) + "\n", encoding="utf-8")


def read_fit(path):
    """Read a fit file into a dict: the scalar keys (corner as a string), and the tables as numpy
    arrays, vtune and vctrl grids with vco, up and down of shape (16, grid points). A file whose
    vco_band lines declare the bands it measured holds vco rows of those bands only, and its vco is
    a BandRows, which refuses any other band.

    Raises ValueError on a missing, unknown or repeated key, a field that is not a finite number, a
    band or code outside 0 to 15, a declared band without its row or a row of a band not declared,
    and a table that is ragged, off a common ascending grid or has fewer than two points a row. A
    missing file raises OSError."""
    scalars = {}
    declared = []
    rows = {"vco": {}, "pump": {}}
    widths = {"vco": 3, "pump": 4}
    with open(path, encoding="utf-8") as stream:
        for number, line in enumerate(stream, 1):
            where = f"{path}:{number}"
            fields = line.split()
            for index, field in enumerate(fields):
                if field.startswith("#"):
                    fields = fields[:index]
                    break
            if not fields:
                continue
            key, rest = fields[0], fields[1:]
            if key in rows:
                if len(rest) != widths[key]:
                    raise ValueError(f"{where}: {key} takes {widths[key]} fields, not {len(rest)}")
                row = _code(rest[0], where)
                rows[key].setdefault(row, []).append([_number(field, where) for field in rest[1:]])
            elif key == "vco_band":
                if len(rest) != 1:
                    raise ValueError(f"{where}: vco_band takes one band, not {len(rest)} fields")
                band = _code(rest[0], where)
                if band in declared:
                    raise ValueError(f"{where}: band {band} is declared twice")
                declared.append(band)
            elif key in SCALARS:
                if key in scalars:
                    raise ValueError(f"{where}: {key} is repeated")
                if len(rest) != 1:
                    raise ValueError(f"{where}: {key} takes one value, not {len(rest)}")
                scalars[key] = rest[0] if key == "corner" else _number(rest[0], where)
            else:
                raise ValueError(f"{where}: unknown key {key!r}")

    missing = [key for key in SCALARS if key not in scalars]
    if missing:
        raise ValueError(f"{path}: missing {', '.join(missing)}")
    fit = dict(scalars)
    if declared:
        undeclared = sorted(set(rows["vco"]) - set(declared))
        if undeclared:
            raise ValueError(f"{path}: vco rows of bands {undeclared}, which no vco_band line declares")
        bands = sorted(declared)
        fit["vtune"], (vco,) = _table(rows["vco"], "vco", path, bands)
        fit["vco"] = BandRows(dict(zip(bands, vco)))
    else:
        fit["vtune"], (vco,) = _table(rows["vco"], "vco", path)
        fit["vco"] = vco
    fit["vctrl"], (fit["up"], fit["down"]) = _table(rows["pump"], "pump", path)
    if np.any(vco <= 0):
        raise ValueError(f"{path}: a vco frequency is not positive")
    if np.any(fit["up"] < 0) or np.any(fit["down"] < 0):
        raise ValueError(f"{path}: a pump current is negative")
    return fit


def _number(field, where):
    try:
        value = float(field)
    except ValueError:
        raise ValueError(f"{where}: {field!r} is not a number") from None
    if not math.isfinite(value):
        raise ValueError(f"{where}: {field!r} is not finite")
    return value


def _code(field, where):
    try:
        code = int(field)
    except ValueError:
        raise ValueError(f"{where}: {field!r} is not a band or code") from None
    if not 0 <= code < BANDS:
        raise ValueError(f"{where}: {code} is outside 0 to {BANDS - 1}")
    return code


def _table(rows, name, path, expected=range(BANDS)):
    expected = list(expected)
    if sorted(rows) != expected:
        absent = sorted(set(expected) - set(rows))
        raise ValueError(f"{path}: {name} table lacks rows {absent}")
    data = [np.array(rows[row]) for row in expected]
    grid = data[0][:, 0]
    for row, table in zip(expected, data):
        if table.shape != data[0].shape or not np.array_equal(table[:, 0], grid):
            raise ValueError(f"{path}: {name} row {row} is not on the grid of row {expected[0]}")
    if len(grid) < 2 or np.any(np.diff(grid) <= 0):
        raise ValueError(f"{path}: {name} grid must ascend with at least two points")
    columns = tuple(np.array([table[:, column] for table in data]) for column in range(1, data[0].shape[1]))
    return grid, columns


def _grid_and_table(values, grid_key, table_key):
    """The grid, the table with a row for each of its bands or codes, and those bands or codes."""
    grid = np.asarray(values[grid_key], dtype=float)
    table = values[table_key]
    rows = range(BANDS)
    if isinstance(table, (BandRows, dict)):
        table = table if isinstance(table, BandRows) else BandRows(table)
        rows = table.bands
        shapes = {np.shape(table[row]) for row in rows}
        if shapes != {(len(grid),)}:
            raise ValueError(f"{table_key} rows must each hold {len(grid)} points, not {sorted(shapes)}")
        table = np.array([table[row] for row in rows], dtype=float)
    else:
        table = np.asarray(table, dtype=float)
    if grid.ndim != 1 or len(grid) < 2 or np.any(np.diff(grid) <= 0):
        raise ValueError(f"{grid_key} must ascend with at least two points")
    if table.shape != (len(rows), len(grid)):
        raise ValueError(f"{table_key} must have shape ({len(rows)}, {len(grid)}), not {table.shape}")
    if not (np.all(np.isfinite(grid)) and np.all(np.isfinite(table))):
        raise ValueError(f"{grid_key} and {table_key} must be finite")
    return grid, table, tuple(rows)


def _finite(value, key):
    value = float(value)
    if not math.isfinite(value):
        raise ValueError(f"fit value {key} is {value}")
    return value


# grids

def span_grid(vdd, step):
    """From 0.3 V to vdd - 0.3 V in equal steps of at most step."""
    low, high = GRID_MARGIN_V, vdd - GRID_MARGIN_V
    count = math.ceil((high - low) / step - 1e-9)
    return np.linspace(low, high, count + 1)


def window_span(grid, vdd):
    """The slice of grid from its last point at or below the tuning window's low end to its first at
    or above the high end, so that the window is read between the same points as on the whole grid."""
    low, high = WINDOW_MARGIN_V, vdd - WINDOW_MARGIN_V
    if not grid[0] <= low < high <= grid[-1]:
        raise ValueError(f"the window {low:g} to {high:g} V does not lie inside the grid {grid[0]:g} to {grid[-1]:g} V")
    start = int(np.flatnonzero(grid <= low + 1e-9)[-1])
    stop = int(np.flatnonzero(grid >= high - 1e-9)[0])
    return slice(start, stop + 1)


# waveform measurements

def stage_periods(time, waves, level):
    """Every complete period of every wave, rising to rising and falling to falling, as rows of
    (start, end)."""
    periods = []
    for wave in waves:
        for edge in ("rise", "fall"):
            edges = crossings(time, wave, level, edge)
            periods.append(np.column_stack((edges[:-1], edges[1:])))
    return np.concatenate(periods)


def window_frequencies(periods, windows):
    """Mean frequency of the periods that lie wholly inside each (start, stop) window; nan where none does."""
    result = []
    for start, stop in windows:
        inside = periods[(periods[:, 0] >= start) & (periods[:, 1] <= stop)]
        result.append(1 / np.mean(inside[:, 1] - inside[:, 0]) if len(inside) else math.nan)
    return np.array(result)


def divider_delays(osc_rises, fb_rises, target_hz, after):
    """Time from each fb rising edge back to the osc rising edge before it, where the osc period before
    that edge is within the tolerance of target_hz."""
    osc_rises = np.asarray(osc_rises, dtype=float)
    delays = []
    for edge in np.asarray(fb_rises, dtype=float):
        index = np.searchsorted(osc_rises, edge) - 1
        if edge < after or index < 1:
            continue
        frequency = 1 / (osc_rises[index] - osc_rises[index - 1])
        if abs(frequency / target_hz - 1) <= DIVIDER_TOLERANCE:
            delays.append(edge - osc_rises[index])
    return np.array(delays)


def pulse_timing(reference_rise, feedback_rise, up_rise, up_fall, down_rise, down_fall):
    """Detector timing of one reference cycle, all times of vdd/2 crossings: the delay from the earlier
    input to its own output rising, and the time both outputs are high."""
    if reference_rise <= feedback_rise:
        delay = up_rise - reference_rise
    else:
        delay = down_rise - feedback_rise
    both = min(up_fall, down_fall) - max(up_rise, down_rise)
    return delay, both


def settling_time(time, currents, start, tolerance):
    """Time after start from which every current stays within tolerance of its final value, the mean
    over the last tenth of the run. Each current is first averaged over neighbouring samples, because
    trapezoidal integration leaves an alternating error on the charge currents of the loads."""
    time = np.asarray(time, dtype=float)
    middle = (time[1:] + time[:-1]) / 2
    tail = middle >= time[0] + 0.9 * (time[-1] - time[0])
    late = start
    for current in currents:
        current = np.asarray(current, dtype=float)
        smooth = (current[1:] + current[:-1]) / 2
        final = np.mean(smooth[tail])
        if final == 0:
            raise ValueError("a bias output ends at zero current")
        outside = np.flatnonzero(np.abs(smooth / final - 1) > tolerance)
        if len(outside) and middle[outside[-1]] >= middle[tail][0]:
            raise ValueError("a bias output is still moving in the last tenth of the run")
        if len(outside):
            late = max(late, middle[outside[-1] + 1])
    return late - start


def fit_filter(frequency, z, tune_check_hz=math.inf):
    """Loop filter elements from its two-port impedance, z[k] = [[v(vctrl), v(vtune)] for a unit
    current into vctrl, [v(vctrl), v(vtune)] for a unit current into vtune] at frequency[k].

    The network is C2 from vctrl to ground, R1 and C1 in series beside it, and R3 from vctrl to vtune
    with C3 from vtune to ground. R3 comes from the transfer admittance, C3 from what remains at vtune,
    and R1, C1 and C2 from a least-squares fit of the vctrl admittance over R1 C1, which leaves C1 and
    C2 linear. Returns r1_ohm, c1_f, c2_f, r3_ohm, c3_f and error, the largest relative error of the
    fitted network's v(vctrl) and of its v(vtune) up to tune_check_hz, for a current into vctrl, and
    tune_error, that of v(vtune) over the whole sweep."""
    frequency = np.asarray(frequency, dtype=float)
    z = np.asarray(z, dtype=complex)
    if frequency.ndim != 1 or z.shape != (len(frequency), 2, 2) or len(frequency) < 4:
        raise ValueError("need at least four frequencies, each with a 2 x 2 impedance")
    omega = 2 * np.pi * frequency
    y = np.linalg.inv(np.swapaxes(z, 1, 2))

    conductance = -np.mean(y[:, 0, 1].real)
    if conductance <= 0:
        raise ValueError("the transfer admittance gives no positive R3")
    c3 = np.sum(omega * (y[:, 1, 1].imag)) / np.sum(omega ** 2)
    rest = y[:, 0, 0] - conductance

    def solve(tau):
        columns = np.column_stack((1j * omega / (1 + 1j * omega * tau), 1j * omega))
        design = np.concatenate((columns.real, columns.imag))
        target = np.concatenate((rest.real, rest.imag))
        weights = 1 / np.concatenate((np.abs(rest), np.abs(rest)))
        solution, *_ = np.linalg.lstsq(design * weights[:, None], target * weights, rcond=None)
        residual = np.sum(((design @ solution - target) * weights) ** 2)
        return residual, solution

    # golden-section search over log R1 C1, bracketed by the sweep
    low, high = math.log(0.1 / omega[-1]), math.log(10 / omega[0])
    golden = (math.sqrt(5) - 1) / 2
    for _ in range(100):
        left = high - golden * (high - low)
        right = low + golden * (high - low)
        if solve(math.exp(left))[0] < solve(math.exp(right))[0]:
            high = right
        else:
            low = left
    tau = math.exp((low + high) / 2)
    c1, c2 = solve(tau)[1]
    if min(c1, c2, c3) <= 0:
        raise ValueError(f"the filter fit gave a capacitance that is not positive ({c1}, {c2}, {c3})")
    values = {"r1_ohm": tau / c1, "c1_f": c1, "c2_f": c2, "r3_ohm": 1 / conductance, "c3_f": c3}

    model = filter_impedance(frequency, **values)
    tune = np.abs(model[1] / z[:, 0, 1] - 1)
    checked = frequency <= tune_check_hz
    if not checked.any():
        raise ValueError(f"no frequency of the sweep lies at or below {tune_check_hz:g} Hz")
    error = max(np.max(np.abs(model[0] / z[:, 0, 0] - 1)), np.max(tune[checked]))
    return values | {"error": float(error), "tune_error": float(np.max(tune))}


def filter_impedance(frequency, r1_ohm, c1_f, c2_f, r3_ohm, c3_f):
    """v(vctrl) and v(vtune) for a unit current into vctrl."""
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    tune = 1 / (1 + s * r3_ohm * c3_f)
    admittance = s * c2_f + s * c1_f / (1 + s * r1_ohm * c1_f) + s * c3_f * tune
    control = 1 / admittance
    return control, control * tune


# ring table

@dataclasses.dataclass
class Transient:
    band: int
    index: int
    ratio: int
    tmax: float
    measure_from: float
    stop: float


def point_run(band, index, estimate, margin, cycles, ratio=None):
    """A run of one point: its time step good for margin times the estimate, its window from
    STARTUP_CYCLES to STARTUP_CYCLES + cycles of the estimate over the smaller of margin and
    SLOW_MARGIN. N is the given ratio, or else chosen for the estimate within margin either way."""
    high = estimate * margin
    low = estimate / min(margin, SLOW_MARGIN)
    measure_from = STARTUP_CYCLES / low
    if ratio is None:
        ratio = choose_ratio(estimate / margin, high)
    return Transient(band, index, ratio, 1 / (STEPS_PER_CYCLE * high), measure_from, measure_from + cycles / low)


def level_source(name, value):
    return [f"v{name} {name}_source 0 {value}", f"r{name} {name}_source {name} 200"]


def ring_deck(corner, title, runs, tag, voltages=None):
    """The ring, loaded as in the loop and fed by the bias cell, through a list of runs. Each run gives
    vtune, N, the band sources' PWL points, the stop time and the time step, and writes TAG_K.txt.
    With voltages, a .nodeset of them guides each operating point; without, a first 2 ps run writes
    every node voltage to TAG_op.txt."""
    vdd = corner.vdd
    lines = preamble(corner, title) + [".option method=trap klu"]
    lines += level_source("pd", 0)
    lines += [
        "xbias vdd 0 pd ibias_cp ibias_vco ibias_amp bias",
        # the pump's reference stands as a diode, since it takes no part in the ring's frequency
        f"xpump_load ibias_cp ibias_cp 0 0 {NFET} w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58",
        "cw_ibias_cp ibias_cp 0 10f",
        "cw_ibias_vco ibias_vco 0 10f",
    ]
    lines += level_source("vco_en", f"{vdd:g}")
    # hold high drives the band lines directly, so that a band change settles within a period. Static
    # runs with hold low, the lines filtered, came within 0.08% at tt and 25 C (bands 4 and 12).
    lines += level_source("hold", f"{vdd:g}")
    for bit in range(4):
        lines += level_source(f"band{bit}", "pwl(0 0 1 0)")
    for bit in range(3):
        lines += level_source(f"n{bit}", "dc 0")
    lines += level_source("vtune", "pwl(0 0 1 0)")
    lines += [
        "xring vdd 0 vtune band0 band1 band2 band3 ibias_vco vco_en hold osc ring_vco",
        "xdivider vdd 0 osc n0 n1 n2 fb_clk divider",
        "xbuffer vdd 0 osc clk_out clock_buffer",
        "cw_osc osc 0 8f",
        "cspine clk_out 0 200f",
        "cfb fb_clk 0 10f",
        f".ic v({KICK_NODE})=0",
    ]
    # the nodeset leaves out every node that a level source sets, since the probe's band and vtune
    # would fight the point's own and leave Newton far from its solution
    if voltages:
        levels = [line.split() for line in lines if line.startswith("r")]
        driven = {line.split()[1] for line in lines if line.startswith("v")} | {KICK_NODE}
        driven |= {words[2] for words in levels if words[0] == f"r{words[2]}"}
        lines += nodeset_lines({name: value for name, value in voltages.items() if name not in driven})
    vectors = " ".join([f"v(xring.{stage})" for stage in STAGES] + ["v(osc)", "v(fb_clk)"])
    lines += [".control", "set wr_singlescale", "set wr_vecnames"]
    for number, (vtune, ratio, bands, stop, tmax) in enumerate(runs):
        lines += [f"alter @vvtune[pwl] = [ {vtune} ]"]
        lines += [f"alter @vband{bit}[pwl] = [ {points} ]" for bit, points in enumerate(bands)]
        lines += [f"alter vn{bit} dc = {((ratio - 8) >> bit & 1) * vdd:g}" for bit in range(3)]
        if number == 0 and not voltages:
            lines += ["tran 1e-12 2e-12", f"wrdata {tag}_op.txt all", "destroy all"]
        lines += [
            f"save {vectors}",
            f"tran {tmax:.4e} {stop:.6e} 0 {tmax:.4e}",
            f"wrdata {tag}_{number}.txt {vectors}",
            "destroy all",
        ]
    lines += ["rusage time", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def nodeset_lines(voltages, per_line=10):
    names = list(voltages)
    return [".nodeset " + " ".join(f"v({name})={voltages[name]:.6g}" for name in names[start:start + per_line])
            for start in range(0, len(names), per_line)]


def read_operating_point(path):
    """Node voltages at the first time point of a wrdata file of all vectors. Device nodes and branch
    currents (m.x1.m1#body, vdd#branch, i(v1)) and the time vector are left out. Magic's names for
    unlabelled nets end in # (xring.a_100_33782#), and these are kept, because without them the
    extracted ring's operating point at ff and -40 C converges only by gmin stepping."""
    with open(path, encoding="ascii") as stream:
        names = stream.readline().split()
        values = stream.readline().split()
    if len(names) < 2 or len(names) != len(values):
        raise SimulationError(f"fit: {path} holds no operating point")
    return {name: float(value) for name, value in zip(names[1:], values[1:])
            if "#" not in name.rstrip("#") and "(" not in name and name != "time"}


def band_sources(band, vdd, stop):
    """PWL points of the four band lines held at one band."""
    levels = [(band >> bit & 1) * vdd for bit in range(4)]
    return [f"0 {level:g} {stop:.6e} {level:g}" for level in levels]


def transient_sources(corner, transient, grid):
    """vtune, N, band PWL points, stop time and time step of a transient, as ring_deck takes them."""
    stop = transient.stop
    bands = band_sources(transient.band, corner.vdd, stop)
    vtune = f"0 {grid[transient.index]:.6g} {stop:.6e} {grid[transient.index]:.6g}"
    return vtune, transient.ratio, bands, stop, transient.tmax


def probe(corner, grid):
    """Bands 0 and 15 each down a vtune ramp at a coarse step, for the schedule's first estimates. Each
    period is placed at the vtune of its middle, taken PROBE_LAG_S earlier because the ring lags."""
    runs = []
    for band, high, start, ramp in zip(PROBE_BANDS, PROBE_HIGH_HZ, PROBE_START_S, PROBE_RAMP_S):
        stop = start + ramp
        vtune = f"0 {grid[-1]:.6g} {start:.6e} {grid[-1]:.6g} {stop:.6e} {grid[0]:.6g}"
        bands = band_sources(band, corner.vdd, stop)
        runs.append((vtune, 8, bands, stop, 1 / (PROBE_STEPS_PER_CYCLE * high)))
    text = run_ngspice(ring_deck(corner, "ring probe", runs, "ring_probe"), "ring_probe", corner)
    voltages = read_operating_point(corner.folder / "ring_probe_op.txt")

    curves = []
    for number, (vtune, *_) in enumerate(runs):
        waves = read_wrdata(corner.folder / f"ring_probe_{number}.txt")
        times = [float(field) for field in vtune.split()[0::2]]
        periods = stage_periods(waves["time"], [waves[f"v(xring.{stage})"] for stage in STAGES], corner.vdd / 2)
        periods = periods[periods[:, 0] > times[1] / 2]
        middle = periods.mean(axis=1) - PROBE_LAG_S
        ramp = np.interp(middle, times, [grid[-1], grid[-1], grid[0]])
        curves.append(probe_curve(grid, ramp, 1 / (periods[:, 1] - periods[:, 0])))
    return curves[0], curves[1], voltages, analysis_seconds(text)


def probe_curve(grid, vtune, frequency):
    """Mean frequency of the samples within half a grid step of each grid point, interpolated where a
    point has none."""
    half = (grid[1] - grid[0]) / 2
    means = np.array([np.mean(frequency[np.abs(vtune - v) <= half]) if np.any(np.abs(vtune - v) <= half)
                      else math.nan for v in grid])
    known = np.isfinite(means)
    if np.count_nonzero(known) < 2:
        raise SimulationError("fit: a band probe gave too few periods")
    return np.interp(grid, grid[known], means[known])


def interpolate(measured, band0, band15):
    """Estimates of every point: measured where it is, otherwise along the band between the nearest
    known bands at the same vtune, where the probes stand for bands 0 and 15 until those are measured."""
    bands = np.arange(BANDS)
    result = np.empty_like(measured)
    for index in range(measured.shape[1]):
        known = measured[:, index].copy()
        if not math.isfinite(known[0]):
            known[0] = band0[index]
        if not math.isfinite(known[-1]):
            known[-1] = band15[index]
        have = np.isfinite(known)
        result[:, index] = np.interp(bands, bands[have], known[have])
    return result


def choose_ratio(floor, top):
    """N = 14 or 8, whichever target's tolerance band overlaps the run's range more, so that the divider
    delay is seen at both."""
    def overlap(ratio):
        target = ratio * REFERENCE_HZ
        low, high = target * (1 - DIVIDER_TOLERANCE), target * (1 + DIVIDER_TOLERANCE)
        return max(0.0, min(high, top) - max(low, floor))
    return max(DIVIDER_RATIOS, key=lambda ratio: (overlap(ratio), -ratio))


def tier(estimates, margins, remaining, divider_wanted):
    """One run for every point left. For each ratio in divider_wanted, the DIVIDER_POINTS points left
    nearest its target run DIVIDER_CYCLES."""
    long_points = set()
    left = [(int(band), int(index)) for band, index in np.argwhere(remaining)]
    for ratio in divider_wanted:
        distance = [abs(estimates[band, index] / (ratio * REFERENCE_HZ) - 1) for band, index in left]
        long_points |= {left[k] for k in np.argsort(distance, kind="stable")[:DIVIDER_POINTS]}
    return [point_run(band, index, estimates[band, index], margins[band, index],
                      DIVIDER_CYCLES if (band, index) in long_points else WINDOW_CYCLES)
            for band, index in left]


def split_tier(transients, parts=TIER_RUNS):
    """The tier's points dealt in turn to at most parts runs, so that each run holds every band."""
    return [chunk for chunk in (transients[start::parts] for start in range(parts)) if chunk]


def run_parts(corner, title, tag, parts, grid, voltages):
    """Each part of a tier in an ngspice of its own, side by side; returns their analysis seconds
    added up."""
    def one(numbered):
        part, chunk = numbered
        runs = [transient_sources(corner, transient, grid) for transient in chunk]
        name = f"{tag}_{part}"
        return analysis_seconds(run_ngspice(ring_deck(corner, f"{title}, run {part}", runs, name, voltages), name, corner))

    with concurrent.futures.ThreadPoolExecutor(len(parts)) as pool:
        return sum(pool.map(one, enumerate(parts)))


def ring_table(corner, log):
    """The ring's frequency for every band on the vtune grid over the tuning window, and the divider
    delay at N = 8 and 14.

    Ramps of bands 0 and 15 seed estimates of every point. Each tier then runs every point left alone,
    from its operating point, at 50 time steps a period of the estimate's upper margin, and times every
    period of the five stage nodes inside its window. A point whose window held no whole period, or
    which ran faster than its time step allows, is tried again in a later tier, and the estimates of
    the rest follow the measured bands."""
    grid = span_grid(corner.vdd, VTUNE_STEP_V)
    band15, band0, voltages, seconds = probe(corner, grid)
    log.append(f"ring probe: band 0 from {band0[0] / 1e6:.1f} to {band0[-1] / 1e6:.1f} MHz, "
               f"band 15 from {band15[0] / 1e6:.1f} to {band15[-1] / 1e6:.1f} MHz, {seconds:.1f} s")

    # the probe runs over the whole grid, so that the points kept keep their estimates and time
    # steps. vtune leaves the window only before lock, where the model holds the table's end value.
    kept = window_span(grid, corner.vdd)
    grid, band15, band0 = grid[kept], band15[kept], band0[kept]

    measured = np.full((BANDS, len(grid)), math.nan)
    correction = np.ones_like(measured)
    observed = np.full_like(measured, math.nan)
    attempts = np.zeros(measured.shape, dtype=int)
    delays = {ratio: [] for ratio in DIVIDER_RATIOS}
    estimates = interpolate(measured, band0, band15)
    margins = np.full_like(measured, ESTIMATE_MARGIN)
    level = corner.vdd / 2
    for number in range(MAXIMUM_TIERS):
        remaining = np.isnan(measured)
        if not remaining.any():
            break
        transients = tier(estimates, margins, remaining, [ratio for ratio in DIVIDER_RATIOS if not delays[ratio]])
        tag = f"ring_{number}"
        parts = split_tier(transients)
        seconds = run_parts(corner, f"ring table, tier {number}", tag, parts, grid, voltages)
        files = {id(transient): corner.folder / f"{tag}_{part}_{count}.txt"
                 for part, chunk in enumerate(parts) for count, transient in enumerate(chunk)}

        missed, steps, errors, failures = 0, 0, [], []
        for transient in transients:
            waves = read_wrdata(files[id(transient)])
            steps += len(waves["time"])
            periods = stage_periods(waves["time"], [waves[f"v(xring.{stage})"] for stage in STAGES], level)
            frequency = window_frequencies(periods, [(transient.measure_from, transient.stop)])[0]
            point = transient.band, transient.index
            attempts[point] += 1
            errors.append(frequency / estimates[point] - 1)
            if not math.isfinite(frequency):
                correction[point] *= 0.8
                missed += 1
            elif 1 / (transient.tmax * frequency) < STEPS_PER_CYCLE:
                # a frequency seen replaces the guesses that missed it
                observed[point] = frequency
                correction[point] = 1.0
                missed += 1
            else:
                measured[point] = frequency
            if not math.isfinite(measured[point]):
                failures.append(f"band {point[0]} at {grid[point[1]]:.2f} V, estimate {estimates[point] / 1e6:.1f} MHz, "
                                f"seen {frequency / 1e6:.1f} MHz")
            osc = crossings(waves["time"], waves["v(osc)"], level, "rise")
            fb = crossings(waves["time"], waves["v(fb_clk)"], level, "rise")
            target = transient.ratio * REFERENCE_HZ
            delays[transient.ratio] += list(divider_delays(osc, fb, target, transient.measure_from))
        log.append(f"{tag}: {len(transients)} points in {len(parts)} runs, {steps} steps, {seconds:.1f} s, "
                   f"{missed} to repeat, estimates off by {np.nanmin(errors):+.1%} to {np.nanmax(errors):+.1%}")
        log += [f"{tag}: to repeat, {failure}" for failure in failures]
        if attempts.max() >= MAXIMUM_ATTEMPTS and np.isnan(measured[attempts >= MAXIMUM_ATTEMPTS]).any():
            (corner.folder / "fit_log.txt").write_text("\n".join(log) + "\n")
            raise SimulationError(f"fit: a ring point failed {MAXIMUM_ATTEMPTS} times (see fit_log.txt)")
        estimates = interpolate(measured, band0, band15)
        estimates = np.where(np.isfinite(observed), observed, estimates) * correction
        margins = np.where(np.isfinite(observed), OBSERVED_MARGIN, ESTIMATE_MARGIN)
    else:
        raise SimulationError(f"fit: the ring table took more than {MAXIMUM_TIERS} tiers")

    if np.any(np.diff(measured, axis=1) <= 0):
        log.append("ring table: some band does not rise with vtune everywhere")
    divider = {}
    for ratio, values in delays.items():
        if not values:
            raise SimulationError(f"fit: no divider edge was seen near N = {ratio}")
        divider[ratio] = float(np.mean(values))
        log.append(f"divider delay at N = {ratio}: {divider[ratio] * 1e12:.1f} ps, "
                   f"{len(values)} edges, spread {np.ptp(values) * 1e12:.1f} ps")
    return grid, measured, divider


# pump

def pump_deck(corner, grid, ring="ring_vco"):
    step = grid[1] - grid[0]
    # noopiter skips the plain Newton try at each point. Under ngbehavior=hsa, which the sign-off
    # start-up file sets, every dc sweep point starts its operating point afresh, and the bias cell
    # converges only by gmin stepping.
    lines = preamble(corner, "pump currents") + [".option method=trap klu noopiter"]
    lines += level_source("pd", 0)
    lines += [
        "xbias vdd 0 pd ibias_cp ibias_vco ibias_amp bias",
        "cw_ibias_cp ibias_cp 0 10f",
        f"xvco_load ibias_vco ibias_vco 0 0 {NFET} w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58",
    ]
    for name in ("up", "up_b", "down", "down_b", "icp0", "icp1", "icp2", "icp3"):
        lines += level_source(name, 0)
    lines += level_source("en", f"{corner.vdd:g}")
    lines += [
        f"xpump vdd 0 up up_b down down_b ibias_cp icp0 icp1 icp2 icp3 en vctrl {pump_cell(ring)}",
        f"vctrl vctrl 0 {corner.vdd / 2:g}",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
    ]
    steering = {"up": (1, 0, 0, 1), "down": (0, 1, 1, 0)}
    for code in range(CODES):
        lines += [f"alter vicp{bit} dc = {((code >> bit) & 1) * corner.vdd:g}" for bit in range(4)]
        for direction, levels in steering.items():
            names = ("up", "up_b", "down", "down_b")
            lines += [f"alter v{name} dc = {level * corner.vdd:g}" for name, level in zip(names, levels)]
            lines += [f"dc vctrl {grid[0]:.10g} {grid[-1] + step / 4:.10g} {step:.10g}",
                      f"wrdata pump_{code}_{direction}.txt i(vctrl)"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def pump_table(corner, log, ring="ring_vco"):
    grid = span_grid(corner.vdd, VCTRL_STEP_V)
    run_ngspice(pump_deck(corner, grid, ring), "pump", corner)
    up = np.zeros((CODES, len(grid)))
    down = np.zeros_like(up)
    for code in range(CODES):
        for table, direction, sign in ((up, "up", 1), (down, "down", -1)):
            waves = read_wrdata(corner.folder / f"pump_{code}_{direction}.txt")
            sweep = next(iter(waves.values()))
            if len(sweep) != len(grid) or np.max(np.abs(sweep - grid)) > 1e-5:
                raise SimulationError(f"fit: the pump sweep did not land on the vctrl grid (code {code})")
            table[code] = sign * waves["i(vctrl)"]
    up, down = leakage_floor(up), leakage_floor(down)
    middle = np.argmin(np.abs(grid - corner.vdd / 2))
    log.append(f"pump at vdd/2: code 1 {up[1, middle] * 1e6:.3f}/{down[1, middle] * 1e6:.3f} uA, "
               f"code 8 {up[8, middle] * 1e6:.3f}/{down[8, middle] * 1e6:.3f} uA, "
               f"code 15 {up[15, middle] * 1e6:.3f}/{down[15, middle] * 1e6:.3f} uA (up/down)")
    return grid, up, down


def leakage_floor(current, limit=1e-9):
    """Currents as measured, with a leakage of either sign under limit written as zero. Code 0 turns
    every leg off, so only leakage is left there."""
    if np.any(current < -limit):
        raise SimulationError(f"fit: a pump current runs the wrong way ({current.min():.3g} A)")
    return np.maximum(current, 0.0)


# detector

def pfd_deck(corner, stop, ring="ring_vco"):
    period = 1 / REFERENCE_HZ

    def clock(offsets):
        points = ["0 0"]
        for cycle, offset in enumerate(offsets):
            edge = 5e-9 + cycle * period + offset
            fall = edge + period / 2
            points += [f"{edge - EDGE_S / 2:.6e} 0", f"{edge + EDGE_S / 2:.6e} {corner.vdd:g}",
                       f"{fall - EDGE_S / 2:.6e} {corner.vdd:g}", f"{fall + EDGE_S / 2:.6e} 0"]
        return "pwl(" + " ".join(points) + ")"

    lines = preamble(corner, "detector timing") + [".option method=trap klu"]
    lines += level_source("pd", 0)
    lines += [
        "xbias vdd 0 pd ibias_cp ibias_vco ibias_amp bias",
        "cw_ibias_cp ibias_cp 0 10f",
        f"xvco_load ibias_vco ibias_vco 0 0 {NFET} w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58",
    ]
    lines += level_source("ref", clock([0.0] * len(PFD_OFFSETS_S)))
    lines += level_source("fb", clock(PFD_OFFSETS_S))
    lines += level_source("hold", 0)
    lines += level_source("en", f"{corner.vdd:g}")
    for bit in range(4):
        lines += level_source(f"icp{bit}", f"{(8 >> bit & 1) * corner.vdd:g}")
    # the filter's own precharge holds vctrl near vdd/2 while the pump runs
    lines += level_source("filter_hold", f"{corner.vdd:g}")
    lines += level_source("filter_hold_b", 0)
    lines += [
        "xpfd vdd 0 ref fb hold up up_b down down_b pfd",
        f"xpump vdd 0 up up_b down down_b ibias_cp icp0 icp1 icp2 icp3 en vctrl {pump_cell(ring)}",
        "xfilter vdd 0 filter_hold filter_hold_b vctrl vtune loop_filter",
        "cw_fb fb 0 10f",
        "cw_up up 0 3f",
        "cw_up_b up_b 0 3f",
        "cw_down down 0 3f",
        "cw_down_b down_b 0 3f",
        "cw_vctrl vctrl 0 10f",
        "cw_vtune vtune 0 10f",
        ".save v(ref) v(fb) v(up) v(down)",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran 1p {stop:.6e} 0 50p",
        "wrdata pfd.txt v(ref) v(fb) v(up) v(down)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def pfd_timing(corner, log, ring="ring_vco"):
    period = 1 / REFERENCE_HZ
    stop = 5e-9 + len(PFD_OFFSETS_S) * period
    run_ngspice(pfd_deck(corner, stop, ring), "pfd", corner)
    waves = read_wrdata(corner.folder / "pfd.txt")
    level = corner.vdd / 2
    edges = {(name, edge): crossings(waves["time"], waves[f"v({name})"], level, edge)
             for name in ("ref", "fb", "up", "down") for edge in ("rise", "fall")}

    def first(name, edge, start):
        after = edges[name, edge][edges[name, edge] > start]
        if not len(after) or after[0] > start + period / 2:
            raise SimulationError(f"fit: no {name} {edge} in the detector cycle from {start:.3e} s")
        return after[0]

    delays, pulses = [], []
    for cycle in range(1, len(PFD_OFFSETS_S)):
        start = 5e-9 + cycle * period - 2e-9
        times = [first(name, edge, start) for name, edge in
                 (("ref", "rise"), ("fb", "rise"), ("up", "rise"), ("up", "fall"), ("down", "rise"), ("down", "fall"))]
        delay, both = pulse_timing(*times)
        if PFD_OFFSETS_S[cycle]:
            delays.append(delay)
        pulses.append(both)
    log.append("detector: delay " + ", ".join(f"{value * 1e12:.1f}" for value in delays)
               + " ps, reset " + ", ".join(f"{value * 1e12:.1f}" for value in pulses) + " ps")
    return float(np.mean(delays)), float(np.mean(pulses))


# filter

def ring_includes(ring):
    if ring not in RING_FILES:
        raise ValueError(f"fit: no ring {ring!r}")
    return [f".include {path}" for path in RING_FILES[ring]]


def filter_deck(corner, ring="ring_vco", pump=None):
    lines = preamble(corner, "loop filter small signal") + ring_includes(ring) + [".option method=trap klu"]
    lines += level_source("pd", 0)
    lines += ["xbias vdd 0 pd ibias_cp ibias_vco ibias_amp bias", "cw_ibias_cp ibias_cp 0 10f",
              "cw_ibias_vco ibias_vco 0 10f"]
    for name, level in (("up", 0), ("up_b", 1), ("down", 0), ("down_b", 1), ("en", 1), ("hold", 0), ("hold_b", 1),
                        ("vco_en", 1), ("band0", 0), ("band1", 0), ("band2", 0), ("band3", 1)):
        lines += level_source(name, f"{level * corner.vdd:g}")
    for bit in range(4):
        lines += level_source(f"icp{bit}", f"{(8 >> bit & 1) * corner.vdd:g}")
    lines += [
        f"xpump vdd 0 up up_b down down_b ibias_cp icp0 icp1 icp2 icp3 en vctrl {pump or pump_cell(ring)}",
        "xfilter vdd 0 hold hold_b vctrl vtune loop_filter",
        f"xring vdd 0 vtune band0 band1 band2 band3 ibias_vco vco_en hold osc {ring}",
        "cw_vctrl vctrl 0 10f",
        "cw_vtune vtune 0 10f",
        "cw_osc osc 0 8f",
        # the inductor sets vctrl's operating point and is open above 1 kHz
        f"vhalf half 0 {corner.vdd / 2:g}",
        "lfeed half vctrl 1e6",
        "ictrl 0 vctrl dc 0 ac 1",
        "itune 0 vtune dc 0 ac 0",
        # each element alone, for the log
        "vr1 r1_end 0 dc 0 ac 1",
        "xr1 r1_end 0 0 loop_filter_r1",
        "vr3 r3_end 0 dc 0 ac 1",
        "xr3 r3_end 0 0 loop_filter_r3",
        "vc1 c1_end 0 dc 0 ac 1",
        "xc1 c1_end 0 loop_filter_c1",
        "vc2 c2_end 0 dc 0 ac 1",
        "xc2 c2_end 0 loop_filter_c2",
        "vc3 c3_end 0 dc 0 ac 1",
        "xc3 c3_end 0 loop_filter_c3",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"ac dec {AC_POINTS_PER_DECADE} {AC_START_HZ:g} {AC_STOP_HZ:g}",
        "let r1_alone = 1/mag(i(vr1))",
        "let r3_alone = 1/mag(i(vr3))",
        "let c1_alone = mag(i(vc1))/(2*pi*real(frequency))",
        "let c2_alone = mag(i(vc2))/(2*pi*real(frequency))",
        "let c3_alone = mag(i(vc3))/(2*pi*real(frequency))",
        "let ctrl_re = real(v(vctrl))",
        "let ctrl_im = imag(v(vctrl))",
        "let tune_re = real(v(vtune))",
        "let tune_im = imag(v(vtune))",
        "wrdata filter_alone.txt r1_alone r3_alone c1_alone c2_alone c3_alone",
        "wrdata filter_ctrl.txt ctrl_re ctrl_im tune_re tune_im",
        "alter @ictrl[acmag] = 0",
        "alter @itune[acmag] = 1",
        f"ac dec {AC_POINTS_PER_DECADE} {AC_START_HZ:g} {AC_STOP_HZ:g}",
        "let ctrl_re = real(v(vctrl))",
        "let ctrl_im = imag(v(vctrl))",
        "let tune_re = real(v(vtune))",
        "let tune_im = imag(v(vtune))",
        "wrdata filter_tune.txt ctrl_re ctrl_im tune_re tune_im",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def filter_elements(corner, log, ring="ring_vco"):
    run_ngspice(filter_deck(corner, ring), "filter", corner)
    into_ctrl = read_wrdata(corner.folder / "filter_ctrl.txt")
    into_tune = read_wrdata(corner.folder / "filter_tune.txt")
    alone = read_wrdata(corner.folder / "filter_alone.txt")
    frequency = next(iter(into_ctrl.values()))
    z = np.empty((len(frequency), 2, 2), dtype=complex)
    for column, waves in enumerate((into_ctrl, into_tune)):
        z[:, column, 0] = waves["ctrl_re"] + 1j * waves["ctrl_im"]
        z[:, column, 1] = waves["tune_re"] + 1j * waves["tune_im"]
    values = fit_filter(frequency, z, TUNE_CHECK_HZ[ring])
    log.append("filter fit: " + ", ".join(f"{key} {value:.4g}" for key, value in values.items()))
    log.append("elements alone: " + ", ".join(f"{name} {alone[name][0]:.4g}" for name in
                                               ("r1_alone", "r3_alone", "c1_alone", "c2_alone", "c3_alone")))
    if values["error"] > FIT_TOLERANCE:
        raise SimulationError(f"fit: the filter network misses the simulated impedance by {values['error']:.1%}")
    return {key: value for key, value in values.items() if key not in ("error", "tune_error")}


# precharge tap

def precharge_deck(corner):
    lines = preamble(corner, "precharge tap") + [".option method=trap klu"]
    lines += level_source("hold", f"{corner.vdd:g}")
    lines += level_source("hold_b", 0)
    lines += [
        "xfilter vdd 0 hold hold_b vctrl vtune loop_filter",
        "iprobe 0 vctrl dc 0",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"dc iprobe {-PROBE_CURRENT_A:g} {PROBE_CURRENT_A * 1.01:g} {PROBE_CURRENT_A:g}",
        "wrdata precharge.txt v(xfilter.c1_top)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def precharge(corner, log):
    run_ngspice(precharge_deck(corner), "precharge", corner)
    waves = read_wrdata(corner.folder / "precharge.txt")
    current = next(iter(waves.values()))
    voltage = waves["v(xfilter.c1_top)"]
    if len(current) != 3:
        raise SimulationError(f"fit: the precharge sweep gave {len(current)} points, not 3")
    resistance = (voltage[2] - voltage[0]) / (current[2] - current[0])
    log.append(f"precharge: {voltage[1]:.4f} V, {resistance:.0f} ohm")
    return float(voltage[1]), float(resistance)


# bias start-up

def bias_deck(corner, ring="ring_vco", pump=None):
    pd = f"pwl(0 {corner.vdd:g} {BIAS_PD_FALL_S:.6e} {corner.vdd:g} {BIAS_PD_FALL_S + EDGE_S:.6e} 0)"
    lines = preamble(corner, "bias start-up") + ring_includes(ring) + [".option method=trap klu"]
    lines += level_source("pd", pd)
    for name, level in (("up", 0), ("up_b", 1), ("down", 0), ("down_b", 1), ("hold", 1), ("hold_b", 0),
                        ("vco_en", 0), ("band0", 0), ("band1", 0), ("band2", 0), ("band3", 1)):
        lines += level_source(name, f"{level * corner.vdd:g}")
    for bit in range(4):
        lines += level_source(f"icp{bit}", f"{(8 >> bit & 1) * corner.vdd:g}")
    lines += [
        "xbias vdd 0 pd ibias_cp ibias_vco ibias_amp bias",
        "vsense_cp ibias_cp pump_ibias 0",
        "vsense_vco ibias_vco ring_ibias 0",
        f"xpump vdd 0 up up_b down down_b pump_ibias icp0 icp1 icp2 icp3 hold_b vctrl {pump or pump_cell(ring)}",
        "xfilter vdd 0 hold hold_b vctrl vtune loop_filter",
        f"xring vdd 0 vtune band0 band1 band2 band3 ring_ibias vco_en hold osc {ring}",
        "cw_ibias_cp ibias_cp 0 10f",
        "cw_ibias_vco ibias_vco 0 10f",
        "cw_vctrl vctrl 0 10f",
        "cw_vtune vtune 0 10f",
        "cw_osc osc 0 8f",
        ".save v(pd) i(vsense_cp) i(vsense_vco)",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran 20n {BIAS_STOP_S:.6e}",
        "wrdata bias.txt v(pd) i(vsense_cp) i(vsense_vco)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def bias_start(corner, log, ring="ring_vco"):
    run_ngspice(bias_deck(corner, ring), "bias", corner)
    waves = read_wrdata(corner.folder / "bias.txt")
    time_s = waves["time"]
    falls = crossings(time_s, waves["v(pd)"], corner.vdd / 2, "fall")
    if len(falls) != 1:
        raise SimulationError(f"fit: pd fell {len(falls)} times in the bias run")
    currents = [waves["i(vsense_cp)"], waves["i(vsense_vco)"]]
    try:
        start = settling_time(time_s, currents, falls[0], BIAS_TOLERANCE)
    except ValueError as error:
        raise SimulationError(f"fit: bias start-up, {error}") from None
    finals = [np.mean(current[-20:]) * 1e6 for current in currents]
    log.append(f"bias: ibias_cp {finals[0]:.2f} uA, ibias_vco {finals[1]:.2f} uA, "
               f"start {start * 1e9:.0f} ns")
    return start


# whole corner

def measure(corner):
    """Every block at the corner, as the fit file's values. Also writes fit_log.txt in the folder."""
    corner.folder.mkdir(parents=True, exist_ok=True)
    log = [f"corner {corner.name}, {corner.temp:g} C, {corner.vdd:g} V"]
    values = {"corner": corner.name, "temp_c": corner.temp, "vdd_v": corner.vdd, "reference_hz": REFERENCE_HZ,
              "window_low_v": WINDOW_MARGIN_V, "window_high_v": corner.vdd - WINDOW_MARGIN_V}
    steps = [
        ("pump", lambda: pump_table(corner, log)),
        ("detector", lambda: pfd_timing(corner, log)),
        ("filter", lambda: filter_elements(corner, log)),
        ("precharge", lambda: precharge(corner, log)),
        ("bias", lambda: bias_start(corner, log)),
        ("ring", lambda: ring_table(corner, log)),
    ]
    results = {}
    started = time.perf_counter()
    for name, step in steps:
        begun = time.perf_counter()
        results[name] = step()
        log.append(f"{name} took {time.perf_counter() - begun:.1f} s")
    log.append(f"measure took {time.perf_counter() - started:.1f} s")
    (corner.folder / "fit_log.txt").write_text("\n".join(log) + "\n")

    values["vctrl"], values["up"], values["down"] = results["pump"]
    values["pfd_delay_s"], values["reset_delay_s"] = results["detector"]
    values |= results["filter"]
    values["precharge_v"], values["precharge_ohm"] = results["precharge"]
    values["bias_start_s"] = results["bias"]
    values["vtune"], values["vco"], divider = results["ring"]
    values["divider_delay_s"] = float(np.mean(list(divider.values())))
    return values


def summary(values):
    """A few figures of a fit for the sign-off log: the ends of the band plan and the pump at vdd/2."""
    middle = values["vdd_v"] / 2
    pump = np.mean([np.interp(middle, values["vctrl"], values[side][8]) for side in ("up", "down")])
    return {
        "f_band0_mhz": np.interp(middle, values["vtune"], values["vco"][0]) / 1e6,
        "f_band15_mhz": np.interp(middle, values["vtune"], values["vco"][15]) / 1e6,
        "icp_code8_ua": pump * 1e6,
        "r1_kohm": values["r1_ohm"] / 1e3,
        "c1_pf": values["c1_f"] * 1e12,
        "reset_delay_ps": values["reset_delay_s"] * 1e12,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m benches.fit")
    parser.add_argument("--source", default="the cells in SIGNOFF_NETLIST",
                        help="what the netlist holds, for the fit file's first line")
    args = parser.parse_args(argv)
    corner = Corner.from_environment()
    values = measure(corner)
    comment = (f"generated by python3 -m benches.fit at {corner.name}, {corner.temp:g} C, {corner.vdd:g} V, "
               f"from {args.source}")
    write_fit(values, corner.folder / "fit.txt", comment)

    # the sign-off command reads every line of standard output as a figure
    for name, value in summary(values).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    sys.exit(main())
