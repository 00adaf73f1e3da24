import dataclasses
import math
import re
import subprocess
import sys

from benches.spice import FAILURES, Corner, SimulationError

RATIOS = tuple(range(8, 15))
REFERENCE_HZ = 50e6
TEMPERATURES = (-40, 25, 125)
SUPPLIES = (1.71, 1.8, 1.89)
NOMINAL_V = 1.8
WINDOW_EDGE_V = 0.5
BANDS = 16

# each point is measured over two cycles from the second rising edge after the kick, at 1/50 of
# the period of its guess. A point that comes out over 20% faster than its guess is run again at
# the measured frequency, and one with too few edges in 10 guessed cycles at half the guess.
TRIES = 3
FIGURE = re.compile(r"^point_(\d+) = (\S+)\s*$", re.M)
# the search's readings of a point that runs slower than its guess fail by design and are repeated
EXPECTED = re.compile(r"^Error: measure\s+(tfirst|tlast|last_edge)\s+when.*out of interval\s*$", re.M)


@dataclasses.dataclass(frozen=True)
class Move:
    name: str
    kind: str
    calibration: tuple
    run: tuple


def moves(corner_vdd):
    """The temperature moves at the corner's supply, then the supply moves from 1.8 V at each temperature."""
    if not any(math.isclose(corner_vdd, supply) for supply in SUPPLIES):
        raise ValueError(f"the corner's supply {corner_vdd} V is not one of {SUPPLIES}")
    cold, room, hot = TEMPERATURES
    low, _, high = SUPPLIES
    result = [Move("cold_to_hot", "temperature", (cold, corner_vdd), (hot, corner_vdd)),
              Move("hot_to_cold", "temperature", (hot, corner_vdd), (cold, corner_vdd)),
              Move("room_to_cold", "temperature", (room, corner_vdd), (cold, corner_vdd)),
              Move("room_to_hot", "temperature", (room, corner_vdd), (hot, corner_vdd))]
    for temperature, label in zip(TEMPERATURES, ("cold", "room", "hot")):
        result.append(Move(f"{label}_supply_low", "supply", (temperature, NOMINAL_V), (temperature, low)))
        result.append(Move(f"{label}_supply_high", "supply", (temperature, NOMINAL_V), (temperature, high)))
    return result


class Missing(Exception):
    """The search needs the frequency of a band that has not been measured."""

    def __init__(self, band):
        super().__init__(f"band {band} is not measured")
        self.band = band


def _frequency(table, band):
    if band not in table:
        raise Missing(band)
    value = table[band]
    if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
        raise ValueError(f"band {band} has no frequency ({value!r})")
    return float(value)


def choose_band(table, target_hz):
    """The band that the controller keeps for target_hz from the frequencies at vdd/2 in table.

    A binary search over four bits finds the highest band at or below the target, starting from
    band 0 without trying it, and the band above is kept instead when the target lies above the
    midpoint of the two. Raises Missing with the next band that the search needs."""
    if not (math.isfinite(target_hz) and target_hz > 0):
        raise ValueError(f"the target must be a positive frequency, not {target_hz}")
    code = 0
    for bit in (8, 4, 2, 1):
        trial = code + bit
        if _frequency(table, trial) <= target_hz:
            code = trial
    if code < BANDS - 1:
        low = _frequency(table, code)
        high = _frequency(table, code + 1)
        if high <= low:
            raise ValueError(f"band {code + 1} runs at {high:g} Hz, not above band {code} at {low:g} Hz")
        if target_hz > 0.5 * (low + high):
            code += 1
    return code


def margin_pct(target_hz, low_hz, high_hz):
    """How far the target lies inside the window from low_hz to high_hz, as a share of the target;
    negative outside."""
    for name, value in (("target", target_hz), ("low edge", low_hz), ("high edge", high_hz)):
        if not (math.isfinite(value) and value > 0):
            raise ValueError(f"the {name} must be a positive frequency, not {value}")
    if high_hz <= low_hz:
        raise ValueError(f"the window's high edge {high_hz:g} Hz is not above its low edge {low_hz:g} Hz")
    return 100.0 * min(target_hz - low_hz, high_hz - target_hz) / target_hz


def worst(cases):
    """The case with the smallest margin, the first of equals."""
    if not cases:
        raise ValueError("no cases")
    return min(cases, key=lambda case: case["margin_pct"])


def window_edges(supply_v):
    return (WINDOW_EDGE_V, round(supply_v - WINDOW_EDGE_V, 6))


def point_block(index, band, vtune, guess_hz, supply_v):
    levels = [supply_v * ((band >> bit) & 1) for bit in range(4)]
    lines = [f"* point {index}, band {band}, vtune {vtune:g} V"]
    lines += [f"alter vband{bit} dc = {level:g}" for bit, level in enumerate(levels)]
    lines += [f"alter vtune dc = {vtune:g}",
              f"let fguess = {guess_hz:.6g}",
              "let tries = 0",
              "let fnow = 0",
              f"while tries < {TRIES}",
              "  let period = 1/fguess",
              "  let tstop = 10*period",
              "  let tmax = period/50",
              "  tran $&tmax $&tstop 0 $&tmax",
              "  let tfirst = -1",
              "  let tlast = -1",
              f"  meas tran tfirst when v(osc)={supply_v / 2:g} rise=2",
              f"  meas tran tlast when v(osc)={supply_v / 2:g} rise=4",
              "  if tlast > 0",
              "    let fnow = 2/(tlast - tfirst)",
              "    if fnow > 1.2*fguess",
              "      let fguess = fnow",
              "      let tries = tries + 1",
              "    else",
              f"      let tries = {TRIES}",
              "    end",
              "  else",
              "    let fnow = 0",
              "    let fguess = 0.5*fguess",
              "    let tries = tries + 1",
              "  end",
              "end",
              f"echo point_{index} = $&fnow"]
    return lines


def deck(corner, temperature, supply_v, points):
    """One condition's deck: the ring with its bias, buffer and divider, measured at each point
    (band, vtune, guess in Hz)."""
    half = supply_v / 2
    lines = [f"band hold bench at {corner.name}, {temperature:g} C and {supply_v:g} V",
             f".include {corner.header}", f".include {corner.netlist}", "",
             "xring vddring 0 vtune band0 band1 band2 band3 ibias en hold osc ring_vco",
             "* kick, so that every run starts in oscillation",
             f".ic v(xring.n1)=0 v(xring.n2)={supply_v:g} v(xring.n3)=0 v(xring.n4)={supply_v:g} "
             f"v(xring.n5)={supply_v:g}",
             "",
             "* gmin stepping fails at most operating points of the extracted ring, so they go to source",
             "* stepping at once. With 1 pS from every node, as the ring bench has, source stepping failed",
             "* at ff, 25 C and 1.89 V, and ngspice's transient operating point then ran for over 30 minutes.",
             ".option method=trap klu gminsteps=0 noopiter rshunt=1e11",
             "* autostop ends each run at the last edge that it measures",
             ".option autostop",
             f".meas tran last_edge when v(osc)={half:g} rise=4",
             "",
             "* supplies, the ring on its own source",
             f"vdd vdd 0 {supply_v:g}",
             f"vddring vddring 0 {supply_v:g}",
             "",
             "* bias cell, its other outputs into the diodes that take them in the chip",
             "vpd pd_drive 0 0",
             "rpd pd_drive pd 200",
             "xbias vdd 0 pd ibias_cp ibias ibias_amp bias",
             "xpump_diode ibias_cp ibias_cp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58",
             "xamp_diode ibias_amp ibias_amp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58",
             "",
             "* controls through 200 ohm, the divider at N = 14",
             f"ven en_drive 0 {supply_v:g}",
             "ren en_drive en 200",
             "vhold hold_drive 0 0",
             "rhold hold_drive hold 200"]
    for bit in range(4):
        lines += [f"vband{bit} band{bit}_drive 0 0", f"rband{bit} band{bit}_drive band{bit} 200"]
    lines += [f"vn0 n0_drive 0 0", "rn0 n0_drive n0 200", f"vn1 n1_drive 0 {supply_v:g}", "rn1 n1_drive n1 200",
              f"vn2 n2_drive 0 {supply_v:g}", "rn2 n2_drive n2 200",
              "",
              "* vtune through a resistor of the loop filter's order",
              f"vtune vtune_drive 0 {half:g}",
              "rtune vtune_drive vtune 6k",
              "",
              "xbuffer vdd 0 osc clk_out clock_buffer",
              "xdivider vdd 0 osc n0 n1 n2 fb divider",
              "",
              "* wire loads of pll_core, and the clock spine",
              "cw_ibias ibias 0 10f",
              "cw_vtune vtune 0 10f",
              "cw_osc osc 0 8f",
              "cw_fb fb 0 10f",
              "cspine clk_out 0 200f",
              "",
              ".control",
              f"option temp = {temperature:g}"]
    for index, (band, vtune, guess) in enumerate(points):
        lines += point_block(index, band, vtune, guess, supply_v)
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def read_points(text, count):
    """The frequencies printed for points 0 to count - 1; a missing, repeated, garbled or zero one fails."""
    found = {}
    for match in FIGURE.finditer(text):
        index = int(match.group(1))
        if index in found:
            raise ValueError(f"point {index} is printed twice")
        try:
            value = float(match.group(2))
        except ValueError:
            raise ValueError(f"point {index} = {match.group(2)} is not a number") from None
        found[index] = value
    result = []
    for index in range(count):
        if index not in found:
            raise ValueError(f"point {index} was not printed")
        value = found[index]
        if not (math.isfinite(value) and value > 0):
            raise ValueError(f"point {index} shows no oscillation ({value:g})")
        result.append(value)
    if len(found) != count:
        raise ValueError(f"{len(found)} points printed, {count} expected")
    return result


class Bench:
    def __init__(self, corner, runner=None):
        self.corner = corner
        self.runner = runner or self._ngspice
        self.frequency = {}
        self.decks = 0

    def _ngspice(self, text, name):
        path = self.corner.folder / f"{name}.sp"
        log = self.corner.folder / f"{name}.log"
        path.write_text(text)
        with open(log, "w") as stream:
            done = subprocess.run(["ngspice", "-b", str(path)], cwd=self.corner.folder, stdout=stream,
                                  stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
        output = log.read_text(errors="replace")
        failure = FAILURES.search(EXPECTED.sub("", output))
        if done.returncode or failure:
            raise SimulationError(f"band_hold: ngspice failed in {path.name} "
                                  f"({failure[0].strip() if failure else f'exit {done.returncode}'}); see {log}")
        return output

    def guess(self, condition, band, vtune):
        """A frequency near the point's, from the nearest band measured at the same condition and
        vtune, else from the same band measured elsewhere."""
        known = [(key[1], value) for key, value in self.frequency.items()
                 if key[0] == condition and math.isclose(key[2], vtune)]
        if known:
            nearest, value = min(known, key=lambda item: abs(item[0] - band))
            return value * (band + 3) / (nearest + 3)
        same = [value for key, value in self.frequency.items() if key[1] == band]
        if same:
            return min(same)
        return 200e6 + 50e6 * band

    def measure(self, condition, wanted):
        """Measure the (band, vtune) points of one condition that are not yet known."""
        todo = sorted({point for point in wanted if (condition, *point) not in self.frequency})
        if not todo:
            return
        points = [(band, vtune, self.guess(condition, band, vtune)) for band, vtune in todo]
        temperature, supply_v = condition
        name = f"hold_{self.decks:02d}"
        self.decks += 1
        text = self.runner(deck(self.corner, temperature, supply_v, points), name)
        for (band, vtune), value in zip(todo, read_points(text, len(points))):
            self.frequency[(condition, band, vtune)] = value

    def table(self, condition):
        middle = condition[1] / 2
        return {key[1]: value for key, value in self.frequency.items()
                if key[0] == condition and math.isclose(key[2], middle)}

    def calibrate(self, condition):
        """The band kept for each ratio at this condition, measuring what the searches need, one
        round of searches a deck."""
        middle = round(condition[1] / 2, 6)
        while True:
            table = self.table(condition)
            needed = set()
            chosen = {}
            for ratio in RATIOS:
                try:
                    chosen[ratio] = choose_band(table, ratio * REFERENCE_HZ)
                except Missing as missing:
                    needed.add(missing.band)
            if not needed:
                return chosen
            self.measure(condition, [(band, middle) for band in needed])

    def run(self):
        plan = moves(self.corner.vdd)
        chosen = {}
        for move in plan:
            if move.calibration not in chosen:
                chosen[move.calibration] = self.calibrate(move.calibration)
        edges = {}
        for move in plan:
            for ratio in RATIOS:
                edges.setdefault(move.run, set()).add(chosen[move.calibration][ratio])
        for condition, bands in edges.items():
            self.measure(condition, [(band, vtune) for band in bands for vtune in window_edges(condition[1])])
        cases = []
        for move in plan:
            low_v, high_v = window_edges(move.run[1])
            for ratio in RATIOS:
                band = chosen[move.calibration][ratio]
                low = self.frequency[(move.run, band, low_v)]
                high = self.frequency[(move.run, band, high_v)]
                target = ratio * REFERENCE_HZ
                cases.append({"move": move.name, "kind": move.kind, "calibration": move.calibration,
                              "run": move.run, "ratio": ratio, "band": band, "low_hz": low, "high_hz": high,
                              "margin_pct": margin_pct(target, low, high)})
        return cases


def figures(cases):
    """The row's figure, the worst of each move and group, and the worst case's coordinates."""
    result = {"hold_margin_pct": worst(cases)["margin_pct"]}
    for kind in ("temperature", "supply"):
        group = [case for case in cases if case["kind"] == kind]
        result[f"{kind}_margin_pct"] = worst(group)["margin_pct"]
    for name in dict.fromkeys(case["move"] for case in cases):
        result[f"{name}_pct"] = worst([case for case in cases if case["move"] == name])["margin_pct"]
    case = worst(cases)
    result.update({"worst_ratio": case["ratio"], "worst_band": case["band"],
                   "worst_calibration_temp": case["calibration"][0], "worst_calibration_vdd": case["calibration"][1],
                   "worst_run_temp": case["run"][0], "worst_run_vdd": case["run"][1],
                   "worst_low_mhz": case["low_hz"] / 1e6, "worst_high_mhz": case["high_hz"] / 1e6})
    return result


def write_cases(path, cases):
    with open(path, "w") as stream:
        stream.write("move calibration_temp calibration_vdd run_temp run_vdd ratio band low_mhz high_mhz margin_pct\n")
        for case in cases:
            stream.write(f"{case['move']} {case['calibration'][0]:g} {case['calibration'][1]:g} {case['run'][0]:g} "
                         f"{case['run'][1]:g} {case['ratio']} {case['band']} {case['low_hz'] / 1e6:.2f} "
                         f"{case['high_hz'] / 1e6:.2f} {case['margin_pct']:.3f}\n")


def main():
    corner = Corner.from_environment()
    try:
        cases = Bench(corner).run()
        write_cases(corner.folder / "band_hold_cases.txt", cases)
        result = figures(cases)
    except (OSError, ValueError) as error:
        print(f"band_hold: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
