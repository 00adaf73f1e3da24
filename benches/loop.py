import argparse
import concurrent.futures
import dataclasses
import math
import pathlib
import re
import sys
import time as clock

import numpy

from benches import measure
from benches.spice import Corner, analysis_seconds, run_ngspice
from model.control import ICP_SCALES, band_count, band_step, pump_code

ROOT = pathlib.Path(__file__).resolve().parent.parent
BLOCKS = ("bias", "pfd", "charge_pump", "loop_filter", "ring_vco", "divider", "clock_buffer")

REFERENCE_HZ = 50e6
RATIO = 14
RATIOS = range(8, 15)
OUTPUT_HZ = REFERENCE_HZ * RATIO
START_ERROR_S = 1.5e-9
# the start's tail left in the held window, a ninth of the detector's static error under mismatch
TAIL_BOUND_S = 5e-12
TUNE_STEP_V = 0.1
# the regulated ring's fine part flattens where its pair runs out of tail current, which two secant
# steps cannot see, so its preset is measured and must lie this close to the output frequency
PRESET_TOLERANCE = 0.005
# the start's pump pulses lift vtune by up to 0.21 V over the preset (ss), and the model's band row
# must cover that
START_SWING_V = 0.3
# spur of a ring that nothing modulates, at this time step (python3 -m benches.loop --floor at tt); a
# noiseless run's spur under it means nothing, so the figure is printed as this bound
SPUR_FLOOR_DBC = -67.8
HELD_CYCLES = 20
# the reference is delayed by FIT_STEP_S after the held cycles for the gain fit, small enough that
# the pump's pulses move vctrl by under 0.1 V at ss, and the run ends once the linear loop's
# response stays within FIT_SHARE of it
FIT_STEP_S = 0.25e-9
FIT_SHARE = 0.1
MAXIMUM_OFFSET_PPM = 20000
LOCK_BOUND_S = 150e-12
HOLD_S = 60e-9
EDGE_S = 100e-12
# 50 steps a cycle at 700 MHz
MAXIMUM_STEP_S = 28e-12
RING_NODE = "n1"


@dataclasses.dataclass(frozen=True)
class Variant:
    name: str
    core: str
    ring: str
    kick_node: str
    # subcircuits that no cell holds, which the decks include themselves
    includes: tuple = ()
    # the ring's node that the operating point starts low, relative to the ring instance's parent
    low_node: str = ""
    options: str = ""
    # the ring's lines hold an offset while hold is high, so the lock is read with hold low
    held_offset: bool = False

    @property
    def scale(self):
        return ICP_SCALES[self.name]


VARIANTS = {
    "bare": Variant("bare", "pll_core", "ring_vco", RING_NODE),
    # the regulated ring starts as its ring bench does, with n1 alone held and osc set low, and gmin
    # stepping first with 200 iterations a step, because source stepping failed at some of its points
    "regulated": Variant("regulated", "pll_core_regulated", "ring_vco_regulated", f"xring.{RING_NODE}", ("ip/ring_vco_regulated.spice",), "osc",
                         ".option gminsteps=1 itl2=200", True),
}
BARE = VARIANTS["bare"]

def bits(value, width):
    return [(value >> index) & 1 for index in range(width)]


def subcircuit(block, behavioural):
    return f"{block}_behavioural" if block in behavioural else block


def core_text(behavioural, variant=BARE):
    """pll_core with the chosen blocks swapped for their stand-ins, and the filter's precharge held
    off, so that the filter starts at the preset vtune while hold parks the pump and the pfd. The
    deck then gives the filter its dc level through 10 Mohm, whose pull over the run is under
    0.1 ps of static phase error."""
    text = (ROOT / f"ip/{variant.core}.spice").read_text()
    text, count = re.subn(r"(?m)^xfilter (\S+) (\S+) hold hold_b ", r"xfilter \1 \2 \2 \1 ", text)
    if count != 1:
        raise SystemExit(f"pll: {variant.core} has no filter instance on hold and hold_b")
    # a stand-in takes none of the block's instance parameters
    for block in behavioural:
        text = re.sub(rf"(?m)^(x\w+ .*?) {block}(?: \w+=\S+)*$", rf"\1 {block}_behavioural", text)
    # the regulator's follower leaves about 10 mV on its set line while hold is high, which drains
    # over several microseconds once hold falls, so its hold is tied low and the dc point starts it
    # with its lines settled, as they are in lock
    if variant.held_offset:
        text, count = re.subn(rf"(?m)^(xring .*) hold (\S+) {variant.ring}$", rf"\1 vss \2 {variant.ring}", text)
        if count != 1:
            raise SystemExit(f"pll: {variant.core} has no {variant.ring} instance on hold")
    return text


def sources(corner, band, pump_code, ratio, release=None, held=True):
    """Control inputs as the logic drives them, each through 200 ohm. hold falls at release, if given,
    and is low throughout unless held."""
    levels = {"pd": 0, "hold": int(held), "hold_b": 1 - int(held), "vco_en": 1}
    levels |= {f"band{index}": bit for index, bit in enumerate(bits(band, 4))}
    levels |= {f"icp{index}": bit for index, bit in enumerate(bits(pump_code, 4))}
    levels |= {f"n{index}": bit for index, bit in enumerate(bits(ratio - 8, 3))}
    lines = []
    for name, level in levels.items():
        value = f"{level * corner.vdd:g}"
        if release is not None and name in ("hold", "hold_b"):
            after = (1 - level) * corner.vdd
            value = f"pwl(0 {value} {release:.6e} {value} {release + EDGE_S:.6e} {after:g})"
        lines.append(f"v{name} {name}_source 0 {value}")
        lines.append(f"r{name} {name}_source {name} 200")
    return lines


def kick(ring, behavioural, variant=BARE):
    """The decks start from a dc point with en and hold high, as the band search leaves the ring, so
    its band lines start settled; one stage node is pulled off the metastable point to start it."""
    if "ring_vco" in behavioural:
        return []
    lines = [f".ic v({ring}.{variant.kick_node})=0"]
    if variant.low_node:
        parent = ring.rpartition(".")[0]
        lines.append(f".nodeset v({parent + '.' if parent else ''}{variant.low_node})=0")
    return lines + ([variant.options] if variant.options else [])


def preamble(corner, title, behavioural, variant=BARE):
    lines = [f"* {title} at {corner.name}", f".include {corner.header}", f".include {corner.netlist}"]
    lines += [f".include {ROOT / path}" for path in variant.includes]
    if behavioural:
        lines.append(f".include {ROOT / 'benches/behavioural.spice'}")
    return lines + [f"vdd vdd 0 {corner.vdd:g}", ".option method=trap klu"]


def transient(stop, vectors, tag):
    return [
        f".save {' '.join(vectors)}",
        f".tran 5p {stop:.6e} 0 {MAXIMUM_STEP_S:.3e}",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "run",
        "rusage time",
        f"wrdata {tag}.txt {' '.join(vectors)}",
        ".endc",
        ".end",
    ]


def ring_deck(corner, band, behavioural, vtune, stop, tag, ratio=RATIO, variant=BARE, vectors=("v(clk_out)",),
              held=True):
    """Rising edges of clk_out, or with more vectors the waves of all of them."""
    lines = preamble(corner, "free-running ring", behavioural, variant)
    lines += sources(corner, band, 8, ratio, held=held)
    lines += [
        f"xbias vdd 0 pd ibias_cp ibias_vco ibias_amp {subcircuit('bias', behavioural)}",
        f"vtune vtune 0 {vtune:.6g}",
        f"xring vdd 0 vtune band0 band1 band2 band3 ibias_vco vco_en hold osc {subcircuit(variant.ring, behavioural)}",
        f"xdivider vdd 0 osc n0 n1 n2 fb_clk {subcircuit('divider', behavioural)}",
        f"xbuffer vdd 0 osc clk_out {subcircuit('clock_buffer', behavioural)}",
        "cw_osc osc 0 8f",
        "cspine clk_out 0 200f",
        "cfb fb_clk 0 10f",
        *kick("xring", behavioural, variant),
        *transient(stop, list(vectors), tag),
    ]
    run_ngspice("\n".join(lines) + "\n", tag, corner)
    waves = measure.read_wrdata(corner.folder / f"{tag}.txt")
    if tuple(vectors) != ("v(clk_out)",):
        return waves
    return measure.crossings(waves["time"], waves["v(clk_out)"], corner.vdd / 2, "rise")


def spur_floor(corner, band, vtune, behavioural, ratio=RATIO, variant=BARE):
    """The spur read on a ring that nothing modulates, at the loop's time step: the numerical floor
    under which a noiseless run's spur means nothing."""
    edges = ring_deck(corner, band, behavioural, vtune, 60e-9 + (HELD_CYCLES + 1) / REFERENCE_HZ, "floor", ratio, variant)
    return measure.spur_dbc(edges[edges > 60e-9][: HELD_CYCLES * ratio], REFERENCE_HZ)


def ring_frequency(corner, band, behavioural, ratio=RATIO, variant=BARE):
    """Output frequency with vtune at vdd/2, as the band search counts it."""
    edges = ring_deck(corner, band, behavioural, corner.vdd / 2, 60e-9, f"band{band}", ratio, variant)
    edges = edges[edges > 20e-9]
    if len(edges) < 4:
        raise SystemExit(f"pll: the ring gave {len(edges)} edges at band {band}")
    return (len(edges) - 1) / (edges[-1] - edges[0])


def preset(corner, behavioural, ratio=RATIO, variant=BARE):
    """The band that the controller would choose for N = ratio, its frequency at vdd/2, and the band
    step in counts of the divided-by-8 clock, as the controller measures it.

    The search ends at the highest band whose frequency at vdd/2 is at or below the output frequency,
    or at band 0. The step is taken between that band and the one above (14 and 15 when the search
    ends at 15). The band above is then chosen only when the output frequency lies strictly above the
    midpoint of the two, which the controller tests as 32 N > count_low + count_high. Here the test
    is made on the frequencies rounded to whole counts. A tie keeps the searched band, and so does a
    search that ends at band 15.
    """
    output_hz = REFERENCE_HZ * ratio
    found = {}

    def frequency(band):
        if band not in found:
            found[band] = ring_frequency(corner, band, behavioural, ratio, variant)
        return found[band]

    searched = 0
    for bit in (8, 4, 2, 1):
        if frequency(searched + bit) <= output_hz:
            searched += bit
    lower = min(searched, 14)
    step = band_step(frequency(lower), frequency(lower + 1))

    band = searched
    if searched < 15:
        counts = band_count(frequency(searched)) + band_count(frequency(searched + 1))
        if 2 * band_count(output_hz) > counts:
            band = searched + 1
    return band, frequency(band), step


def ring_frequency_at(corner, band, vtune, behavioural, tag, ratio=RATIO, variant=BARE):
    """Output frequency as the loop sees it, with hold low where the variant's lines differ."""
    edges = ring_deck(corner, band, behavioural, vtune, 60e-9, tag, ratio, variant, held=not variant.held_offset)
    edges = edges[edges > 20e-9]
    if len(edges) < 4:
        raise SystemExit(f"pll: the ring gave {len(edges)} edges at band {band}, vtune {vtune:.3f} V")
    return (len(edges) - 1) / (edges[-1] - edges[0])


def preset_vtune(corner, band, frequency, behavioural, ratio=RATIO, offset_ppm=0.0, variant=BARE):
    """vtune at which the chosen band gives the output frequency, by two secant steps from vdd/2, so
    that the loop starts with a phase error and no frequency error, and the last secant's slope. A
    nonzero offset_ppm moves the preset along that slope so that the ring starts this far fast."""
    output_hz = REFERENCE_HZ * ratio
    points = [(corner.vdd / 2, frequency)]
    vtune = corner.vdd / 2 + (TUNE_STEP_V if frequency < output_hz else -TUNE_STEP_V)
    for index in range(2):
        points.append((vtune, ring_frequency_at(corner, band, vtune, behavioural, f"tune{index}", ratio, variant)))
        (v0, f0), (v1, f1) = points[-2:]
        if f1 == f0:
            raise SystemExit("pll: the ring does not tune at the preset band")
        slope = (f1 - f0) / (v1 - v0)
        vtune = v1 + (output_hz - f1) / slope
    vtune += output_hz * offset_ppm * 1e-6 / slope
    low, high = 0.3, corner.vdd - 0.3
    if not low <= vtune <= high:
        raise SystemExit(f"pll: the preset band needs vtune {vtune:.3f} V, outside {low} to {high:.2f} V")
    return vtune, slope


def loop_deck(corner, band, code, vtune, behavioural, release, ref_edges, stop, tag, ratio=RATIO, variant=BARE):
    lines = preamble(corner, "closed loop", behavioural, variant)
    lines.append(core_text(behavioural, variant))
    lines += sources(corner, band, code, ratio, release)
    lines += [f"vpreset preset_source 0 {vtune:.6g}", "rpreset preset_source xcore.xfilter.c1_top 10meg"]
    half = 0.5 / REFERENCE_HZ
    points = ["0 0"]
    for start in ref_edges:
        points += [f"{start - EDGE_S / 2:.6e} 0", f"{start + EDGE_S / 2:.6e} {corner.vdd:g}",
                   f"{start + half - EDGE_S / 2:.6e} {corner.vdd:g}", f"{start + half + EDGE_S / 2:.6e} 0"]
    reference = "pwl(" + " ".join(points) + ")" if ref_edges else "0"
    lines += [
        f"vref ref_source 0 {reference}",
        "rref ref_source ref_clk 200",
        f"xcore vdd 0 pd ref_clk hold hold_b vco_en band0 band1 band2 band3 icp0 icp1 icp2 icp3 n0 n1 n2 clk_out fb_clk ibias_amp {variant.core}",
        "cspine clk_out 0 200f",
        "cfb fb_clk 0 2f",
        *kick("xcore.xring", behavioural, variant),
        *transient(stop, ["v(ref_clk)", "v(fb_clk)", "v(clk_out)", "v(xcore.vtune)", "v(xcore.vctrl)",
                          "v(xcore.xfilter.c1_top)", "i(vdd)"], tag),
    ]
    return "\n".join(lines) + "\n"


def start(corner, band, code, vtune, behavioural, ratio=RATIO, variant=BARE):
    """Reference edges and the release of hold. The divider runs from an arbitrary count while hold
    is high, so its edges are found in a first run with hold never released; the first reference
    edge after the release then leads a divider edge by the start error, and hold falls on the
    reference's falling edge before it, as the controller releases it."""
    run_ngspice(loop_deck(corner, band, code, vtune, behavioural, None, [], HOLD_S + 2 / REFERENCE_HZ, "start", ratio,
                          variant), "start", corner)
    waves = measure.read_wrdata(corner.folder / "start.txt")
    edges = measure.crossings(waves["time"], waves["v(fb_clk)"], corner.vdd / 2, "rise")
    edges = edges[edges > HOLD_S]
    if not len(edges):
        raise SystemExit("pll: the divider gave no edge while hold was high")
    first = edges[0] - START_ERROR_S
    period = 1 / REFERENCE_HZ
    release = first - period / 2 + EDGE_S
    early = int((first - 2e-9) // period)
    return release, [first + k * period for k in range(-early, 0)], first


def band_indices(grid, vtune):
    """The grid points from one under the pair around vtune to the first at or over vtune +
    START_SWING_V, as far as the grid goes."""
    upper = int(numpy.searchsorted(grid, vtune))
    top = int(numpy.searchsorted(grid, vtune + START_SWING_V))
    return list(range(max(0, upper - 2), min(len(grid), top + 1)))


def band_row(corner, band, vtune, slope, log, ratio=RATIO):
    """The preset band's frequency at the vtune grid points near the lock, and the divider delay at
    N = ratio, by the block fit's own ring runs, all set to that N. The estimates follow the preset's
    last secant, and a point that its window or time step missed runs again with a better one."""
    from benches import fit

    output_hz = REFERENCE_HZ * ratio
    grid = fit.span_grid(corner.vdd, fit.VTUNE_STEP_V)
    indices = band_indices(grid, vtune)
    if len(indices) < 2:
        raise SystemExit(f"pll: vtune {vtune:.3f} V leaves fewer than two grid points")
    estimates = {index: output_hz + slope * (grid[index] - vtune) for index in indices}
    if min(estimates.values()) <= 0:
        raise SystemExit(f"pll: the preset's slope of {slope:.4g} Hz/V gives no estimate near the lock")
    margins = dict.fromkeys(indices, fit.ESTIMATE_MARGIN)
    nearest = sorted(indices, key=lambda index: abs(estimates[index] - output_hz))[:fit.DIVIDER_POINTS]
    measured, delays = {}, []
    level = corner.vdd / 2
    for attempt in range(fit.MAXIMUM_ATTEMPTS):
        left = [index for index in indices if index not in measured]
        if not left:
            break
        transients = [fit.point_run(band, index, estimates[index], margins[index],
                                    fit.DIVIDER_CYCLES if index in nearest else fit.WINDOW_CYCLES, ratio)
                      for index in left]
        tag = f"row_{attempt}"
        runs = [fit.transient_sources(corner, transient, grid) for transient in transients]
        text = run_ngspice(fit.ring_deck(corner, f"band {band} near the lock, attempt {attempt}", runs, tag), tag, corner)
        for count, transient in enumerate(transients):
            waves = measure.read_wrdata(corner.folder / f"{tag}_{count}.txt")
            periods = fit.stage_periods(waves["time"], [waves[f"v(xring.{stage})"] for stage in fit.STAGES], level)
            frequency = fit.window_frequencies(periods, [(transient.measure_from, transient.stop)])[0]
            index = transient.index
            if not math.isfinite(frequency):
                estimates[index] *= 0.8
            elif 1 / (transient.tmax * frequency) < fit.STEPS_PER_CYCLE:
                estimates[index], margins[index] = frequency, fit.OBSERVED_MARGIN
            else:
                measured[index] = frequency
            osc = measure.crossings(waves["time"], waves["v(osc)"], level, "rise")
            fb = measure.crossings(waves["time"], waves["v(fb_clk)"], level, "rise")
            delays += list(fit.divider_delays(osc, fb, output_hz, transient.measure_from))
        log.append(f"{tag}: {len(left)} points, {sum(index in measured for index in left)} measured, "
                   f"{analysis_seconds(text):.1f} s")
    missing = [f"{grid[index]:.2f} V" for index in indices if index not in measured]
    if missing:
        raise SystemExit(f"pll: band {band} was not measured at {', '.join(missing)} in {fit.MAXIMUM_ATTEMPTS} attempts")
    if not delays:
        raise SystemExit(f"pll: no divider edge was seen near N = {ratio}")
    log.append(f"band {band}: " + ", ".join(f"{grid[index]:.2f} V {measured[index] / 1e6:.2f} MHz" for index in indices))
    log.append(f"divider delay at N = {ratio}: {numpy.mean(delays) * 1e12:.1f} ps, {len(delays)} edges")
    return grid[indices], numpy.array([measured[index] for index in indices]), float(numpy.mean(delays))


def point_figures(waves, level, output_hz, after):
    """Frequency of clk_out's rising edges after a time, and the delays from osc to fb_clk there."""
    from benches import fit

    try:
        time, osc, feedback, output = (waves[name] for name in ("time", "v(osc)", "v(fb_clk)", "v(clk_out)"))
    except KeyError as error:
        raise SystemExit(f"pll: the ring run lacks {error}") from None
    edges = measure.crossings(time, output, level, "rise")
    edges = edges[edges > after]
    if len(edges) < 4:
        raise SystemExit(f"pll: the ring gave {len(edges)} output edges after {after * 1e9:g} ns")
    frequency = (len(edges) - 1) / (edges[-1] - edges[0])
    delays = fit.divider_delays(measure.crossings(time, osc, level, "rise"),
                                measure.crossings(time, feedback, level, "rise"), output_hz, after)
    return frequency, delays


def regulated_band_row(corner, band, vtune, log, ratio=RATIO, variant=VARIANTS["regulated"]):
    """The preset band's frequency at the vtune grid points near the lock, and the divider delay, each
    point a run of the ring as the preset reads it. The block fit's ring runs hold the bare ring's
    nodes and kick, so they cannot serve here."""
    from benches import fit

    output_hz = REFERENCE_HZ * ratio
    grid = fit.span_grid(corner.vdd, fit.VTUNE_STEP_V)
    indices = band_indices(grid, vtune)
    if len(indices) < 2:
        raise SystemExit(f"pll: vtune {vtune:.3f} V leaves fewer than two grid points")

    def point(index):
        waves = ring_deck(corner, band, [], grid[index], 60e-9, f"row_{index}", ratio, variant,
                          ("v(osc)", "v(fb_clk)", "v(clk_out)"), held=not variant.held_offset)
        return point_figures(waves, corner.vdd / 2, output_hz, 20e-9)

    # two rings at a time
    with concurrent.futures.ThreadPoolExecutor(2) as pool:
        results = list(pool.map(point, indices))
    row = numpy.array([frequency for frequency, _ in results])
    delays = numpy.concatenate([found for _, found in results])
    if not len(delays):
        raise SystemExit(f"pll: no divider edge was seen near N = {ratio}")
    log.append(f"band {band}: " + ", ".join(f"{grid[index]:.2f} V {frequency / 1e6:.2f} MHz"
                                            for index, frequency in zip(indices, row)))
    log.append(f"divider delay at N = {ratio}: {numpy.mean(delays) * 1e12:.1f} ps, {len(delays)} edges")
    return grid[indices], row, float(numpy.mean(delays))


def variant_text(text, variant):
    """A block fit's deck with the variant's ring in place of ring_vco as the load of vtune and ibias_vco,
    started as the variant's own decks start it."""
    if variant is BARE:
        return text
    text, count = re.subn(r"(?m)^(xring .*) ring_vco$", rf"\1 {variant.ring}", text)
    supply = re.search(r"(?m)^vdd vdd 0 .*$", text)
    if count != 1 or not supply:
        raise SystemExit("pll: a fit deck has no single ring_vco instance or no vdd source")
    added = [f".include {ROOT / path}" for path in variant.includes] + kick("xring", [], variant)[1:]
    return text[:supply.end()] + "\n" + "\n".join(added) + text[supply.end():]


def filter_elements(corner, log, variant=BARE):
    """The block fit's filter elements, with the variant's ring loading vtune."""
    from benches import fit

    if variant is BARE:
        return fit.filter_elements(corner, log)
    run_ngspice(variant_text(fit.filter_deck(corner, pump=fit.pump_cell(variant.ring)), variant), "filter", corner)
    into_ctrl = measure.read_wrdata(corner.folder / "filter_ctrl.txt")
    into_tune = measure.read_wrdata(corner.folder / "filter_tune.txt")
    frequency = next(iter(into_ctrl.values()))
    impedance = numpy.empty((len(frequency), 2, 2), dtype=complex)
    for column, waves in enumerate((into_ctrl, into_tune)):
        impedance[:, column, 0] = waves["ctrl_re"] + 1j * waves["ctrl_im"]
        impedance[:, column, 1] = waves["tune_re"] + 1j * waves["tune_im"]
    values = fit.fit_filter(frequency, impedance)
    log.append("filter fit: " + ", ".join(f"{key} {value:.4g}" for key, value in values.items()))
    if values["error"] > fit.FIT_TOLERANCE:
        raise SystemExit(f"pll: the filter network misses the simulated impedance by {values['error']:.1%}")
    return {key: value for key, value in values.items() if key != "error"}


def bias_start(corner, log, variant=BARE):
    """The block fit's bias start, with the variant's ring drawing ibias_vco."""
    from benches import fit

    if variant is BARE:
        return fit.bias_start(corner, log)
    run_ngspice(variant_text(fit.bias_deck(corner, pump=fit.pump_cell(variant.ring)), variant), "bias", corner)
    waves = measure.read_wrdata(corner.folder / "bias.txt")
    falls = measure.crossings(waves["time"], waves["v(pd)"], corner.vdd / 2, "fall")
    if len(falls) != 1:
        raise SystemExit(f"pll: pd fell {len(falls)} times in the bias run")
    currents = [waves["i(vsense_cp)"], waves["i(vsense_vco)"]]
    try:
        begun = fit.settling_time(waves["time"], currents, falls[0], fit.BIAS_TOLERANCE)
    except ValueError as error:
        raise SystemExit(f"pll: bias start-up, {error}") from None
    log.append(f"bias: start {begun * 1e9:.0f} ns")
    return begun


def loop_fit(corner, band, vtune, slope, ratio=RATIO, variant=BARE):
    """What the settling and the comparison use, in a folder of its own: the pump table, the detector,
    the filter, the precharge and bias start, and the preset band near the lock, whose fit file
    declares that band alone."""
    from benches import fit

    folder = corner.folder / "fit"
    folder.mkdir(exist_ok=True)
    fitting = dataclasses.replace(corner, folder=folder)
    log = [f"corner {corner.name}, {corner.temp:g} C, {corner.vdd:g} V, band {band}, vtune {vtune:.4f} V"]
    values = {"corner": corner.name, "temp_c": corner.temp, "vdd_v": corner.vdd, "reference_hz": REFERENCE_HZ,
              "window_low_v": fit.WINDOW_MARGIN_V, "window_high_v": corner.vdd - fit.WINDOW_MARGIN_V}
    began = clock.perf_counter()
    try:
        values["vctrl"], values["up"], values["down"] = fit.pump_table(fitting, log, variant.ring)
        values["pfd_delay_s"], values["reset_delay_s"] = fit.pfd_timing(fitting, log, variant.ring)
        values |= filter_elements(fitting, log, variant)
        values["precharge_v"], values["precharge_ohm"] = fit.precharge(fitting, log)
        values["bias_start_s"] = bias_start(fitting, log, variant)
        if variant is BARE:
            values["vtune"], row, values["divider_delay_s"] = band_row(fitting, band, vtune, slope, log, ratio)
        else:
            values["vtune"], row, values["divider_delay_s"] = regulated_band_row(fitting, band, vtune, log, ratio, variant)
    finally:
        log.append(f"fit took {clock.perf_counter() - began:.1f} s")
        (folder / "fit_log.txt").write_text("\n".join(log) + "\n")
    values["vco"] = fit.BandRows({band: row})
    path = folder / "fit.txt"
    command = "python3 -m benches.loop" + ("" if variant is BARE else f" --variant {variant.name}")
    fit.write_fit(values, path, f"generated by {command} at {corner.name}, N = {ratio}, band {band} near the lock")
    return path


def settling(table, band, code, vtune, ratio=RATIO):
    """The linear loop at the preset, the cycles after which its start error stays within
    TAIL_BOUND_S, and the largest error it still holds over the held cycles after them."""
    from model import loop as linear

    loop = linear.Loop(linear.pump_current(table, code, vtune), linear.kvco_at(table, band, vtune), ratio,
                       table["r1_ohm"], table["c1_f"], table["c2_f"], table["r3_ohm"], table["c3_f"],
                       table["reference_hz"])
    try:
        cycles = linear.settling_cycles(loop, START_ERROR_S, TAIL_BOUND_S)
    except ValueError as error:
        raise SystemExit(f"pll: settling at the preset, {error}") from None
    tail = loop.start_response(START_ERROR_S, cycles + HELD_CYCLES)[cycles:]
    return loop, cycles, float(numpy.max(numpy.abs(tail)))


def model_error(corner, waves, ref_rise, errors, band, code, ratio, path, executable):
    """Starts the model at the transistors' state before the first reference edge after the release
    and compares the two responses to the start's phase error over the settling and held cycles.
    Each response is taken from its own static offset, the mean over its last five held cycles, and
    the largest difference is returned as a share of the transistors' step from that offset."""
    from benches import fit, run

    table = fit.read_fit(path)
    time = waves["time"]
    fb_edge = ref_rise[0] + errors[0]
    out_rise = measure.crossings(time, waves["v(clk_out)"], corner.vdd / 2, "rise")
    near = out_rise[(out_rise > fb_edge - 20 / (REFERENCE_HZ * ratio)) & (out_rise < fb_edge)]
    if len(near) < 4:
        raise SystemExit("pll: too few output edges before the first fb edge")
    ring_period = (near[-1] - near[0]) / (len(near) - 1)

    # the model starts on the oscillator's rising edge one cycle before the one that the divider turns
    # into the first fb edge, or as many cycles before as put the first reference edge after the start
    lead = fb_edge - table["divider_delay_s"] - ref_rise[0]
    cycles_to_fb = max(1, math.ceil(lead / ring_period))
    begin = fb_edge - table["divider_delay_s"] - cycles_to_fb * ring_period

    # the fit holds the band only near the lock, so the transistors' vtune must stay on its grid
    compared = time >= begin
    low, high = numpy.min(waves["v(xcore.vtune)"][compared]), numpy.max(waves["v(xcore.vtune)"][compared])
    if low < table["vtune"][0] or high > table["vtune"][-1]:
        raise SystemExit(f"pll: vtune moves over {low:.3f} to {high:.3f} V, beyond the fitted "
                         f"{table['vtune'][0]:.2f} to {table['vtune'][-1]:.2f} V")

    state = {"band": band, "icp": code, "ratio": ratio, "cycles_to_fb": float(cycles_to_fb),
             "reference_s": ref_rise[0] - begin}
    for key, vector in (("vctrl", "v(xcore.vctrl)"), ("c1_top", "v(xcore.xfilter.c1_top)"), ("vtune", "v(xcore.vtune)")):
        state[key] = float(numpy.interp(begin, time, waves[vector]))
    cycles = len(errors)
    modelled = run.step(executable, path, state, corner.folder / "start_model", step_cycle=cycles, cycles=cycles,
                        step_s=0.0)
    numpy.savetxt(corner.folder / "model_start.txt", numpy.column_stack([errors, modelled]),
                  header="transistor_phase_error_s model_phase_error_s")
    return agreement(errors, modelled)


def agreement(measured, modelled):
    """Largest difference of the two responses, each taken from its own static offset, in percent of
    the measured step from its offset."""
    from model import loop as linear

    measured, modelled = numpy.asarray(measured, dtype=float), numpy.asarray(modelled, dtype=float)
    if measured.shape != modelled.shape or len(measured) <= linear.OFFSET_CYCLES:
        raise SystemExit(f"pll: {len(modelled)} model cycles against {len(measured)} transistor cycles")
    if not (numpy.all(numpy.isfinite(measured)) and numpy.all(numpy.isfinite(modelled))):
        raise SystemExit("pll: a compared phase error is not finite")
    offset = linear.static_offset(measured)
    difference = (measured - offset) - (modelled - linear.static_offset(modelled))
    return float(numpy.max(numpy.abs(difference)) / abs(measured[0] - offset) * 100)


def gain_fit(linear_loop, errors, offset):
    """The factor on the linear loop's gain that fits the transistors' response to the small
    reference step, the loop so scaled, and the largest residual as a share of the step. errors
    begins at the first delayed reference edge, and offset is the static error held before it."""
    from model import loop as linear

    try:
        factor = linear.fit_step_gain(linear_loop, -FIT_STEP_S, errors, offset)
    except ValueError as error:
        raise SystemExit(f"pll: the gain fit failed, {error}") from None
    fitted = linear.scaled(linear_loop, factor)
    residual = (numpy.asarray(errors) - offset) - fitted.start_response(-FIT_STEP_S, len(errors))
    return factor, fitted, float(numpy.max(numpy.abs(residual)) / FIT_STEP_S * 100)


def lock_frequency(corner, band, frequency, behavioural, ratio=RATIO, variant=BARE):
    """The chosen band's frequency at vdd/2 as the loop sees it, which differs from the search's count
    where the variant's lines hold an offset while hold is high."""
    if not variant.held_offset:
        return frequency
    return ring_frequency_at(corner, band, corner.vdd / 2, behavioural, "middle", ratio, variant)


def check_preset(frequency, ratio, band, vtune, offset_ppm=0.0):
    target = REFERENCE_HZ * ratio * (1 + offset_ppm * 1e-6)
    if not (math.isfinite(frequency) and abs(frequency / target - 1) <= PRESET_TOLERANCE):
        raise SystemExit(f"pll: band {band} gives {frequency / 1e6:.2f} MHz at its preset vtune {vtune:.3f} V, "
                         f"{(frequency / target - 1) * 100:+.2f}% from {target / 1e6:.2f} MHz")


def loop(corner, behavioural, ratio=RATIO, offset_ppm=0.0, variant=BARE, forced_band=None):
    from benches import fit, run
    from model import loop as linear

    began = clock.perf_counter()
    output_hz = REFERENCE_HZ * ratio
    band, frequency, step = preset(corner, behavioural, ratio, variant)
    code = pump_code(step, ratio, variant.scale)
    measured_offset = {}
    if forced_band is not None:
        measured_offset["searched_band"] = band
        band = forced_band
        frequency = ring_frequency(corner, band, behavioural, ratio, variant)
    locked_hz = lock_frequency(corner, band, frequency, behavioural, ratio, variant)
    if variant.held_offset:
        measured_offset["held_shift_mhz"] = (locked_hz - frequency) / 1e6
    vtune, slope = preset_vtune(corner, band, locked_hz, behavioural, ratio, offset_ppm, variant)
    if variant.held_offset:
        check_preset(ring_frequency_at(corner, band, vtune, behavioural, "preset", ratio, variant), ratio, band, vtune,
                     offset_ppm)
    if offset_ppm:
        preset_hz = ring_frequency_at(corner, band, vtune, behavioural, "offset", ratio, variant)
        measured_offset["preset_offset_ppm"] = (preset_hz / output_hz - 1) * 1e6

    # the model builds while ngspice runs
    building = concurrent.futures.ThreadPoolExecutor(1)
    built = building.submit(run.build, corner.folder / "model_build",
                            icp_scale=None if variant is BARE else variant.scale)
    fit_began = clock.perf_counter()
    path = loop_fit(corner, band, vtune, slope, ratio, variant)
    fit_seconds = clock.perf_counter() - fit_began
    linear_loop, settle, tail = settling(fit.read_fit(path), band, code, vtune, ratio)

    # the small step follows the held cycles, and one reference edge past its cycles closes them
    release, before, first = start(corner, band, code, vtune, behavioural, ratio, variant)
    period = 1 / REFERENCE_HZ
    cycles = settle + HELD_CYCLES
    try:
        fitted_cycles = max(linear.MINIMUM_CYCLES, linear.settling_cycles(linear_loop, FIT_STEP_S, FIT_SHARE * FIT_STEP_S))
    except ValueError as error:
        raise SystemExit(f"pll: the small step at the preset, {error}") from None
    total = cycles + fitted_cycles
    edges = [first + k * period + FIT_STEP_S * (k >= cycles) for k in range(total + 1)]
    stop = edges[-1] + period / 2
    text = run_ngspice(loop_deck(corner, band, code, vtune, behavioural, release, before + edges, stop, "loop", ratio,
                                 variant), "loop", corner)

    waves = measure.read_wrdata(corner.folder / "loop.txt")
    time = waves["time"]
    level = corner.vdd / 2
    ref_rise = measure.crossings(time, waves["v(ref_clk)"], level, "rise")
    ref_rise = ref_rise[ref_rise > release]
    if len(ref_rise) < total + 1:
        raise SystemExit(f"pll: {len(ref_rise)} reference edges after the release, {total + 1} expected")
    fb_rise = measure.crossings(time, waves["v(fb_clk)"], level, "rise")
    fb_rise = fb_rise[fb_rise > release]
    every = measure.phase_errors(ref_rise[:total], fb_rise)
    errors, stepped = every[:cycles], every[cycles:]
    held = errors[settle:]
    held_from, held_to = ref_rise[settle], ref_rise[cycles]
    out_rise = measure.crossings(time, waves["v(clk_out)"], level, "rise")
    spur = measure.spur_dbc(out_rise[(out_rise > held_from) & (out_rise < held_to)], REFERENCE_HZ)
    floor = SPUR_FLOOR_DBC
    power = measure.average_power(time, -waves["i(vdd)"], corner.vdd, held_from, held_to)
    settled = measure.settled_after(ref_rise[:cycles], errors, LOCK_BOUND_S)
    numpy.savetxt(corner.folder / "phase_error.txt", numpy.column_stack([ref_rise[:total], every]),
                  header="reference_edge_s phase_error_s")
    agreement = model_error(corner, waves, ref_rise, errors, band, code, ratio, path, built.result())
    building.shutdown()
    factor, fitted, residual = gain_fit(linear_loop, stepped, float(numpy.mean(held[-linear.OFFSET_CYCLES:])))

    figures = {
        "start_error_ps": abs(errors[0]) * 1e12,
        "lock_error_ps": abs(measure.worst_phase_error(held)) * 1e12,
        "held_mean_ps": float(numpy.mean(held)) * 1e12,
        "tail_ps": tail * 1e12,
        "settle_cycles": settle,
        "settle_us": (settled - ref_rise[0]) * 1e6 if settled is not None else float("nan"),
        "bandwidth_mhz": linear_loop.unity_gain_hz() / 1e6,
        "phase_margin_deg": linear_loop.phase_margin_deg(),
        "loop_gain_ratio": factor,
        "transistor_bandwidth_mhz": fitted.unity_gain_hz() / 1e6,
        "bandwidth_ratio": fitted.unity_gain_hz() / linear_loop.unity_gain_hz(),
        "gain_fit_error_pct": residual,
        "fit_cycles": fitted_cycles,
        "spur_dbc": max(spur, floor),
        "spur_raw_dbc": spur,
        "spur_floor_dbc": floor,
        "power_mw": power * 1e3,
        "model_error_pct": agreement,
        "ratio": ratio,
        "band": band,
        "band_step_counts": step,
        "pump_code": code,
        "start_offset_ppm": (frequency / output_hz - 1) * 1e6,
        "offset_ppm": offset_ppm,
        **measured_offset,
        "preset_vtune_v": vtune,
        "fit_s": fit_seconds,
        "loop_cpu_s": analysis_seconds(text),
        "wall_s": clock.perf_counter() - began,
    }
    # the sign-off command reads every line of standard output as a figure or an error
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def ratio_argument(text):
    try:
        ratio = int(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"N must be a whole number from {RATIOS[0]} to {RATIOS[-1]}, not {text!r}") from None
    if ratio not in RATIOS:
        raise argparse.ArgumentTypeError(f"N must be {RATIOS[0]} to {RATIOS[-1]}, not {ratio}")
    return ratio


def band_argument(text):
    try:
        band = int(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"the band must be a whole number from 0 to 15, not {text!r}") from None
    if not 0 <= band <= 15:
        raise argparse.ArgumentTypeError(f"the band must be 0 to 15, not {band}")
    return band


def offset_argument(text):
    try:
        offset = float(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"the offset must be a number of ppm, not {text!r}") from None
    if not (math.isfinite(offset) and abs(offset) <= MAXIMUM_OFFSET_PPM):
        raise argparse.ArgumentTypeError(f"the offset must lie within ±{MAXIMUM_OFFSET_PPM:g} ppm, not {text}")
    return offset


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m benches.loop")
    parser.add_argument("--ratio", type=ratio_argument, default=RATIO,
                        help=f"divider ratio N, {RATIOS[0]} to {RATIOS[-1]}, for an output of N times 50 MHz")
    parser.add_argument("--offset-ppm", type=offset_argument, default=0.0,
                        help="preset frequency offset, positive for a ring that starts fast")
    parser.add_argument("--floor", action="store_true", help="the spur's numerical floor on a ring that nothing modulates")
    parser.add_argument("--behavioural", default="", help="blocks to run as their stand-ins, with commas between them")
    parser.add_argument("--variant", choices=tuple(VARIANTS), default="bare",
                        help="the ring that pll_core is built with")
    parser.add_argument("--band", type=band_argument, default=None,
                        help="lock in this band in place of the searched one, keeping the searched pump code")
    args = parser.parse_args(argv)
    variant = VARIANTS[args.variant]
    behavioural = [name for name in args.behavioural.split(",") if name]
    # the regulated ring has no stand-in
    blocks = BLOCKS if variant is BARE else tuple(block for block in BLOCKS if block != "ring_vco")
    if unknown := [name for name in behavioural if name not in blocks]:
        parser.error(f"no block {', '.join(unknown)} with the {variant.name} ring")
    corner = Corner.from_environment()
    if args.floor:
        band, frequency, _ = preset(corner, behavioural, args.ratio, variant)
        frequency = lock_frequency(corner, band, frequency, behavioural, args.ratio, variant)
        vtune, _ = preset_vtune(corner, band, frequency, behavioural, args.ratio, variant=variant)
        print(f"spur_floor_dbc = {spur_floor(corner, band, vtune, behavioural, args.ratio, variant):.6g}")
    else:
        loop(corner, behavioural, args.ratio, args.offset_ppm, variant, args.band)


if __name__ == "__main__":
    sys.exit(main())
