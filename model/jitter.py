import concurrent.futures
import dataclasses
import math
import pathlib
import re
import resource

import numpy as np

from benches import measure
from benches.spice import ROOT, run_ngspice

OUTPUT_HZ = 700e6
RATIO = 14
BAND_HZ = (10e3, 25e6)
STAGES = 5
LINES = ("vnb", "vpb", "vnt", "vpt")
BOLTZMANN = 1.380649e-23

STEPS_PER_CYCLE = 200
START_CYCLES = 3
FREE_CYCLES = 4
FULL_KICKS = 24
HALF_KICKS = 4
MINIMUM_KICKS = 20
KICK_CHARGE_C = 4e-15
KICK_SPACING_CYCLES = 2
KICK_WIDTH_S = 2e-12
KICK_RAMP_S = 1e-12
SETTLE_CYCLES = 0.75
LINEARITY_BOUND = 0.1
KVCO_BOUND = 0.25
LINE_STEP_V = 5e-3
LINE_SEGMENT_CYCLES = 3

NOISE_SWEEP = "dec 4 1e3 1e9 1"
PATH_SWEEP = "dec 5 1e2 1e9 1"
FIT_EXPONENTS = np.linspace(0.6, 1.4, 41)
PHASE_POINTS = 720
SPECTRUM_POINTS = 400
KAPPA_FIT_HZ = (1e6, 100e6)

# the pump conducts into vctrl during the reset pulse and the phase error, taken at the
# specification's static phase error limit
PHASE_ERROR_S = 150e-12
PUMP_UNIT_A = 2.1e-6

# devices of the paths into the ring's band and tuning lines, by instance name in ring_vco
BAND_FILTER = ("xrfp", "xrfn")
V_TO_I = ("xnvt", "xrdeg", "xnbleed", "xnvten", "xpvt", "xnshift", "xnshift_bias", "xpvtm", "xnvtd", "xcvt",
          "xnvr", "xrrep", "xnvren", "xpvr", "xpvrm", "xrcm_top", "xrcm_bottom", "xccm_n", "xccm_p")

LABEL = "estimate from simulated device noise"
TERMS = ("ring_white", "ring_flicker", "band_filter", "bias_path", "v_to_i", "loop_filter", "pump")
RING_TERMS = TERMS[:5]


@dataclasses.dataclass
class OperatingPoint:
    band: int
    vtune: float
    frequency: float
    kvco: float


def operating_point(fit, vdd, target_hz=OUTPUT_HZ, band=None):
    """The given band, or else the band that the controller would choose, the vtune where the fit's
    table gives the target in that band, and the table's slope there.

    The controller's search ends at the highest band whose vdd/2 frequency is at or below the target,
    or at band 0. The band above it is chosen instead only when the target lies strictly above the
    midpoint of the two bands' vdd/2 frequencies. A tie keeps the searched band, and so does a search
    that ends at the top band. The midpoint is taken from the table's frequencies, while the controller
    compares whole counts, so a target within a count of it can go the other way on chip.
    """
    grid = np.asarray(fit["vtune"], dtype=float)
    table = np.asarray(fit["vco"], dtype=float)
    if grid.ndim != 1 or len(grid) < 2 or np.any(np.diff(grid) <= 0):
        raise ValueError("fit: the vtune grid must ascend and hold at least two points")
    if table.ndim != 2 or table.shape[1] != len(grid) or not np.all(np.isfinite(table)):
        raise ValueError(f"fit: vco table of shape {table.shape} does not match {len(grid)} vtune points")
    if not grid[0] <= vdd / 2 <= grid[-1]:
        raise ValueError(f"fit: vdd/2 = {vdd / 2:g} V lies outside the vtune grid")

    middle = np.array([np.interp(vdd / 2, grid, row) for row in table])
    if band is None:
        below = np.flatnonzero(middle <= target_hz)
        band = int(below[-1]) if len(below) else 0
        if band + 1 < len(middle) and target_hz > (middle[band] + middle[band + 1]) / 2:
            band += 1
    row = table[band]
    # below the V-to-I's threshold the table is flat to within the measurement, so only the window counts
    inside = (grid >= fit.get("window_low_v", grid[0])) & (grid <= fit.get("window_high_v", grid[-1]))
    if np.count_nonzero(inside) < 2 or np.any(np.diff(row[inside]) <= 0):
        raise ValueError(f"fit: band {band} does not rise with vtune inside the window")
    grid, row = grid[inside], row[inside]
    if not row[0] <= target_hz <= row[-1]:
        raise ValueError(f"fit: band {band} covers {row[0]:.4g} to {row[-1]:.4g} Hz in the window, not {target_hz:.4g} Hz")
    vtune = float(np.interp(target_hz, row, grid))
    segment = min(int(np.searchsorted(grid, vtune, side="right")) - 1, len(grid) - 2)
    kvco = (row[segment + 1] - row[segment]) / (grid[segment + 1] - grid[segment])
    return OperatingPoint(band, vtune, float(target_hz), float(kvco))


# netlist

def subcircuits(netlist):
    """Instance lines of every subcircuit in a netlist file and the files it includes."""
    found = {}
    pending = [pathlib.Path(netlist)]
    seen = set()
    while pending:
        path = pending.pop()
        if path in seen:
            continue
        seen.add(path)
        name = None
        logical = []
        for raw in path.read_text(errors="replace").splitlines():
            line = raw.split("$")[0].strip()
            if line.startswith("+") and logical:
                logical[-1] += " " + line[1:]
            else:
                logical.append(line)
        for line in logical:
            words = line.split()
            if not words or line.startswith("*"):
                continue
            keyword = words[0].lower()
            if keyword == ".include" and len(words) > 1:
                pending.append((path.parent / words[1].strip("'\"")).resolve())
            elif keyword == ".subckt":
                name = words[1].lower()
                found[name] = []
            elif keyword == ".ends":
                name = None
            elif name and keyword[0] == "x":
                found[name].append([word.lower() for word in words if "=" not in word])
    return found


def schematic_ring(netlist, folder):
    """The netlist with an extracted ring_vco replaced by its schematic, whose devices keep their
    names. Extraction renumbers the devices, so the device noise is read on the schematic at the same
    band and vtune, while the impulse sensitivity and the lines' gains come from the netlist given."""
    text = pathlib.Path(netlist).read_text(errors="replace")
    found = re.search(r"^\.subckt\s+ring_vco\s.*?^\.ends\b[^\n]*\n?", text, re.I | re.M | re.S)
    if not found:
        raise failure(f"the netlist {netlist} has no subcircuit ring_vco")
    path = pathlib.Path(folder) / "noise_netlist.spice"
    path.write_text(text[:found.start()] + (ROOT / "ip" / "ring_vco.spice").read_text() + text[found.end():])
    return path


def noise_vectors(cells, cell, path):
    """ngspice's .noise vector of every noisy kit device below an instance, by instance path."""
    vectors = {}
    for words in cells.get(cell, []):
        instance, model = words[0], words[-1]
        where = f"{path}.{instance}"
        if model in cells:
            vectors.update(noise_vectors(cells, model, where))
        elif re.fullmatch(r"sky130_fd_pr__[np]fet_\w+", model):
            vectors[where] = [f"onoise.m.{where}.m{model}"]
        elif model == "sky130_fd_pr__res_high_po":
            vectors[where] = [f"onoise_r.{where}.rhead", f"onoise_r.{where}.rbody"]
        elif not model.startswith("sky130_fd_pr__cap_mim"):
            raise ValueError(f"jitter: no noise vector known for {where} ({model})")
    return vectors


def gate_lines(cells, cell="ring_vco_stage"):
    """Instances of a cell whose gate is one of the band or tuning lines."""
    return {words[0]: words[2] for words in cells.get(cell, []) if len(words) > 3 and words[2] in LINES}


# decks

def testbench(corner, point, divider=True, pump=False):
    """The ring at its band and vtune, with ibias from the bias cell and loaded as in the loop. vtune
    comes from a source through 6 kohm, or with pump set it is left to the deck, which places the
    loop filter and the charge pump."""
    vdd = corner.vdd
    lines = [".option method=trap",
             "vpd pd_source 0 0", "rpd pd_source pd 200",
             "xbias vdd 0 pd ibias_cp ibias ibias_amp bias",
             "xamp_diode ibias_amp ibias_amp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58",
             "cw_ibias ibias 0 10f", "cw_ibias_cp ibias_cp 0 10f",
             f"ven en_source 0 {vdd:g}", "ren en_source en 200",
             "vhold hold_source 0 0", "rhold hold_source hold 200",
             f"vhold_b hold_b_source 0 {vdd:g}", "rhold_b hold_b_source hold_b 200"]
    for index in range(4):
        lines += [f"vband{index} band{index}_source 0 {vdd * (point.band >> index & 1):g}",
                  f"rband{index} band{index}_source band{index} 200"]
    if not pump:
        lines += [f"vtune tune_source 0 dc {point.vtune:.6f} ac 1", "rtune tune_source vtune 6k noisy=0",
                  "xpump_diode ibias_cp ibias_cp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58"]
    lines += ["xring vdd 0 vtune band0 band1 band2 band3 ibias en hold osc ring_vco",
              "xbuffer vdd 0 osc clk_out clock_buffer", "cspine clk_out 0 200f", "cw_osc osc 0 8f"]
    if divider:
        for index in range(3):
            lines += [f"vn{index} n{index}_source 0 {vdd * (RATIO - 8 >> index & 1):g}",
                      f"rn{index} n{index}_source n{index} 200"]
        lines += ["xdivider vdd 0 osc n0 n1 n2 fb divider", "cw_fb fb 0 10f"]
    return lines


def deck(corner, title, body, control):
    lines = [f"* {title} at {corner.name}", f".include {corner.header}", f".include {corner.netlist}",
             f"vdd vdd 0 {corner.vdd:g}", *body, ".control", "set wr_singlescale", "set wr_vecnames",
             *control, ".endc", ".end"]
    return "\n".join(lines) + "\n"


def stage_nodes():
    return [f"v(xring.n{index})" for index in range(1, STAGES + 1)]


# free-running cycle

@dataclasses.dataclass
class FreeRun:
    period: float
    reference: float
    time: np.ndarray
    nodes: dict
    lines: dict

    def voltage(self, node, phase):
        return float(np.interp(self.reference + phase * self.period, self.time, self.nodes[node]))


def free_run(corner, point):
    """The ring from its start-up kick, settled and free-running, at 200 steps a cycle."""
    period = 1 / point.frequency
    step = period / STEPS_PER_CYCLE
    vectors = stage_nodes() + [f"v(xring.{line})" for line in LINES]
    body = testbench(corner, point) + [".ic v(xring.n1)=0", f".save {' '.join(vectors)}",
                                       f".tran {step:.4e} {(START_CYCLES + FREE_CYCLES + 0.5) * period:.4e} 0 {step:.4e}"]
    run_ngspice(deck(corner, "jitter free run", body, ["run", "rusage time", f"wrdata free.txt {' '.join(vectors)}"]),
                "free", corner)
    waves = measure.read_wrdata(corner.folder / "free.txt")
    time = waves["time"]
    rising = measure.crossings(time, waves["v(xring.n1)"], corner.vdd / 2, "rise")
    rising = rising[rising > START_CYCLES * period]
    if len(rising) < FREE_CYCLES:
        raise failure(f"the free-running ring gave {len(rising)} rising edges after start-up")
    settled = time > rising[0]
    return FreeRun(float(np.mean(np.diff(rising))), float(rising[0]), time,
                   {node: waves[node] for node in stage_nodes()},
                   {line: float(np.mean(waves[f"v(xring.{line})"][settled])) for line in LINES})


def failure(text):
    return ValueError(f"jitter: {text}")


# line gains

def line_gains(corner, point, free):
    """Frequency gain of each band and tuning line (Hz/V), from one transient with the four lines
    held and each raised by LINE_STEP_V in turn for LINE_SEGMENT_CYCLES cycles."""
    period = free.period
    step = period / STEPS_PER_CYCLE
    segment = LINE_SEGMENT_CYCLES * period
    start = START_CYCLES * period
    body = testbench(corner, point)
    for index, line in enumerate(LINES):
        low = free.lines[line]
        high = low + LINE_STEP_V
        on = start + (index + 1) * segment
        off = on + segment
        body += [f"vhold_{line} hold_{line} 0 pwl(0 {low:.6f} {on:.6e} {low:.6f} {on + 1e-11:.6e} {high:.6f} "
                 f"{off:.6e} {high:.6f} {off + 1e-11:.6e} {low:.6f})", f"rhold_{line} hold_{line} xring.{line} 1"]
    vectors = stage_nodes()
    stop = start + (len(LINES) + 1) * segment
    body += [".ic v(xring.n1)=0", f".save {' '.join(vectors)}", f".tran {step:.4e} {stop:.4e} 0 {step:.4e}"]
    run_ngspice(deck(corner, "jitter line gains", body, ["run", "rusage time", f"wrdata lines.txt {' '.join(vectors)}"]),
                "lines", corner)
    waves = measure.read_wrdata(corner.folder / "lines.txt")
    edges = [measure.crossings(waves["time"], waves[node], corner.vdd / 2, edge)
             for node in vectors for edge in ("rise", "fall")]
    frequency = []
    for index in range(len(LINES) + 1):
        begin = start + index * segment + SETTLE_CYCLES * period
        end = start + (index + 1) * segment - 0.05 * period
        slopes, weights = [], []
        for found in edges:
            inside = found[(found > begin) & (found < end)]
            if len(inside) >= 2:
                slopes.append(np.polyfit(np.arange(len(inside)), inside, 1)[0])
                weights.append(len(inside) - 1)
        if not slopes:
            raise failure(f"no edges in segment {index} of the line-gain run")
        frequency.append(1 / np.average(slopes, weights=weights))
    return (np.array(frequency[1:]) - frequency[0]) / LINE_STEP_V, frequency[0]


# impulse sensitivity

def kick_phases(free, count=FULL_KICKS):
    """Kick phases, denser where the kicked node moves, with phase 0 at its rising crossing."""
    phase = np.linspace(0, 1, PHASE_POINTS, endpoint=False)
    wave = np.array([free.voltage("v(xring.n1)", value) for value in phase])
    slope = np.abs(np.gradient(np.concatenate((wave[-1:], wave, wave[:1])), 1 / PHASE_POINTS)[1:-1])
    weight = slope / slope.max() + 0.25
    cumulative = np.concatenate(([0], np.cumsum(weight))) / weight.sum()
    return np.interp((np.arange(count) + 0.5) / count, cumulative, np.concatenate((phase, [1.0]))), slope


def kick_plan(free):
    """Full kicks at every planned phase and half kicks where the node is steepest, alternating in
    sign so that the ring's phase does not walk away from the plan."""
    phases, slope = kick_phases(free)
    steep = np.argsort(-np.interp(phases, np.linspace(0, 1, PHASE_POINTS, endpoint=False), slope))[:HALF_KICKS]
    planned = [(phase, KICK_CHARGE_C) for phase in phases] + [(phases[index], KICK_CHARGE_C / 2) for index in sorted(steep)]
    kicks = []
    for index, (phase, charge) in enumerate(planned):
        at = free.reference + (1 + KICK_SPACING_CYCLES * index + phase) * free.period
        kicks.append((at, charge * (-1) ** index))
    return phases, np.array(kicks)


def kick_source(kicks):
    points = ["0 0"]
    for at, charge in kicks:
        current = charge / (KICK_WIDTH_S + KICK_RAMP_S)
        start = at - KICK_WIDTH_S / 2
        points += [f"{start - KICK_RAMP_S:.6e} 0", f"{start:.6e} {current:.6e}",
                   f"{start + KICK_WIDTH_S:.6e} {current:.6e}", f"{start + KICK_WIDTH_S + KICK_RAMP_S:.6e} 0"]
    return f"ikick 0 xring.n1 pwl({' '.join(points)})"


def kick_run(corner, point, free, kicks):
    step = free.period / STEPS_PER_CYCLE
    stop = kicks[-1, 0] + KICK_SPACING_CYCLES * free.period
    vectors = stage_nodes()
    body = testbench(corner, point) + [kick_source(kicks), ".ic v(xring.n1)=0", f".save {' '.join(vectors)}",
                                       f".tran {step:.4e} {stop:.4e} 0 {step:.4e}"]
    text = run_ngspice(deck(corner, "jitter impulse sensitivity", body,
                            ["run", "rusage time", f"wrdata kicks.txt {' '.join(vectors)}"]), "kicks", corner)
    waves = measure.read_wrdata(corner.folder / "kicks.txt")
    edges = []
    for node in vectors:
        for edge in ("rise", "fall"):
            found = measure.crossings(waves["time"], waves[node], corner.vdd / 2, edge)
            edges.append(found[found > free.reference - 0.5 * free.period])
    return edges, text


@dataclasses.dataclass
class Sensitivity:
    phase: np.ndarray
    per_charge: np.ndarray
    linearity: float
    residual: float


def impulse_sensitivity(edges, kicks, period):
    """Settled timing shift per injected charge (s/C) of each kick, and the phase of the cycle where
    it landed.

    edges holds one array of edge times for each edge kind of the ring, the first being the kicked
    node's rising edges; kicks holds (time, charge) rows, full kicks first and then the half kicks.
    Each edge is fitted to an offset of its kind, a common period with a slow drift, and one step
    for each kick, counted from SETTLE_CYCLES after the kick. linearity is the sensitivity of the
    half kicks over that of the full kicks at the same phase, 1 for a linear ring.
    """
    kicks = np.asarray(kicks, dtype=float)
    if kicks.ndim != 2 or kicks.shape[1] != 2 or not np.all(np.isfinite(kicks)):
        raise failure("kicks must be rows of time and charge")
    full = len(kicks) - HALF_KICKS
    if full < MINIMUM_KICKS:
        raise failure(f"{full} full kicks, need at least {MINIMUM_KICKS}")
    if np.any(np.diff(kicks[:, 0]) < period) or np.any(kicks[:, 1] == 0):
        raise failure("kicks must be a period apart and carry charge")
    if len(edges) < 2:
        raise failure("need the edges of at least two edge kinds")

    times = kicks[:, 0]
    rows = []
    for kind, found in enumerate(edges):
        found = np.asarray(found, dtype=float)
        if len(found) < 2 or not np.all(np.isfinite(found)):
            raise failure(f"edge kind {kind} has {len(found)} usable edges")
        after = np.searchsorted(times, found)
        for edge, window in zip(found, after):
            if window < len(times) and edge > times[window] - 0.05 * period:
                continue
            if window and edge < times[window - 1] + SETTLE_CYCLES * period:
                continue
            rows.append((kind, round((edge - found[0]) / period), window, edge))
    rows = np.array(rows)
    windows = set(rows[:, 2].astype(int)) if len(rows) else set()
    missing = sorted(set(range(len(times) + 1)) - windows)
    if missing:
        raise failure(f"no settled edge after kick {missing[0]}")

    kinds = len(edges)
    design = np.zeros((len(rows), kinds + 2 + len(times)))
    kind, cycle, window = rows[:, 0].astype(int), rows[:, 1], rows[:, 2].astype(int)
    design[np.arange(len(rows)), kind] = 1
    design[:, kinds] = cycle
    design[:, kinds + 1] = cycle ** 2
    shifted = window > 0
    design[np.flatnonzero(shifted), kinds + 1 + window[shifted]] = 1
    solution, *_ = np.linalg.lstsq(design, rows[:, 3], rcond=None)
    residual = float(np.max(np.abs(rows[:, 3] - design @ solution)))

    offsets = np.concatenate(([0.0], solution[kinds + 2:]))
    fitted_period, drift = solution[kinds], solution[kinds + 1]
    per_charge = np.diff(offsets) / kicks[:, 1]

    # phase of each kick from the kicked node's rising edges as they stood before it
    phase = np.empty(len(times))
    for index, at in enumerate(times):
        count = np.arange(-2, int((at - solution[0]) / fitted_period) + 3)
        edge_times = solution[0] + count * fitted_period + drift * count ** 2 + offsets[index]
        last = np.searchsorted(edge_times, at) - 1
        phase[index] = (at - edge_times[last]) / (edge_times[last + 1] - edge_times[last])

    reference = periodic(phase[:full], per_charge[:full], phase[full:])
    linearity = float(np.dot(per_charge[full:], reference) / np.dot(reference, reference))
    order = np.argsort(phase[:full])
    return Sensitivity(phase[:full][order], per_charge[:full][order], linearity, residual)


def periodic(phase, value, at):
    """Linear interpolation of a function of phase with period 1."""
    phase = np.asarray(phase, dtype=float) % 1
    order = np.argsort(phase)
    phase, value = phase[order], np.asarray(value, dtype=float)[order]
    return np.interp(np.asarray(at, dtype=float) % 1, np.concatenate((phase[-1:] - 1, phase, phase[:1] + 1)),
                     np.concatenate((value[-1:], value, value[:1])))


# device noise at frozen points of the cycle

def read_noise(path, columns):
    """A .noise spectrum written by wrdata: the frequency and the named columns, each a
    non-negative density. Raises ValueError on a missing column or a garbled field."""
    waves = measure.read_wrdata(path)
    if "frequency" not in waves:
        raise ValueError(f"{path}: no frequency column")
    missing = [column for column in columns if column not in waves]
    if missing:
        raise ValueError(f"{path}: no column {missing[0]}")
    if np.any(waves["frequency"] <= 0):
        raise ValueError(f"{path}: frequencies must be positive")
    for column in columns:
        if np.any(waves[column] < 0):
            raise ValueError(f"{path}: {column} is negative")
    return waves["frequency"], {column: waves[column] for column in columns}


def wrdata_commands(name, vectors, chunk=60):
    """wrdata lines for a long list of vectors, several files of a few columns each, and the
    files with their columns."""
    commands, files = [], []
    for start in range(0, len(vectors), chunk):
        files.append((f"{name}_{start // chunk}.txt", vectors[start:start + chunk]))
        commands.append(f"wrdata {files[-1][0]} {' '.join(files[-1][1])}")
    return commands, files


def read_noise_files(folder, files):
    frequency, found = None, {}
    for file, columns in files:
        values, columns = read_noise(folder / file, columns)
        if frequency is None:
            frequency = values
        elif len(values) != len(frequency) or np.any(values != frequency):
            raise ValueError(f"{file}: frequencies differ from {files[0][0]}")
        found.update(columns)
    return frequency, found


@dataclasses.dataclass
class StageNoise:
    phase: np.ndarray
    frequency: np.ndarray
    devices: list
    density: np.ndarray          # A²/Hz into the stage node, [phase, device, frequency]
    line_gain: np.ndarray        # A/V from each held line into the stage node, [phase, line]


def stage_noise(corner, point, free, phases, cells):
    """Noise current into n1 with every stage node frozen at each phase and the band and tuning
    lines held, so that only the stage's own devices are seen. The divider is left out, because
    its dynamic nodes make every frozen operating point converge slowly, and with n5 frozen it
    cannot reach n1."""
    devices = noise_vectors(cells, "ring_vco_stage", "xring.xstage1")
    names = sorted(devices)
    vectors = [vector for name in names for vector in devices[name]]
    holds = [f"onoise_rhold_{line}" for line in LINES]

    # each line is held through 1 ohm, whose own noise gives the magnitude of the line's gain into
    # n1; the sign is that of a starving device, whose current into the node falls as vnb or vnt
    # rise (more pull-down) and as vpb or vpt rise (less pull-up)
    body = testbench(corner, point, divider=False)
    body += ["vfreeze1 xring.n1 sense 0", "rsense sense 0 1 noisy=0"]
    body += [f"vfreeze{index} xring.n{index} 0 0" for index in range(2, STAGES + 1)]
    for line in LINES:
        body += [f"vhold_{line} hold_{line} 0 {free.lines[line]:.6f}", f"rhold_{line} hold_{line} xring.{line} 1"]
    control, files = [], []
    for index, phase in enumerate(phases):
        for node in range(1, STAGES + 1):
            control.append(f"alter vfreeze{node} dc = {free.voltage(f'v(xring.n{node})', phase):.6f}")
        commands, written = wrdata_commands(f"stage_{index}", holds + vectors)
        control += [f"noise v(sense) vtune {NOISE_SWEEP}", f"setplot noise{2 * index + 1}", *commands]
        files.append(written)
    control.append("rusage time")
    text = run_ngspice(deck(corner, "jitter stage noise", body, control), "stage", corner)

    density, gain = [], []
    resistor = math.sqrt(4 * BOLTZMANN * kelvin(corner))
    for written in files:
        frequency, found = read_noise_files(corner.folder, written)
        density.append([sum(found[vector] ** 2 for vector in devices[name]) for name in names])
        gain.append([-found[hold][0] / resistor for hold in holds])
    return StageNoise(np.asarray(phases), frequency, names, np.array(density), np.array(gain)), text


def kelvin(corner):
    return corner.temp + 273.15


def split_white_flicker(frequency, density):
    """Fit density = white + flicker / f^exponent, in relative error, for each row.

    Returns white, flicker (at 1 Hz) and exponent arrays. Both parts are kept non-negative: where
    the joint fit gives a negative part, the better single-part fit is taken. Raises ValueError on
    fewer than four frequencies or a density that is not finite and non-negative.
    """
    frequency = np.asarray(frequency, dtype=float)
    density = np.atleast_2d(np.asarray(density, dtype=float))
    if frequency.ndim != 1 or len(frequency) < 4 or np.any(frequency <= 0):
        raise ValueError("need at least four positive frequencies")
    if density.shape[-1] != len(frequency) or not np.all(np.isfinite(density)) or np.any(density < 0):
        raise ValueError("density must be finite, non-negative and match the frequencies")

    rows = len(density)
    white, flicker = np.zeros(rows), np.zeros(rows)
    exponent = np.ones(rows)
    best = np.full(rows, np.inf)
    floor = density.max(axis=1, keepdims=True) * 1e-12 + 1e-300
    weight = 1 / np.maximum(density, floor)
    for trial in FIT_EXPONENTS:
        slope = frequency ** -trial
        a, b = weight, weight * slope
        aa, ab, bb = (a * a).sum(1), (a * b).sum(1), (b * b).sum(1)
        ay, by = a.sum(1), b.sum(1)
        determinant = aa * bb - ab ** 2
        with np.errstate(divide="ignore", invalid="ignore"):
            w = (ay * bb - by * ab) / determinant
            f = (aa * by - ab * ay) / determinant
        joint = (w >= 0) & (f >= 0) & (determinant > 0)
        only_white = ay / aa
        only_flicker = by / bb
        candidates = [(np.where(joint, w, np.nan), np.where(joint, f, np.nan)),
                      (only_white, np.zeros(rows)), (np.zeros(rows), only_flicker)]
        for cw, cf in candidates:
            error = ((weight * (cw[:, None] + cf[:, None] * slope) - 1) ** 2).sum(1)
            better = np.isfinite(error) & (error < best)
            white[better], flicker[better], exponent[better], best[better] = cw[better], cf[better], trial, error[better]
    return white, flicker, exponent


# shared paths, the pump and the loop filter

@dataclasses.dataclass
class PathNoise:
    frequency: np.ndarray
    groups: dict                 # Hz²/Hz of ring frequency, by term
    devices: dict                # free-running L at 1 MHz, by device
    pump_frequency: np.ndarray
    pump: np.ndarray             # A²/Hz out of the pump with UP and DOWN on
    kvco: float


def path_noise(corner, point, cells, gains, pump_code):
    """Frequency noise of the ring from its band and tuning lines, and the pump's output noise.

    gains are the ring's frequency gains of the four lines (Hz/V). A noiseless behavioural source
    sums the lines with them, so the noise of every device reaches one output with the lines'
    correlation kept. The loop filter is in place on vtune, with vctrl fed from its dc value through
    a 1 GH inductor, which holds its dc value and leaves it open to noise as the pump's output
    would; the pump sits beside it with its output held at the same voltage and its current read
    through a noiseless 1 ohm."""
    vdd = corner.vdd
    body = testbench(corner, point, divider=False, pump=True)
    body += [f"vctrl_source vctrl_source 0 dc {point.vtune:.6f} ac 1", "ldc vctrl_source vctrl 1e9",
             "xfilter vdd 0 hold hold_b vctrl vtune loop_filter"]
    total = " + ".join(f"{gains[index] * 1e-6:.6e}*v(xring.{line})" for index, line in enumerate(LINES))
    body += [f"bfrequency ring_frequency 0 v = {total}"]
    body += ["xpump vdd 0 up up_b down down_b ibias_cp icp0 icp1 icp2 icp3 hold_b pump_out charge_pump",
             f"vup up_source 0 {vdd:g}", "rup up_source up 200", "vup_b up_b_source 0 0", "rup_b up_b_source up_b 200",
             f"vdown down_source 0 {vdd:g}", "rdown down_source down 200",
             "vdown_b down_b_source 0 0", "rdown_b down_b_source down_b 200",
             f"vpump pump_out pump_sense dc {point.vtune:.6f}", "rpump pump_sense 0 1 noisy=0"]
    for index in range(4):
        body += [f"vicp{index} icp{index}_source 0 {vdd * (pump_code >> index & 1):g}",
                 f"ricp{index} icp{index}_source icp{index} 200"]

    devices = {}
    for instance, cell in (("xbias", "bias"), ("xring", "ring_vco"), ("xfilter", "loop_filter"),
                           ("xbuffer", "clock_buffer")):
        devices.update(noise_vectors(cells, cell, instance))
    devices["xamp_diode"] = ["onoise.m.xamp_diode.msky130_fd_pr__nfet_01v8"]
    names = sorted(devices)
    vectors = ["onoise_spectrum"] + [vector for name in names for vector in devices[name]]
    commands, files = wrdata_commands("paths", vectors)
    control = ["op", "print v(vtune)", f"noise v(ring_frequency) vctrl_source {PATH_SWEEP}", "setplot noise1",
               *commands, f"noise v(pump_sense) vctrl_source {PATH_SWEEP}", "setplot noise3",
               "wrdata pump.txt onoise_spectrum",
               "tf v(ring_frequency) vctrl_source", "print transfer_function", "rusage time"]
    text = run_ngspice(deck(corner, "jitter path noise", body, control), "paths", corner)

    frequency, found = read_noise_files(corner.folder, files)
    groups = {"band_filter": 0, "v_to_i": 0, "loop_filter": 0, "bias_path": 0}
    for name in names:
        power = sum((found[vector] * 1e6) ** 2 for vector in devices[name])
        groups[path_group(name)] = groups[path_group(name)] + power
    listed = sum(groups.values())
    groups["bias_path"] = groups["bias_path"] + np.maximum((found["onoise_spectrum"] * 1e6) ** 2 - listed, 0)
    at = np.argmin(np.abs(frequency - 1e6))
    contributions = {name: float(sum((found[vector][at] * 1e6) ** 2 for vector in devices[name]) / (2 * frequency[at] ** 2))
                     for name in names}
    pump_frequency, pump = read_noise(corner.folder / "pump.txt", ["onoise_spectrum"])
    settled = re.findall(r"^v\(vtune\)\s*=\s*(\S+)", text, re.M)
    if not settled or abs(float(settled[0]) - point.vtune) > 0.01:
        raise failure(f"vtune settles at {settled[0] if settled else 'no value'} V in the path deck, not {point.vtune:.3f} V")
    transfer = re.findall(r"^transfer_function\s*=\s*(\S+)", text, re.M)
    if not transfer:
        raise failure("the path deck printed no transfer function")
    return PathNoise(frequency, groups, contributions, pump_frequency, pump["onoise_spectrum"] ** 2,
                     float(transfer[-1]) * 1e6), text


def path_group(name):
    parts = name.split(".")
    if parts[0] == "xfilter":
        return "loop_filter"
    if parts[0] == "xring" and len(parts) == 2:
        if any(re.fullmatch(rf"{prefix}\d*", parts[1]) for prefix in BAND_FILTER):
            return "band_filter"
        if any(re.fullmatch(rf"{prefix}\d*", parts[1]) for prefix in V_TO_I):
            return "v_to_i"
    return "bias_path"


# spectra

def integrated_jitter(frequency, spectrum, f0=OUTPUT_HZ, band=BAND_HZ):
    """rms jitter (s) of a single-sideband phase-noise spectrum L (1/Hz) over a band:
    sqrt(2 integral L df) / (2 pi f0), the spectrum interpolated log-log between its points."""
    frequency = np.asarray(frequency, dtype=float)
    spectrum = np.asarray(spectrum, dtype=float)
    if frequency.ndim != 1 or frequency.shape != spectrum.shape or len(frequency) < 2:
        raise ValueError("need matching one-dimensional frequency and spectrum arrays")
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise ValueError("frequencies must be positive and ascending")
    if not np.all(np.isfinite(spectrum)) or np.any(spectrum < 0):
        raise ValueError("spectrum must be finite and non-negative")
    if frequency[0] > band[0] * (1 + 1e-9) or frequency[-1] < band[1] * (1 - 1e-9):
        raise ValueError(f"spectrum covers {frequency[0]:g} to {frequency[-1]:g} Hz, not the band {band[0]:g} to {band[1]:g} Hz")

    fine = np.geomspace(band[0], band[1], 4001)
    level = np.exp(np.interp(np.log(fine), np.log(frequency), np.log(np.maximum(spectrum, 1e-300))))
    area = np.trapezoid(level * fine, np.log(fine))
    return math.sqrt(2 * area) / (2 * math.pi * f0)


def phase_noise_fit(frequency, spectrum, f0=OUTPUT_HZ, band=KAPPA_FIT_HZ):
    """kappa (sqrt s) and the 1/f^3 corner (Hz) of a free-running spectrum, from a fit of
    L = f0^2 kappa^2 / f^2 (1 + corner / f) over the band, in relative error."""
    frequency = np.asarray(frequency, dtype=float)
    spectrum = np.asarray(spectrum, dtype=float)
    inside = (frequency >= band[0]) & (frequency <= band[1])
    if inside.sum() < 4:
        raise ValueError("need at least four points of the spectrum inside the fit band")
    if not np.all(np.isfinite(spectrum[inside])) or np.any(spectrum[inside] <= 0):
        raise ValueError("spectrum must be finite and positive inside the fit band")
    offset, level = frequency[inside], spectrum[inside]
    design = np.column_stack((offset ** -2, offset ** -3)) / level[:, None]
    (white, flicker), *_ = np.linalg.lstsq(design, np.ones(len(level)), rcond=None)
    if flicker < 0:
        white, flicker = np.sum(design[:, 0]) / np.sum(design[:, 0] ** 2), 0.0
    if white <= 0:
        raise ValueError("the spectrum has no 1/f^2 part inside the fit band")
    return math.sqrt(white) / f0, flicker / white


def dbc(value):
    return 10 * math.log10(value)


@dataclasses.dataclass
class RingNoise:
    kappa: float
    frequency: np.ndarray
    free_running: dict
    sensitivity_gain: np.ndarray
    flicker_devices: dict


def ring_spectra(sensitivity, noise, ring_hz, frequency, line_gain, gates):
    """The ring's own white and flicker spectra (free-running L, 1/Hz).

    line_gain holds the measured frequency gains of the four lines (Hz/V) and gates maps the
    stage's devices to the line on their gate. The frozen cycle has no memory on the switches'
    source nodes, so it misjudges how slow changes of a leg's current move the period. The flicker
    of every device on a line is therefore scaled by the square of that line's measured gain over
    the gain that the frozen cycle gives it.
    """
    grid = np.linspace(0, 1, PHASE_POINTS, endpoint=False)
    sense = periodic(sensitivity.phase, sensitivity.per_charge, grid)
    count, devices, points = noise.density.shape
    white, flicker, exponent = (part.reshape(count, devices)
                                for part in split_white_flicker(noise.frequency, noise.density.reshape(-1, points)))

    # white noise folds through the whole sensitivity, into a 1/f^2 spectrum of kappa
    white_total = periodic(noise.phase, white.sum(1), grid)
    kappa = math.sqrt(STAGES / 2 * np.mean(sense ** 2 * white_total))

    # slow noise moves the period through the mean of the sensitivity, weighted by the noise's own
    # amplitude over the cycle, device by device
    sensitivity_gain = np.array([-ring_hz * STAGES * np.mean(sense * periodic(noise.phase, noise.line_gain[:, line], grid))
                                 for line in range(len(LINES))])
    ratio = np.divide(np.asarray(line_gain, dtype=float), sensitivity_gain, out=np.ones(len(LINES)),
                      where=sensitivity_gain != 0)
    instances = [name.split(".")[-1] for name in noise.devices]
    scale = np.array([ratio[LINES.index(gates[name])] ** 2 if name in gates else 1.0 for name in instances])
    weights = np.array([np.mean(sense * periodic(noise.phase, np.eye(count)[index], grid)) for index in range(count)])
    amplitude = np.sqrt(flicker[:, :, None] * frequency[None, None, :] ** -exponent[:, :, None])
    relative = STAGES * scale[:, None] * np.einsum("p,pdf->df", weights, amplitude) ** 2
    spectra = {"ring_white": OUTPUT_HZ ** 2 * kappa ** 2 / frequency ** 2,
               "ring_flicker": OUTPUT_HZ ** 2 * relative.sum(0) / (2 * frequency ** 2)}
    at = np.argmin(np.abs(frequency - 1e6))
    flicker_devices = {name: float(OUTPUT_HZ ** 2 * relative[index, at] / (2 * frequency[at] ** 2))
                       for index, name in enumerate(noise.devices)}
    return RingNoise(kappa, frequency, spectra, sensitivity_gain, flicker_devices)


def resample(frequency, values, at):
    return np.exp(np.interp(np.log(at), np.log(frequency), np.log(np.maximum(values, 1e-300))))


# estimate

def estimate(corner, fit, loop, folder, band=None, pump_code=None):
    """Random jitter at 700 MHz, 10 kHz to 25 MHz, closed loop, at one corner, with every term.

    corner is a benches.spice.Corner, fit the dict of benches.fit.read_fit for the same corner, loop a
    model.loop.Loop for N = 14 at the locked band and vtune, band and pump_code the controller's
    choice (by default the band it would choose and the code nearest the loop's pump current at
    PUMP_UNIT_A a step). Simulations run in folder, which
    receives phase_noise.txt (the closed-loop spectrum of every term). Every figure is an estimate
    from simulated device noise.
    """
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    corner = dataclasses.replace(corner, folder=folder)
    started = cpu_seconds()

    point = operating_point(fit, corner.vdd, band=band)
    cells = subcircuits(corner.netlist)
    noise_corner = corner
    if "ring_vco" in cells and "ring_vco_stage" not in cells:
        noise_corner = dataclasses.replace(corner, netlist=schematic_ring(corner.netlist, folder))
        cells = subcircuits(noise_corner.netlist)
    for cell in ("ring_vco", "ring_vco_stage", "bias", "loop_filter", "charge_pump", "clock_buffer", "divider"):
        if cell not in cells:
            raise failure(f"the netlist {corner.netlist} has no subcircuit {cell}")

    pump_a = 2 * math.pi * abs(loop.reference_transfer(1e6)) / abs(loop.pump_transfer(1e6))
    if pump_code is None:
        pump_code = min(max(round(pump_a / PUMP_UNIT_A), 1), 15)

    # the kicks, the stage noise and the line gains with the shared paths each need only the free
    # run, so their three ngspice runs go side by side
    free = free_run(corner, point)
    phases, kicks = kick_plan(free)

    def gains_and_paths():
        gain, _ = line_gains(corner, point, free)
        return gain, path_noise(noise_corner, point, cells, gain, pump_code)[0]

    with concurrent.futures.ThreadPoolExecutor(3) as pool:
        kicked = pool.submit(kick_run, corner, point, free, kicks)
        staged = pool.submit(stage_noise, noise_corner, point, free, phases, cells)
        lined = pool.submit(gains_and_paths)
        edges, noise, (gain, paths) = kicked.result()[0], staged.result()[0], lined.result()

    # impulse sensitivity and the ring's own devices
    sensitivity = impulse_sensitivity(edges, kicks, free.period)
    if abs(sensitivity.linearity - 1) > LINEARITY_BOUND:
        raise failure(f"half kicks gave {sensitivity.linearity:.3f} of the full kicks' sensitivity, "
                      "so the kicks are not small enough to stay linear")
    frequency = np.geomspace(1e3, 1e9, SPECTRUM_POINTS)
    ring = ring_spectra(sensitivity, noise, 1 / free.period, frequency, gain, gate_lines(cells))

    # shared paths, the loop filter and the pump
    free_running = dict(ring.free_running)
    for name, density in paths.groups.items():
        free_running[name] = resample(paths.frequency, density, frequency) / (2 * frequency ** 2)

    if abs(paths.kvco / point.kvco - 1) > KVCO_BOUND:
        raise failure(f"the lines' gains give {paths.kvco / 1e6:.0f} MHz/V from vtune, the fit's table "
                      f"{point.kvco / 1e6:.0f} MHz/V")

    # the pump's noise is gated by its duty, which passes the white part in proportion and the
    # slow part in proportion to the square
    duty = (float(fit["reset_delay_s"]) + PHASE_ERROR_S) * float(fit["reference_hz"])
    white, flicker, exponent = split_white_flicker(paths.pump_frequency, paths.pump)
    pump_current = duty * white[0] + duty ** 2 * flicker[0] * frequency ** -exponent[0]

    # closed loop
    closed = {name: np.abs(loop.vco_transfer(frequency)) ** 2 * free_running[name] for name in free_running}
    closed["pump"] = np.abs(loop.pump_transfer(frequency)) ** 2 * pump_current / 2
    total = sum(closed[name] for name in TERMS)
    ring_total = sum(free_running[name] for name in RING_TERMS)
    kappa, corner_hz = phase_noise_fit(frequency, ring_total)

    result = {"jitter_ps": integrated_jitter(frequency, total) * 1e12}
    for name in TERMS:
        result[f"{name}_ps"] = integrated_jitter(frequency, closed[name]) * 1e12
    result.update({
        "kappa_sqrt_s": kappa,
        "kappa_ring_sqrt_s": ring.kappa,
        "phase_noise_1mhz_dbc_hz": dbc(float(resample(frequency, ring_total, np.array([1e6]))[0])),
        "flicker_corner_hz": corner_hz,
        "band": point.band,
        "vtune_v": point.vtune,
        "ring_frequency_hz": 1 / free.period,
        "kvco_hz_per_v": point.kvco,
        "kvco_lines_hz_per_v": paths.kvco,
        "bandwidth_hz": loop.unity_gain_hz(),
        "pump_a": pump_a,
        "pump_code": pump_code,
        "pump_duty": duty,
        "kick_linearity": sensitivity.linearity,
        "kick_residual_s": sensitivity.residual,
        "cpu_s": cpu_seconds() - started,
    })
    for index, line in enumerate(LINES):
        result[f"gain_{line}_hz_per_v"] = float(gain[index])
        result[f"gain_{line}_frozen_hz_per_v"] = float(ring.sensitivity_gain[index])

    write_results(folder / "phase_noise.txt", corner, result, frequency, closed, total, ring_total)
    np.savetxt(folder / "sensitivity.txt", np.column_stack((sensitivity.phase, sensitivity.per_charge)),
               header="phase per_charge_s_per_c", comments="")
    ranked = sorted(list(paths.devices.items()) + [(name.replace("xstage1", "xstage*"), value)
                                                   for name, value in ring.flicker_devices.items()],
                    key=lambda item: -item[1])
    (folder / "devices.txt").write_text("".join(f"{name} {dbc(max(value, 1e-30)):.1f}\n" for name, value in ranked[:40]))
    return result


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def write_results(path, corner, result, frequency, closed, total, ring_total):
    header = [f"# label {LABEL}", f"# corner {corner.name}", f"# temp_c {corner.temp:g}", f"# vdd_v {corner.vdd:g}"]
    header += [f"# {name} {value:.6g}" for name, value in result.items()]
    columns = ["frequency", *TERMS, "total", "ring_free_running"]
    table = np.column_stack([frequency, *(closed[name] for name in TERMS), total, ring_total])
    lines = header + [" ".join(columns)] + [" ".join(f"{value:.6e}" for value in row) for row in table]
    path.write_text("\n".join(lines) + "\n")


def read_results(path):
    """The figures and spectra that estimate() wrote: a dict of figures (numbers, and text where a
    value is not a number) and a dict of arrays by column name."""
    figures, rows, columns = {}, [], None
    for number, line in enumerate(pathlib.Path(path).read_text().splitlines(), 1):
        if line.startswith("#"):
            key, _, value = line[1:].strip().partition(" ")
            try:
                figures[key] = float(value)
            except ValueError:
                figures[key] = value
        elif columns is None:
            columns = line.split()
        elif line.strip():
            fields = line.split()
            if len(fields) != len(columns):
                raise ValueError(f"{path}:{number}: {len(fields)} fields, header has {len(columns)}")
            rows.append([float(field) for field in fields])
    if columns is None or len(rows) < 2:
        raise ValueError(f"{path}: no spectrum")
    table = np.array(rows)
    return figures, {name: table[:, index] for index, name in enumerate(columns)}
