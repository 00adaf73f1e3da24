import argparse
import concurrent.futures
import sys

from benches import fit, fit_regulated, run
from benches.loop import RATIO, RATIOS
from benches.spice import Corner
from model import control, jitter, jitter_regulated, loop as linear

# the band step as the controller measured it, one count high and one count low
READINGS = (("measured", 0), ("high", 1), ("low", -1))


def readings(table, ratio, locked, scale=control.ICP_SCALE, tune_path=None):
    """The linear loop at the locked band and vtune for each reading of the band step. Each count
    falls either side of the true ratio with the fb_clk phase, so the step can be read a count high
    or low on silicon, and the pump code follows the reading. The lock point does not depend on the
    code. The code of the measured reading must be the one the model's controller chose."""
    code = control.pump_code(locked["step"], ratio, scale)
    if code != locked["icp"]:
        raise SystemExit(f"pll: the controller chose code {locked['icp']} for step {locked['step']} at N = {ratio}, "
                         f"the code rule gives {code}")
    result = {}
    for name, offset in READINGS:
        code = control.pump_code(locked["step"] + offset, ratio, scale)
        result[name] = linear.figures(table, ratio, locked["band"], locked["vtune"], code, tune_path) | {"code": code}
    return result


def lock_all(executable, path, table, folder, scale=control.ICP_SCALE, tune_path=None):
    """The model from reset for every N, with the linear loop at each reading. Returns the row
    figures, the details, the assertion count and the locked state at N = RATIO."""
    figures = {"lock_us": [], "bandwidth_mhz": [], "phase_margin_deg": []}
    details = {}
    assertions = 0
    top = None
    for ratio in RATIOS:
        locked = run.lock(executable, path, ratio, folder / f"lock_{ratio}")
        assertions += locked["assertions"]
        read = readings(table, ratio, locked, scale, tune_path)
        figures["lock_us"].append(locked["lock_us"])
        for name, _ in READINGS:
            figures["bandwidth_mhz"].append(read[name]["bandwidth_mhz"])
            figures["phase_margin_deg"].append(read[name]["phase_margin_deg"])
        loop = read["measured"]
        details |= {f"band_n{ratio}": locked["band"], f"icp_n{ratio}": locked["icp"], f"step_n{ratio}": locked["step"],
                    f"vtune_n{ratio}": locked["vtune"], f"cal_fail_n{ratio}": int(locked["cal_fail"]),
                    f"kvco_mhz_per_v_n{ratio}": loop["kvco_mhz_per_v"], f"pump_ua_n{ratio}": loop["pump_ua"]}
        for name, _ in READINGS[1:]:
            details |= {f"icp_{name}_n{ratio}": read[name]["code"],
                        f"bandwidth_{name}_mhz_n{ratio}": read[name]["bandwidth_mhz"],
                        f"phase_margin_{name}_deg_n{ratio}": read[name]["phase_margin_deg"]}
        if ratio == RATIO:
            top = locked
    return figures, details, assertions, top


def model_bench(corner):
    """Fits every block at the corner, runs the real-number model from reset for N = 8 to 14, reads
    the linear loop at each locked state with the band step as measured, a count high and a count
    low, and estimates the jitter at 700 MHz."""

    # the model builds while ngspice runs
    with concurrent.futures.ThreadPoolExecutor(1) as building:
        built = building.submit(run.build, corner.folder / "model_build")
        path = corner.folder / "fit.txt"
        fit.write_fit(fit.measure(corner), path)
        table = fit.read_fit(path)
        executable = built.result()

    figures, details, assertions, top = lock_all(executable, path, table, corner.folder)

    pump = linear.pump_current(table, top["icp"], top["vtune"])
    kvco = linear.kvco_at(table, top["band"], top["vtune"])
    loop = linear.Loop(pump, kvco, RATIO, table["r1_ohm"], table["c1_f"], table["c2_f"], table["r3_ohm"],
                       table["c3_f"], table["reference_hz"])
    noise = jitter.estimate(corner, table, loop, corner.folder / "jitter", band=top["band"], pump_code=top["icp"])

    # the sign-off command reads every line of standard output as a figure or an error
    for name, values in figures.items():
        for value in values:
            print(f"{name} = {value:.6g}")
    print(f"jitter_ps = {noise['jitter_ps']:.6g}")
    for name, value in noise.items():
        if name != "jitter_ps" and isinstance(value, (int, float)):
            print(f"jitter_{name} = {value:.6g}" if not name.startswith("jitter") else f"{name} = {value:.6g}")
    for name, value in details.items():
        print(f"{name} = {value:.6g}")
    print(f"model_assertions = {assertions}")
    if assertions:
        raise SystemExit(f"pll: the model's assertions failed {assertions} times; see {corner.folder}")


def regulated_bench(corner):
    """The regulated variant: the shared blocks fitted as for the bare ring, the regulated ring's
    table composed from the regulator's vreg and the ring's frequency against vreg, the model run
    with the controller's scale for the variant, and the linear loop with the regulator's measured vtune path."""
    scale = control.ICP_SCALES["regulated"]
    with concurrent.futures.ThreadPoolExecutor(1) as building:
        built = building.submit(run.build, corner.folder / "model_build", icp_scale=scale)
        path = corner.folder / "fit.txt"
        values, regulator = fit_regulated.measure(corner)
        fit.write_fit(values, path, f"regulated variant at {corner.name}, {corner.temp:g} C, {corner.vdd:g} V, "
                                    "from the cells in SIGNOFF_NETLIST")
        table = fit.read_fit(path)
        executable = built.result()

    figures, details, assertions, top = lock_all(executable, path, table, corner.folder, scale, regulator.path)

    # a jitter term that cannot be estimated leaves jitter_ps unprinted, so that its rows fail
    # while the loop's rows keep their figures
    pump = linear.pump_current(table, top["icp"], top["vtune"])
    kvco = linear.kvco_at(table, top["band"], top["vtune"])
    loop = linear.Loop(pump, kvco, RATIO, table["r1_ohm"], table["c1_f"], table["c2_f"], table["r3_ohm"],
                       table["c3_f"], table["reference_hz"], tune_path=regulator.path)
    try:
        noise = jitter_regulated.estimate(corner, table, loop, regulator, top["icp"], corner.folder / "jitter")
    except (ValueError, OSError, SystemExit) as error:
        print(f"pll: no jitter estimate, {error}", file=sys.stderr)
        noise = {}

    # the sign-off command reads every line of standard output as a figure or an error
    for name, values in figures.items():
        for value in values:
            print(f"{name} = {value:.6g}")
    for name, value in noise.items():
        print(f"{name} = {value:.6g}")
    for name, value in details.items():
        print(f"{name} = {value:.6g}")
    for name, value in regulator.figures().items():
        print(f"{name} = {value:.6g}")
    print(f"icp_scale = {scale}")
    print(f"model_assertions = {assertions}")
    if assertions:
        raise SystemExit(f"pll: the model's assertions failed {assertions} times; see {corner.folder}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m benches.model")
    parser.add_argument("--variant", choices=("bare", "regulated"), default="bare")
    args = parser.parse_args(argv)
    corner = Corner.from_environment()
    if args.variant == "regulated":
        regulated_bench(corner)
    else:
        model_bench(corner)


if __name__ == "__main__":
    sys.exit(main())
