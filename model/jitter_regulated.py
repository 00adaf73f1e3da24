import concurrent.futures
import dataclasses
import math
import pathlib

import numpy as np

from benches import measure
from benches.fit_regulated import bias_lines
from benches.fit import level_source, pump_cell
from benches.spice import preamble, run_ngspice
from model import jitter

OUTPUT_HZ = jitter.OUTPUT_HZ
STAGES = 5
TERMS = ("ring_white", "ring_flicker", "regulator", "loop_filter", "pump")
PATH_SWEEP = jitter.PATH_SWEEP
STAGE_SWEEP = jitter.NOISE_SWEEP
# KLU breaks .noise, so the stage noise runs without it
RING_OPTIONS = ".option method=trap klu rshunt=1e12"
NOISE_OPTIONS = ".option method=trap rshunt=1e12"


@dataclasses.dataclass
class Point:
    band: int
    vtune: float
    vreg: float
    frequency: float
    s_hz_per_v: float


def stage_nodes():
    return [f"v(xring.n{index})" for index in range(1, STAGES + 1)]


def ring_lines(corner, point, divider=True):
    """ring_regulated on a vreg source at the operating point, loaded as in the loop. The source is
    noiseless, since the regulator's noise is its own term."""
    vdd = corner.vdd
    lines = [RING_OPTIONS if divider else NOISE_OPTIONS, f"vvreg vreg 0 dc {point.vreg:.6f} ac 1"] + level_source("en", f"{vdd:g}")
    lines += ["xring vreg vdd 0 en osc ring_regulated", "xbuffer vdd 0 osc clk_out clock_buffer",
              "cspine clk_out 0 200f", "cw_osc osc 0 8f"]
    if divider:
        for bit in range(3):
            lines += level_source(f"n{bit}", f"dc {(6 >> bit & 1) * vdd:g}")
        lines += ["xdivider vdd 0 osc n0 n1 n2 fb divider", "cw_fb fb 0 10f"]
    return lines


def deck(corner, title, body, control):
    lines = preamble(corner, title) + body + [".control", "set wr_singlescale", "set wr_vecnames", *control,
                                              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def free_run(corner, point):
    """The ring from its kick, settled and free-running, at 200 steps a cycle of the expected frequency."""
    period = 1 / point.frequency
    step = period / jitter.STEPS_PER_CYCLE
    vectors = stage_nodes()
    stop = (jitter.START_CYCLES + 2 + jitter.FREE_CYCLES + 0.5) * period
    body = ring_lines(corner, point) + [".ic v(xring.n1)=0", f".save {' '.join(vectors)}",
                                        f".tran {step:.4e} {stop:.4e} 0 {step:.4e}"]
    run_ngspice(deck(corner, "regulated ring free run", body, ["run", f"wrdata free.txt {' '.join(vectors)}"]),
                "free", corner)
    waves = measure.read_wrdata(corner.folder / "free.txt")
    time = waves["time"]
    rising = measure.crossings(time, waves["v(xring.n1)"], point.vreg / 2, "rise")
    rising = rising[rising > (jitter.START_CYCLES + 2) * period]
    if len(rising) < jitter.FREE_CYCLES:
        raise jitter.failure(f"the free-running regulated ring gave {len(rising)} rising edges after start-up")
    return jitter.FreeRun(float(np.mean(np.diff(rising))), float(rising[0]), time,
                          {node: waves[node] for node in stage_nodes()}, {})


def kick_run(corner, point, free, kicks):
    step = free.period / jitter.STEPS_PER_CYCLE
    stop = kicks[-1, 0] + jitter.KICK_SPACING_CYCLES * free.period
    vectors = stage_nodes()
    body = ring_lines(corner, point) + [jitter.kick_source(kicks), ".ic v(xring.n1)=0", f".save {' '.join(vectors)}",
                                        f".tran {step:.4e} {stop:.4e} 0 {step:.4e}"]
    run_ngspice(deck(corner, "regulated ring impulse sensitivity", body, ["run", f"wrdata kicks.txt {' '.join(vectors)}"]),
                "kicks", corner)
    waves = measure.read_wrdata(corner.folder / "kicks.txt")
    edges = []
    for node in vectors:
        for edge in ("rise", "fall"):
            found = measure.crossings(waves["time"], waves[node], point.vreg / 2, edge)
            edges.append(found[found > free.reference - 0.5 * free.period])
    return edges


def stage_noise(corner, point, free, phases):
    """Noise current into n1 with every stage node frozen at each phase, from every device of the
    ring, of which only the first stage's reach n1. The divider is left out, as for the bare ring."""
    body = ring_lines(corner, point, divider=False)
    body += ["vfreeze1 xring.n1 sense 0", "rsense sense 0 1 noisy=0"]
    body += [f"vfreeze{index} xring.n{index} 0 0" for index in range(2, STAGES + 1)]
    control = []
    for index, phase in enumerate(phases):
        for node in range(1, STAGES + 1):
            control.append(f"alter vfreeze{node} dc = {free.voltage(f'v(xring.n{node})', phase):.6f}")
        control += [f"noise v(sense) vvreg {STAGE_SWEEP}", f"setplot noise{2 * index + 1}",
                    f"wrdata stage_{index}.txt onoise_spectrum"]
    run_ngspice(deck(corner, "regulated ring stage noise", body, control), "stage", corner)
    density = []
    for index in range(len(phases)):
        frequency, found = jitter.read_noise(corner.folder / f"stage_{index}.txt", ["onoise_spectrum"])
        density.append([found["onoise_spectrum"] ** 2])
    return jitter.StageNoise(np.asarray(phases), frequency, ["xring.stage1"], np.array(density),
                             np.zeros((len(phases), len(jitter.LINES))))


def ring_noise(corner, point, frequency):
    """The ring's own white and flicker spectra (free-running L, 1/Hz), from its impulse sensitivity
    and its stage noise at frozen points of the cycle."""
    free = free_run(corner, point)
    phases, kicks = jitter.kick_plan(free)
    with concurrent.futures.ThreadPoolExecutor(2) as pool:
        kicked = pool.submit(kick_run, corner, point, free, kicks)
        staged = pool.submit(stage_noise, corner, point, free, phases)
        edges, noise = kicked.result(), staged.result()
    sensitivity = jitter.impulse_sensitivity(edges, kicks, free.period)
    if abs(sensitivity.linearity - 1) > jitter.LINEARITY_BOUND:
        raise jitter.failure(f"half kicks gave {sensitivity.linearity:.3f} of the full kicks' sensitivity")
    ring = jitter.ring_spectra(sensitivity, noise, 1 / free.period, frequency, np.zeros(len(jitter.LINES)), {})
    return ring, free, sensitivity


def path_noise(corner, vtune, pump_code):
    """The loop filter's noise at vtune with vctrl left open as the pump leaves it, and the pump's
    output noise current with UP and DOWN on and its output held at vtune."""
    vdd = corner.vdd
    body = [".option method=trap"] + bias_lines()
    body += [f"xvco_load ibias ibias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58"]
    body += level_source("hold", 0) + level_source("hold_b", f"{vdd:g}")
    body += [f"vctrl_source vctrl_source 0 dc {vtune:.6f} ac 1", "ldc vctrl_source vctrl 1e9",
             "xfilter vdd 0 hold hold_b vctrl vtune loop_filter", "cw_vtune vtune 0 10f",
             f"xpump vdd 0 up up_b down down_b ibias_cp icp0 icp1 icp2 icp3 hold_b pump_out {pump_cell('ring_vco_regulated')}",
             f"vpump pump_out pump_sense dc {vtune:.6f}", "rpump pump_sense 0 1 noisy=0"]
    for name, level in (("up", 1), ("up_b", 0), ("down", 1), ("down_b", 0)):
        body += level_source(name, f"{level * vdd:g}")
    for bit in range(4):
        body += level_source(f"icp{bit}", f"{vdd * (pump_code >> bit & 1):g}")
    control = ["op", f"noise v(vtune) vctrl_source {PATH_SWEEP}", "setplot noise1",
               "wrdata filter_noise.txt onoise_spectrum", f"noise v(pump_sense) vctrl_source {PATH_SWEEP}",
               "setplot noise3", "wrdata pump_noise.txt onoise_spectrum"]
    run_ngspice(deck(corner, "loop filter and pump noise", body, control), "paths", corner)
    filter_frequency, filter_noise = jitter.read_noise(corner.folder / "filter_noise.txt", ["onoise_spectrum"])
    pump_frequency, pump_noise = jitter.read_noise(corner.folder / "pump_noise.txt", ["onoise_spectrum"])
    return (filter_frequency, filter_noise["onoise_spectrum"] ** 2,
            pump_frequency, pump_noise["onoise_spectrum"] ** 2)


def closed_terms(loop, frequency, free_running, pump_frequency, pump_density, duty):
    """Each term through the closed loop: the ring's input terms through 1/(1 + G), the pump's
    current gated by its duty through its own transfer, as for the bare ring."""
    closed = {name: np.abs(loop.vco_transfer(frequency)) ** 2 * spectrum for name, spectrum in free_running.items()}
    white, flicker, exponent = jitter.split_white_flicker(pump_frequency, pump_density)
    current = duty * white[0] + duty ** 2 * flicker[0] * frequency ** -exponent[0]
    closed["pump"] = np.abs(loop.pump_transfer(frequency)) ** 2 * current / 2
    return closed


def frequency_term(frequency, gain_hz_per_v, noise_frequency, noise_v2):
    """Free-running L (1/Hz) of a voltage noise that moves the ring's frequency by the given gain, which
    may vary with frequency: gain^2 S_v / (2 f^2)."""
    noise_frequency = np.asarray(noise_frequency, dtype=float)
    noise_v2 = np.asarray(noise_v2, dtype=float)
    if noise_frequency.ndim != 1 or noise_frequency.shape != noise_v2.shape or len(noise_frequency) < 2:
        raise ValueError("need matching frequency and density arrays of at least two points")
    if noise_frequency[0] <= 0 or np.any(np.diff(noise_frequency) <= 0):
        raise ValueError("noise frequencies must be positive and ascending")
    if not np.all(np.isfinite(noise_v2)) or np.any(noise_v2 < 0):
        raise ValueError("the noise density must be finite and not negative")
    density = jitter.resample(np.asarray(noise_frequency, dtype=float), np.asarray(noise_v2, dtype=float), frequency)
    return np.abs(gain_hz_per_v) ** 2 * density / (2 * frequency ** 2)


def estimate(corner, fit, loop, regulator, pump_code, folder):
    """Random jitter at 700 MHz, 10 kHz to 25 MHz, closed loop, of the regulated variant with every
    term: the ring's own noise on a clean vreg, the regulator's output noise through S, the loop
    filter's noise through the oscillator's gain and the regulator's vtune path, and the pump."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    corner = dataclasses.replace(corner, folder=folder)
    point = Point(regulator.band, regulator.vtune, regulator.vreg_v, regulator.frequency_hz, regulator.s_hz_per_v)
    frequency = np.geomspace(1e3, 1e9, jitter.SPECTRUM_POINTS)

    ring, free, sensitivity = ring_noise(corner, point, frequency)
    filter_frequency, filter_v2, pump_frequency, pump_a2 = path_noise(corner, point.vtune, pump_code)

    free_running = dict(ring.free_running)
    free_running["regulator"] = frequency_term(frequency, point.s_hz_per_v, regulator.noise_frequency,
                                               regulator.noise_v2)
    free_running["loop_filter"] = frequency_term(frequency, loop.kvco_hz_per_v * regulator.path(frequency),
                                                 filter_frequency, filter_v2)
    duty = (float(fit["reset_delay_s"]) + jitter.PHASE_ERROR_S) * float(fit["reference_hz"])
    closed = closed_terms(loop, frequency, free_running, pump_frequency, pump_a2, duty)
    total = sum(closed[name] for name in TERMS)

    result = {"jitter_ps": jitter.integrated_jitter(frequency, total) * 1e12}
    for name in TERMS:
        result[f"jitter_{name}_ps"] = jitter.integrated_jitter(frequency, closed[name]) * 1e12
    result |= {
        "jitter_kappa_ring_sqrt_s": ring.kappa,
        "jitter_ring_frequency_mhz": 1e-6 / free.period,
        "jitter_kick_linearity": sensitivity.linearity,
        "jitter_regulator_noise_1mhz_nv": 1e9 * math.sqrt(float(jitter.resample(
            regulator.noise_frequency, regulator.noise_v2, np.array([1e6]))[0])),
        "jitter_pump_duty": duty,
        "jitter_bandwidth_mhz": loop.unity_gain_hz() / 1e6,
    }
    columns = ["frequency", *TERMS, "total"]
    table = np.column_stack([frequency, *(closed[name] for name in TERMS), total])
    lines = [f"# label {jitter.LABEL}", f"# corner {corner.name}", f"# temp_c {corner.temp:g}"]
    lines += [f"# {name} {value:.6g}" for name, value in result.items()]
    lines += [" ".join(columns)] + [" ".join(f"{value:.6e}" for value in row) for row in table]
    (folder / "phase_noise.txt").write_text("\n".join(lines) + "\n")
    return result
