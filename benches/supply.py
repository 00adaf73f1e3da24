import math
import pathlib
import re
import subprocess
import sys

import numpy as np

from benches.measure import read_wrdata
from benches.spice import FAILURES, ROOT, Corner, SimulationError
from model.loop import Loop

OUTPUT_HZ = 700e6
NOISE_RMS_V = 1e-3
NOISE_BAND_HZ = (1e4, 1e8)
STEP_V = 0.045
RATIO = 14
FINE_POINTS = 4001

# T(f) is the linear loop with the filter at the corner and its gain set for fc = 1.2 MHz, the
# bandwidth row's floor, where a type-II loop passes the most of a white frequency noise. The
# regulated variant's loop is not built yet, so its own fc is not used.
BANDWIDTH_HZ = 1.2e6
KVCO_HZ_PER_V = 190e6

# R1, C1, C2, R3 and C3 as the filter_ac bench measures them at each corner, with the 0.1 pF that
# it puts on vtune for the ring's input
FILTER = {
    "tt": (20.57e3, 28.13e-12, 0.310e-12, 5.983e3, 0.0601e-12),
    "ss": (24.46e3, 31.57e-12, 0.351e-12, 7.091e3, 0.0693e-12),
    "ff": (17.34e3, 24.88e-12, 0.272e-12, 5.058e3, 0.0516e-12),
}
VTUNE_LOAD_F = 0.1e-12

AC_FILE = "supply_ac.txt"
AC_VECTOR = "vreg_gain"
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


def noise_density(rms_v=NOISE_RMS_V, band=NOISE_BAND_HZ):
    """One-sided density (V^2/Hz) of white noise of the given rms over the band."""
    return rms_v ** 2 / (band[1] - band[0])


def _frequency(value, name):
    if not (math.isfinite(value) and value > 0):
        raise ValueError(f"{name} must be a positive frequency, not {value}")
    return float(value)


def worst_pushing(nominal_hz, high_hz, low_hz, step_v=STEP_V):
    """Frequency pushing (Hz/V) of the worse of a step up and a step down of the supply."""
    nominal = _frequency(nominal_hz, "nominal")
    up = abs(_frequency(high_hz, "step up") - nominal)
    down = abs(_frequency(low_hz, "step down") - nominal)
    if not (math.isfinite(step_v) and step_v > 0):
        raise ValueError(f"the step must be positive, not {step_v}")
    return max(up, down) / step_v


def supply_gain(high_hz, low_hz, high_v, low_v):
    """Slope of frequency against supply (Hz/V) through two points."""
    span = high_v - low_v
    if not (math.isfinite(span) and span > 0):
        raise ValueError(f"the supply points must rise, not {low_v} to {high_v}")
    return (_frequency(high_hz, "upper point") - _frequency(low_hz, "lower point")) / span


def loop_at_bandwidth(corner, bandwidth_hz=BANDWIDTH_HZ):
    """The linear loop with the corner's filter and the pump current that puts fc at bandwidth_hz."""
    if corner not in FILTER:
        raise ValueError(f"no filter elements for corner {corner!r}")
    r1, c1, c2, r3, c3 = FILTER[corner]

    def loop(pump):
        return Loop(pump, KVCO_HZ_PER_V, RATIO, r1, c1, c2, r3, c3 + VTUNE_LOAD_F)

    low, high = math.log(1e-7), math.log(1e-2)
    for _ in range(80):
        middle = (low + high) / 2
        if loop(math.exp(middle)).unity_gain_hz() < bandwidth_hz:
            low = middle
        else:
            high = middle
    return loop(math.exp((low + high) / 2))


def highpass(loop, frequency_hz):
    """|1 - T(f)|^2, the share of a frequency disturbance at the ring that the loop leaves."""
    return np.abs(loop.vco_transfer(frequency_hz)) ** 2


def supply_jitter_s(frequency_hz, pushing_hz_per_v, highpass_squared, f0=OUTPUT_HZ,
                    density=None, band=NOISE_BAND_HZ):
    """rms jitter (s) of white supply noise through a pushing spectrum K(f) and the loop's high-pass:
    S_phi = K^2 S_v |1 - T|^2 / f^2 integrated over the band, the integrand interpolated log-log."""
    frequency = np.asarray(frequency_hz, dtype=float)
    pushing = np.asarray(pushing_hz_per_v, dtype=float)
    share = np.asarray(highpass_squared, dtype=float)
    density = noise_density(band=band) if density is None else density
    if frequency.ndim != 1 or len(frequency) < 2 or pushing.shape != frequency.shape or share.shape != frequency.shape:
        raise ValueError("need matching one-dimensional frequency, pushing and high-pass arrays")
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise ValueError("frequencies must be positive and ascending")
    for name, values in (("pushing", pushing), ("high-pass", share)):
        if not np.all(np.isfinite(values)) or np.any(values < 0):
            raise ValueError(f"{name} must be finite and not negative")
    if frequency[0] > band[0] * (1 + 1e-9) or frequency[-1] < band[1] * (1 - 1e-9):
        raise ValueError(f"the spectrum covers {frequency[0]:g} to {frequency[-1]:g} Hz, not {band[0]:g} to {band[1]:g} Hz")
    if not (math.isfinite(density) and density > 0):
        raise ValueError(f"the noise density must be positive, not {density}")

    level = pushing ** 2 * density * share / frequency ** 2
    fine = np.geomspace(band[0], band[1], FINE_POINTS)
    fine_level = np.exp(np.interp(np.log(fine), np.log(frequency), np.log(np.maximum(level, 1e-300))))
    variance = np.trapezoid(fine_level * fine, np.log(fine))
    return math.sqrt(variance) / (2 * math.pi * f0)


def read_ac(path, vector=AC_VECTOR):
    """Frequency and magnitude of one vector of an .ac run written by wrdata."""
    table = read_wrdata(path)
    names = list(table)
    if vector not in table:
        raise ValueError(f"{path}: no vector {vector!r} among {names}")
    frequency = table[names[0]]
    magnitude = table[vector]
    if frequency[0] <= 0:
        raise ValueError(f"{path}: frequencies must be positive")
    if np.any(magnitude < 0):
        raise ValueError(f"{path}: {vector} must be a magnitude")
    return frequency, magnitude


def read_figures(path, names):
    """The last value printed as 'name = number' in a log for each of names."""
    found = {}
    with open(path, encoding="utf-8", errors="replace") as stream:
        for line in stream:
            match = FIGURE.match(line)
            if match and match.group(1) in names:
                found[match.group(1)] = match.group(2)
    values = {}
    for name in names:
        if name not in found:
            raise ValueError(f"{path}: {name} was not printed")
        try:
            value = float(found[name])
        except ValueError:
            raise ValueError(f"{path}: {name} = {found[name]} is not a number") from None
        if not math.isfinite(value):
            raise ValueError(f"{path}: {name} = {found[name]} is not finite")
        values[name] = value
    return values


# every regulated run starts with vreg unloaded, because the kicked ring draws no current at its
# operating point, so it is read only after the regulator has taken up the ring's current. Only
# the regulated ring's n1 is held, because with the other stage nodes held as well the operating
# point failed source stepping at ff, -40 C, and nodes held at vdd pulled vreg up through the
# stage pfets' junctions.
SETTLE_S = {"bare": 0.0, "regulated": 15e-9}
RINGS = {
    "bare": ([], "xring vddring 0 vtune band0 band1 band2 band3 ibias en hold osc ring_vco",
             ".ic v(xring.n1)=0 v(xring.n2)={vdd} v(xring.n3)=0 v(xring.n4)={vdd} v(xring.n5)={vdd}"),
    "regulated": (["ip/ring_vco_regulated.spice"],
                  "xring vddring 0 vtune band0 band1 band2 band3 ibias en hold osc ring_vco_regulated",
                  ".ic v(xring.xring.n1)=0"),
}
BODY = ROOT / "benches/supply_body.inc"
# gmin stepping first on the regulated ring, because source stepping alone failed at some of its
# points from the third run of a deck on, and a transient operating point then ran for minutes
OPTIONS = {"bare": [], "regulated": [".option gminsteps=1 itl2=200"]}
READINGS = {
    "bare": ["band_700", "vtune_700", "f_nominal_mhz", "f_vdd_high_mhz", "f_vdd_low_mhz", "f_ring_high_mhz",
             "f_ring_low_mhz", "ring_step_v"],
    "regulated": ["band_700", "vtune_700", "f_nominal_mhz", "f_vdd_high_mhz", "f_vdd_low_mhz", "f_tune_high_mhz",
                  "f_tune_low_mhz", "vreg_nominal_v", "vreg_tune_high_v", "vreg_tune_low_v", "running_current_ma",
                  "operating_current_ma", "vreg_operating_v"],
}


def deck(corner, ring):
    includes, instance, kick = RINGS[ring]
    lines = [f"supply bench, {ring} ring at {corner.name}", f".include {corner.header}", f".include {corner.netlist}"]
    lines += [f".include {ROOT / name}" for name in includes]
    lines += [f".param vdd={corner.vdd:g} vt={corner.vdd / 2:g} regulated={int(ring == 'regulated')} "
              f"settle_time={SETTLE_S[ring]:g}", "", instance, "", "* kick, so that every run starts in oscillation",
              kick, "", BODY.read_text(), *OPTIONS[ring], ".end", ""]
    return "\n".join(lines)


def figures(bare, regulated, frequency, vreg_gain, corner):
    """The supply bench's figures from each ring's readings and the .ac of vreg against the supply."""
    mhz = 1e6
    bare_pushing = worst_pushing(bare["f_nominal_mhz"] * mhz, bare["f_vdd_high_mhz"] * mhz,
                                 bare["f_vdd_low_mhz"] * mhz)
    step = bare["ring_step_v"]
    bare_gain = supply_gain(bare["f_ring_high_mhz"] * mhz, bare["f_ring_low_mhz"] * mhz, step, -step)
    pushing = worst_pushing(regulated["f_nominal_mhz"] * mhz, regulated["f_vdd_high_mhz"] * mhz,
                            regulated["f_vdd_low_mhz"] * mhz)
    gain = supply_gain(regulated["f_tune_high_mhz"] * mhz, regulated["f_tune_low_mhz"] * mhz,
                       regulated["vreg_tune_high_v"], regulated["vreg_tune_low_v"])
    if gain <= 0:
        raise ValueError(f"the regulated ring slows as vreg rises ({gain:g} Hz/V)")

    loop = loop_at_bandwidth(corner)
    share = highpass(loop, frequency)
    # the bare ring's pushing spectrum is its step pushing taken flat, because no .ac of the bare
    # ring is run
    bare_jitter = supply_jitter_s(frequency, np.full(len(frequency), bare_pushing), share)
    jitter = supply_jitter_s(frequency, gain * vreg_gain, share)
    return {
        "pushing_mhz_v": pushing / mhz,
        "bare_pushing_mhz_v": bare_pushing / mhz,
        "s_ghz_v": gain / 1e9,
        "bare_s_ghz_v": bare_gain / 1e9,
        "ac_pushing_mhz_v": gain * vreg_gain[0] / mhz,
        "supply_jitter_ps": jitter * 1e12,
        "bare_supply_jitter_ps": bare_jitter * 1e12,
        "band_700": regulated["band_700"],
        "vtune_700": regulated["vtune_700"],
        "vreg_700": regulated["vreg_nominal_v"],
        "current_700_ma": regulated["running_current_ma"],
        "ac_current_ma": regulated["operating_current_ma"],
        "ac_vreg": regulated["vreg_operating_v"],
        "bare_band_700": bare["band_700"],
        "bare_vtune_700": bare["vtune_700"],
        "loop_bandwidth_mhz": loop.unity_gain_hz() / mhz,
    }


# the search's readings of a band that runs slower than its guess fail by design and are repeated
EXPECTED = re.compile(r"^Error: measure\s+(first_rise|last_rise)\s+when.*out of interval\s*$", re.M)


def run_deck(deck_text, name, corner):
    """Run one deck in the corner's folder and return its log, failing on any error but the search's."""
    path = corner.folder / f"{name}.sp"
    log = corner.folder / f"{name}.log"
    path.write_text(deck_text)
    with open(log, "w") as stream:
        done = subprocess.run(["ngspice", "-b", str(path)], cwd=corner.folder, stdout=stream,
                              stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    text = log.read_text(errors="replace")
    failure = FAILURES.search(EXPECTED.sub("", text))
    if done.returncode or failure:
        raise SimulationError(f"supply: ngspice failed in {path.name} "
                              f"({failure[0].strip() if failure else f'exit {done.returncode}'}); see {log}")
    return text


def evaluate(folder, corner):
    folder = pathlib.Path(folder)
    bare = read_figures(folder / "supply_bare.log", READINGS["bare"])
    regulated = read_figures(folder / "supply_regulated.log", READINGS["regulated"])
    frequency, vreg_gain = read_ac(folder / AC_FILE)
    return figures(bare, regulated, frequency, vreg_gain, corner)


def main():
    corner = Corner.from_environment()
    try:
        for ring in RINGS:
            run_deck(deck(corner, ring), f"supply_{ring}", corner)
        result = evaluate(corner.folder, corner.name)
    except (OSError, ValueError) as error:
        print(f"supply: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
