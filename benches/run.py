import pathlib
import re
import subprocess
import sys

import numpy

from benches import measure

ROOT = pathlib.Path(__file__).resolve().parent.parent
MODEL = ROOT / "model"
CONTROL = ROOT / "rtl/lulring_control.sv"
BLOCKS = ("model_fit.sv", "model_check.sv", "bias_model.sv", "pfd_model.sv", "charge_pump_model.sv",
          "loop_filter_model.sv", "ring_model.sv", "divider_model.sv", "loop_model.sv")
TOP = "model_bench"
BOUND_US = 60.0
STEP_S = 1e-9

RESULT = re.compile(r"^result (.*)$", re.M)
ASSERTIONS = re.compile(r"^assertions = (\d+)$", re.M)
FIELD = re.compile(r"(\w+)=(\S+)")


class ModelError(RuntimeError):
    pass


def sources(control=CONTROL):
    # Icarus gives a file without a timescale the one before it, so the controller follows the model
    return [MODEL / name for name in BLOCKS] + [pathlib.Path(control)] + [MODEL / "lulring_model.sv",
                                                                           MODEL / f"{TOP}.sv"]


def scale_option(flag, icp_scale):
    """The controller's pump-code scale as a parameter of the model's top, or the default."""
    return [] if icp_scale is None else [f"{flag}ICP_SCALE={int(icp_scale)}"]


def build(folder, simulator="verilator", control=CONTROL, jobs=1, icp_scale=None):
    """Compile lulring_model and its bench into folder; returns the executable's path."""
    folder = pathlib.Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    files = [str(path) for path in sources(control)]
    missing = [name for name in files if not pathlib.Path(name).is_file()]
    if missing:
        raise ModelError(f"model: missing source {', '.join(missing)}")
    if simulator == "verilator":
        output = folder / "verilator"
        executable = output / TOP
        # a run takes about a second, so the C++ is left unoptimised and its loops rolled to shorten the build
        command = ["verilator", "--binary", "--timing", "--no-sched-zero-delay", "--timescale", "1ps/1fs",
                   "-Wno-fatal", "--unroll-count", "2", "-j", str(jobs), "--top-module", TOP,
                   "-Mdir", str(output), "-o", TOP, *scale_option("-G", icp_scale),
                   "-MAKEFLAGS", "OPT_FAST=-O0 OPT_SLOW=-O0 OPT_GLOBAL=-O0", *files]
    elif simulator == "icarus":
        executable = folder / f"{TOP}.vvp"
        command = ["iverilog", "-g2012", "-s", TOP, *scale_option(f"-P{TOP}.", icp_scale), "-o", str(executable), *files]
    else:
        raise ValueError(f"model: unknown simulator {simulator}")
    log = folder / f"build_{simulator}.log"
    with open(log, "w") as stream:
        done = subprocess.run(command, cwd=folder, stdout=stream, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    text = log.read_text(errors="replace")
    if done.returncode or re.search(r"^%Error|: error:|^error:", text, re.M) or not executable.is_file():
        raise ModelError(f"model: {simulator} build failed (exit {done.returncode}); see {log}")
    return executable


def command_for(executable):
    executable = pathlib.Path(executable)
    if not executable.is_file():
        raise ModelError(f"model: no executable {executable}")
    return ["vvp", "-n", str(executable)] if executable.suffix == ".vvp" else [str(executable)]


def simulate(executable, fit_path, arguments, folder, tag):
    """One run; returns its standard output, and raises on a crash or a missing result or count."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    fit_path = pathlib.Path(fit_path).resolve()
    if not fit_path.is_file():
        raise ModelError(f"model: no fit file {fit_path}")
    command = command_for(executable) + [f"+fit={fit_path}", *arguments]
    done = subprocess.run(command, cwd=folder, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    (folder / f"{tag}.out").write_text(done.stdout)
    (folder / f"{tag}.err").write_text(done.stderr)
    if done.returncode or re.search(r"%Fatal|FATAL|%Error", done.stdout + done.stderr):
        raise ModelError(f"model: {tag} run failed (exit {done.returncode}); see {folder / (tag + '.err')}")
    return done.stdout


def parse_result(text):
    """The fields of the one result line and the assertion count."""
    results = RESULT.findall(text)
    if len(results) != 1:
        raise ModelError(f"model: expected one result line, found {len(results)}")
    counts = ASSERTIONS.findall(text)
    if len(counts) != 1:
        raise ModelError("model: the output has no assertion count")
    fields = dict(FIELD.findall(results[0]))
    return fields, int(counts[0])


def number(fields, key, kind=float):
    if key not in fields:
        raise ModelError(f"model: the result line has no {key}")
    try:
        return kind(fields[key])
    except ValueError:
        raise ModelError(f"model: {key}={fields[key]} is not a number") from None


def lock(executable, fit_path, ratio, folder):
    """A cold start from reset at the given ratio, run 5 us past lock. Returns lock_us from the release
    of rst_n, band, icp, the band step in counts, vtune and cal_fail at the end, the assertion count, and locked, error_ps (the
    last phase error) and spread_ps (its spread over the last 2 us). A run that never locks returns
    lock_us at the bound with locked False, and says so on standard error."""
    text = simulate(executable, fit_path, ["+mode=lock", f"+ratio={int(ratio)}"], folder, f"lock_{int(ratio)}")
    fields, assertions = parse_result(text)
    locked = bool(number(fields, "locked", int))
    result = {
        "lock_us": number(fields, "lock_us") if locked else BOUND_US,
        "band": number(fields, "band", int),
        "icp": number(fields, "icp", int),
        "step": number(fields, "step", int),
        "vtune": number(fields, "vtune"),
        "cal_fail": bool(number(fields, "cal_fail", int)),
        "assertions": assertions,
        "locked": locked,
        "error_ps": number(fields, "error_ps"),
        "spread_ps": number(fields, "spread_ps"),
    }
    if not locked:
        print(f"model: no lock within {BOUND_US:g} us at ratio {int(ratio)}", file=sys.stderr)
    return result


def step(executable, fit_path, state, folder, step_cycle=20, cycles=120, step_s=STEP_S):
    """The loop without its controller, started locked from state, with the reference delayed by
    step_s from step_cycle on. Returns fb minus reference (s) at each of the cycles reference edges.
    A step of 0 runs the loop from its start alone.

    state holds band, icp, ratio, vctrl, c1_top and vtune (V) at the start, and reference_s, the
    time from the start to the first reference edge. The start is taken on the oscillator's rising
    edge that the divider turns into the first fb_clk edge, divider_delay_s later; cycles_to_fb, if
    given, instead places that edge this many oscillator cycles after the start."""
    keys = ("band", "icp", "ratio", "vctrl", "c1_top", "vtune", "reference_s")
    missing = [key for key in keys if key not in state]
    if missing:
        raise ValueError(f"model: the step state lacks {', '.join(missing)}")
    if state["reference_s"] < 0 or state.get("cycles_to_fb", 0) < 0:
        raise ValueError("model: reference_s and cycles_to_fb must not be negative")
    if not numpy.isfinite(step_s):
        raise ValueError(f"model: the step must be finite, not {step_s}")
    arguments = ["+mode=step", f"+step_cycle={int(step_cycle)}", f"+cycles={int(cycles)}", f"+step_s={float(step_s):.6e}"]
    arguments += [f"+{key}={int(state[key])}" for key in ("band", "icp", "ratio")]
    arguments += [f"+{key}={float(state[key]):.12e}" for key in ("vctrl", "c1_top", "vtune", "reference_s")]
    arguments.append(f"+cycles_to_fb={float(state.get('cycles_to_fb', 0.0)):.12e}")
    text = simulate(executable, fit_path, arguments, folder, "step")
    fields, assertions = parse_result(text)
    if number(fields, "cycles", int) != int(cycles):
        raise ModelError("model: the step run stopped short")
    if assertions:
        raise ModelError(f"model: {assertions} assertions in the step run; see {pathlib.Path(folder) / 'step.err'}")
    reference = numpy.array([float(value) for value in re.findall(r"^ref (\S+)$", text, re.M)]) * 1e-12
    feedback = numpy.array([float(value) for value in re.findall(r"^fb (\S+)$", text, re.M)]) * 1e-12
    if len(reference) != int(cycles):
        raise ModelError(f"model: {len(reference)} reference edges printed, {int(cycles)} expected")
    return measure.phase_errors(reference, feedback)
