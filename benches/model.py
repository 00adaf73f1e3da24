import concurrent.futures
import sys

from benches import fit, run
from benches.loop import RATIO, RATIOS
from benches.spice import Corner
from model import jitter, loop as linear


def model_bench(corner):
    """Fits every block at the corner, runs the real-number model from reset for N = 8 to 14, reads
    the linear loop at each locked state, and estimates the jitter at 700 MHz."""

    # the model builds while ngspice runs
    with concurrent.futures.ThreadPoolExecutor(1) as building:
        built = building.submit(run.build, corner.folder / "model_build")
        path = corner.folder / "fit.txt"
        fit.write_fit(fit.measure(corner), path)
        table = fit.read_fit(path)
        executable = built.result()

    figures = {"lock_us": [], "bandwidth_mhz": [], "phase_margin_deg": []}
    details = {}
    assertions = 0
    for ratio in RATIOS:
        locked = run.lock(executable, path, ratio, corner.folder / f"lock_{ratio}")
        assertions += locked["assertions"]
        loop = linear.figures(table, ratio, locked["band"], locked["vtune"], locked["icp"])
        figures["lock_us"].append(locked["lock_us"])
        figures["bandwidth_mhz"].append(loop["bandwidth_mhz"])
        figures["phase_margin_deg"].append(loop["phase_margin_deg"])
        details |= {f"band_n{ratio}": locked["band"], f"icp_n{ratio}": locked["icp"],
                    f"vtune_n{ratio}": locked["vtune"], f"cal_fail_n{ratio}": int(locked["cal_fail"]),
                    f"kvco_mhz_per_v_n{ratio}": loop["kvco_mhz_per_v"], f"pump_ua_n{ratio}": loop["pump_ua"]}
        if ratio == RATIO:
            top = locked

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


def main():
    model_bench(Corner.from_environment())


if __name__ == "__main__":
    sys.exit(main())
