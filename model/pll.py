"""Closed-loop bench of lulring on transistors, run by the sign-off command as a command bench.

python3 -m model.pll loop [--behavioural BLOCK,...]

The corner comes from the sign-off environment: SIGNOFF_HEADER (models, temperature, vdd),
SIGNOFF_NETLIST (the cells), SIGNOFF_DIR (the run folder) and SIGNOFF_VDD. Figures are printed
as 'name = value' lines and nothing else goes to standard output.
"""

import argparse
import dataclasses
import os
import pathlib
import re
import subprocess
import sys

import numpy

from model import measure

ROOT = pathlib.Path(__file__).resolve().parent.parent
BLOCKS = ("bias", "pfd", "charge_pump", "loop_filter", "ring_vco", "divider", "clock_buffer")

REFERENCE_HZ = 50e6
RATIO = 14
PUMP_CODE = 14
OUTPUT_HZ = REFERENCE_HZ * RATIO
START_ERROR_S = 1.5e-9
STEP_S = 1e-9
SETTLE_CYCLES = 60
HELD_CYCLES = 20
STEP_CYCLES = 100
LOCK_BOUND_S = 150e-12
RING_NODE = "n1"

# ngspice's own words for a run that failed; a failed run is never read
FAILURES = re.compile(r"^\s*(error|fatal)\b|error:|timestep too small|simulation\(s\) aborted|"
                      r"no such vector|unable to open|too (few|many) parameters|singular matrix", re.I | re.M)


@dataclasses.dataclass
class Corner:
    name: str
    header: pathlib.Path
    netlist: pathlib.Path
    folder: pathlib.Path
    vdd: float

    @classmethod
    def from_environment(cls):
        missing = [key for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_CORNER")
                   if not os.environ.get(key)]
        if missing:
            raise SystemExit(f"pll: the sign-off environment lacks {', '.join(missing)}")
        return cls(os.environ["SIGNOFF_CORNER"], pathlib.Path(os.environ["SIGNOFF_HEADER"]),
                   pathlib.Path(os.environ["SIGNOFF_NETLIST"]), pathlib.Path(os.environ["SIGNOFF_DIR"]),
                   float(os.environ["SIGNOFF_VDD"]))


def bits(value, width):
    return [(value >> index) & 1 for index in range(width)]


def subcircuit(block, behavioural):
    return f"{block}_behavioural" if block in behavioural else block


def core_text(behavioural):
    """pll_core with the chosen blocks swapped for their stand-ins."""
    text = (ROOT / "ip/pll_core.spice").read_text()
    for block in behavioural:
        text = re.sub(rf"(?m)^(x\w+ .*) {block}$", rf"\1 {block}_behavioural", text)
    return text


def run_ngspice(deck, name, corner):
    """Run one deck in the corner's folder; returns the log's text, or stops the bench on any failure."""
    path = corner.folder / f"{name}.sp"
    log = corner.folder / f"{name}.log"
    path.write_text(deck)
    with open(log, "w") as stream:
        done = subprocess.run(["ngspice", "-b", str(path)], cwd=corner.folder, stdout=stream, stderr=subprocess.STDOUT,
                              stdin=subprocess.DEVNULL)
    text = log.read_text(errors="replace")
    failure = FAILURES.search(text)
    if done.returncode or failure:
        raise SystemExit(f"pll: ngspice failed in {path.name} ({failure[0].strip() if failure else f'exit {done.returncode}'}); see {log}")
    return text


def analysis_seconds(text):
    found = re.findall(r"Total analysis time \(seconds\) = (\S+)", text)
    if not found:
        raise SystemExit("pll: ngspice printed no analysis time")
    return float(found[-1])


def sources(corner, band, pump_code, ratio):
    """Control inputs as the logic drives them, each through 200 ohm."""
    levels = {"pd": 0, "hold": 0, "hold_b": 1}
    levels |= {f"band{index}": bit for index, bit in enumerate(bits(band, 4))}
    levels |= {f"icp{index}": bit for index, bit in enumerate(bits(pump_code, 4))}
    levels |= {f"n{index}": bit for index, bit in enumerate(bits(ratio - 8, 3))}
    lines = []
    for name, level in levels.items():
        lines.append(f"v{name} {name}_source 0 {level * corner.vdd:g}")
        lines.append(f"r{name} {name}_source {name} 200")
    return lines


def kick(ring, behavioural):
    """The ring runs from a dc point with en high, so its band lines start settled; one node is pulled
    off the metastable point to start it."""
    return [] if "ring_vco" in behavioural else [f".ic v({ring}.{RING_NODE})=0"]


def preamble(corner, title, behavioural):
    lines = [f"* {title} at {corner.name}", f".include {corner.header}", f".include {corner.netlist}"]
    if behavioural:
        lines.append(f".include {ROOT / 'benches/behavioural.spice'}")
    return lines + [f"vdd vdd 0 {corner.vdd:g}", ".option method=trap"]


def ring_frequency(corner, band, vtune, behavioural, tag):
    """Frequency of the ring with its bias, divider and buffer loads, at a forced vtune."""
    lines = preamble(corner, "ring preset", behavioural)
    lines += sources(corner, band, PUMP_CODE, RATIO)
    lines += [
        f"xbias vdd 0 pd ibias_cp ibias_vco ibias_amp {subcircuit('bias', behavioural)}",
        "rcp ibias_cp 0 50k",
        f"vtune tune_source 0 {vtune:.6f}",
        "rtune tune_source vtune 6k",
        f"ven en_source 0 {corner.vdd:g}",
        "ren en_source vco_en 200",
        f"xring vdd 0 vtune band0 band1 band2 band3 ibias_vco vco_en hold osc {subcircuit('ring_vco', behavioural)}",
        f"xdivider vdd 0 osc n0 n1 n2 fb_clk {subcircuit('divider', behavioural)}",
        f"xbuffer vdd 0 osc clk_out {subcircuit('clock_buffer', behavioural)}",
        "cw_osc osc 0 8f",
        "cspine clk_out 0 200f",
        "cfb fb_clk 0 10f",
        *kick("xring", behavioural),
        ".tran 5p 60n 0 20p",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "run",
        f"wrdata {tag}.txt v(clk_out)",
        ".endc",
        ".end",
    ]
    run_ngspice("\n".join(lines) + "\n", tag, corner)
    waves = measure.read_wrdata(corner.folder / f"{tag}.txt")
    edges = measure.crossings(waves["time"], waves["v(clk_out)"], corner.vdd / 2, "rise")
    edges = edges[edges > 20e-9]
    if len(edges) < 4:
        raise SystemExit(f"pll: the ring gave {len(edges)} edges at band {band}, vtune {vtune:.3f} V")
    return (len(edges) - 1) / (edges[-1] - edges[0])


def preset(corner, behavioural):
    """Band nearest the output frequency at vdd/2, then vtune for it by the secant rule."""
    middle = corner.vdd / 2
    low, high = 0, 15
    while low < high:
        band = (low + high) // 2
        if ring_frequency(corner, band, middle, behavioural, f"preset_b{band}") < OUTPUT_HZ:
            low = band + 1
        else:
            high = band
    candidates = {band: ring_frequency(corner, band, middle, behavioural, f"preset_b{band}") for band in {max(low - 1, 0), low}}
    band = min(candidates, key=lambda one: abs(candidates[one] - OUTPUT_HZ))
    points = [(middle, candidates[band])]
    vtune = middle + 0.1 if points[0][1] < OUTPUT_HZ else middle - 0.1
    for attempt in range(3):
        points.append((vtune, ring_frequency(corner, band, vtune, behavioural, f"preset_v{attempt}")))
        (v0, f0), (v1, f1) = points[-2], points[-1]
        if f1 == f0:
            raise SystemExit(f"pll: the ring does not tune at band {band}")
        vtune = v1 + (OUTPUT_HZ - f1) * (v1 - v0) / (f1 - f0)
    frequency = ring_frequency(corner, band, vtune, behavioural, "preset_final")
    return band, vtune, frequency


def loop_deck(corner, band, vtune, behavioural, first_reference, stop, ref_edges):
    lines = preamble(corner, "closed loop", behavioural)
    lines.append(core_text(behavioural))
    lines += sources(corner, band, PUMP_CODE, RATIO)
    half = 0.5 / REFERENCE_HZ
    edge = 100e-12
    points = ["0 0"]
    for start in ref_edges:
        points += [f"{start - edge / 2:.6e} 0", f"{start + edge / 2:.6e} {corner.vdd:g}",
                   f"{start + half - edge / 2:.6e} {corner.vdd:g}", f"{start + half + edge / 2:.6e} 0"]
    reference = "pwl(" + " ".join(points) + ")" if ref_edges else "0"
    lines += [
        f"vref ref_source 0 {reference}",
        "rref ref_source ref_clk 200",
        f"ven en_source 0 {corner.vdd:g}",
        "ren en_source vco_en 200",
        "xcore vdd 0 pd ref_clk hold hold_b vco_en band0 band1 band2 band3 icp0 icp1 icp2 icp3 n0 n1 n2 clk_out fb_clk ibias_amp pll_core",
        "cspine clk_out 0 200f",
        "cfb fb_clk 0 2f",
        f".ic v(xcore.vtune)={vtune:.6f} v(xcore.vctrl)={vtune:.6f}",
        *kick("xcore.xring", behavioural),
        ".save v(ref_clk) v(fb_clk) v(clk_out) v(xcore.vtune) i(vdd)",
        f".tran 5p {stop:.6e} 0 20p",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "run",
        "rusage time",
        "wrdata loop.txt v(ref_clk) v(fb_clk) v(clk_out) v(xcore.vtune) i(vdd)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def first_feedback_edge(corner, band, vtune, behavioural):
    """The divider's first rising edge with no reference, which sets where the reference starts."""
    deck = loop_deck(corner, band, vtune, behavioural, None, 60e-9, [])
    run_ngspice(deck.replace("loop.txt", "start.txt"), "start", corner)
    waves = measure.read_wrdata(corner.folder / "start.txt")
    edges = measure.crossings(waves["time"], waves["v(fb_clk)"], corner.vdd / 2, "rise")
    if not len(edges):
        raise SystemExit("pll: the divider gave no edge within 60 ns of start")
    return edges[0]


def loop(corner, behavioural):
    band, vtune, frequency = preset(corner, behavioural)
    first = first_feedback_edge(corner, band, vtune, behavioural) - START_ERROR_S
    if first < 2e-9:
        first += 1 / REFERENCE_HZ
    period = 1 / REFERENCE_HZ
    step_at = SETTLE_CYCLES + HELD_CYCLES
    ref_edges = [first + k * period + STEP_S * (k >= step_at) for k in range(step_at + STEP_CYCLES)]
    stop = ref_edges[-1] + 0.5 * period
    text = run_ngspice(loop_deck(corner, band, vtune, behavioural, first, stop, ref_edges), "loop", corner)

    waves = measure.read_wrdata(corner.folder / "loop.txt")
    time = waves["time"]
    level = corner.vdd / 2
    ref_rise = measure.crossings(time, waves["v(ref_clk)"], level, "rise")
    fb_rise = measure.crossings(time, waves["v(fb_clk)"], level, "rise")
    errors = measure.phase_errors(ref_rise[: step_at], fb_rise[fb_rise < ref_rise[step_at] - period / 2])
    held = errors[SETTLE_CYCLES: step_at]
    held_from, held_to = ref_rise[SETTLE_CYCLES], ref_rise[step_at]
    out_rise = measure.crossings(time, waves["v(clk_out)"], level, "rise")
    spur = measure.spur_dbc(out_rise[(out_rise > held_from) & (out_rise < held_to)], REFERENCE_HZ)
    power = measure.average_power(time, -waves["i(vdd)"], corner.vdd, held_from, held_to)
    settled = measure.settled_after(ref_rise[: step_at], errors, LOCK_BOUND_S)
    numpy.savetxt(corner.folder / "phase_error.txt", numpy.column_stack([ref_rise[: len(errors)], errors]),
                  header="reference_edge_s phase_error_s")

    figures = {
        "start_error_ps": abs(errors[0]) * 1e12,
        "lock_error_ps": abs(measure.worst_phase_error(held)) * 1e12,
        "spur_dbc": spur,
        "power_mw": power * 1e3,
        "preset_band": band,
        "preset_vtune_v": vtune,
        "start_offset_ppm": (frequency / OUTPUT_HZ - 1) * 1e6,
        "settle_us": (settled - ref_rise[0]) * 1e6 if settled is not None else float("nan"),
        "loop_cpu_s": analysis_seconds(text),
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.pll")
    parser.add_argument("mode", choices=["loop"])
    parser.add_argument("--behavioural", default="", help="blocks to run as their stand-ins, with commas between them")
    args = parser.parse_args(argv)
    behavioural = [name for name in args.behavioural.split(",") if name]
    if unknown := [name for name in behavioural if name not in BLOCKS]:
        parser.error(f"no block {', '.join(unknown)}")
    loop(Corner.from_environment(), behavioural)


if __name__ == "__main__":
    sys.exit(main())
