"""Plots of the datasheet, drawn from the runs that `make signoff` leaves in build/signoff/lulring.

python3 doc/plots.py [RUNS]

RUNS is a folder laid out as the sign-off run's spec folder (ring/CORNER_temp_T/run.log,
ring_regulated/CORNER_temp_T/run.log and loop/tt/), by default build/signoff/lulring/spec. Writes
doc/tuning_curves.png, doc/tuning_curves_regulated.png and doc/lock_transient.png. All three are
generated files: they are redrawn by this script after a sign-off
run and committed with it.
"""

import pathlib
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as pyplot
import numpy

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from benches import measure  # noqa: E402

RUNS = ROOT / "build/signoff/lulring/spec"
CORNERS = {"tt": 1.8, "ss": 1.71, "ff": 1.89}
TEMPERATURES = (-40, 125)


def figures(log):
    text = log.read_text()
    return {name: float(value) for name, value in re.findall(r"(?m)^(\w+)\s+=\s+(\S+)$", text)}


def tuning_curves(runs, bench="ring", output="doc/tuning_curves.png"):
    axes = pyplot.subplots(2, 3, figsize=(10, 6.4), sharey=True)[1]
    for row, temp in enumerate(TEMPERATURES):
        for axis, (corner, vdd) in zip(axes[row], CORNERS.items()):
            # a whole run names the point tt_temp_-40, a single bench tt_temp_-40.0
            folders = [runs / bench / f"{corner}_temp_{temp}", runs / bench / f"{corner}_temp_{temp:.1f}"]
            folder = next((folder for folder in folders if folder.is_dir()), folders[0])
            found = figures(folder / "run.log")
            vtune = [0.5, vdd / 2, vdd - 0.5]
            for band in range(16):
                points = [found[f"f_b{band:02d}_{where}_mhz"] for where in ("lo", "mid", "hi")]
                axis.plot(vtune, points, color="tab:blue" if band % 2 else "tab:orange", linewidth=1)
            axis.axhspan(400, 700, color="0.9", zorder=0)
            axis.set_title(f"{corner}, {temp:g} C")
            axis.set_xlabel("vtune (V)")
        axes[row][0].set_ylabel("frequency (MHz)")
    pyplot.tight_layout()
    pyplot.savefig(ROOT / output, dpi=90)
    pyplot.close()


def lock_transient(runs):
    folder = runs / "loop/tt"
    errors = numpy.loadtxt(folder / "phase_error.txt")
    waves = measure.read_wrdata(folder / "loop.txt")
    axes = pyplot.subplots(2, 1, figsize=(8, 5), sharex=True)[1]
    axes[0].plot(errors[:, 0] * 1e6, errors[:, 1] * 1e12, ".", markersize=3)
    axes[0].axhspan(-150, 150, color="0.9", zorder=0)
    axes[0].set_ylabel("phase error (ps)")
    axes[1].plot(waves["time"] * 1e6, waves["v(xcore.vtune)"], linewidth=0.6)
    axes[1].set_ylabel("vtune (V)")
    axes[1].set_xlabel("time (us)")
    pyplot.tight_layout()
    pyplot.savefig(ROOT / "doc/lock_transient.png", dpi=90)
    pyplot.close()


if __name__ == "__main__":
    runs = pathlib.Path(sys.argv[1]) if len(sys.argv) > 1 else RUNS
    tuning_curves(runs)
    tuning_curves(runs, "ring_regulated", "doc/tuning_curves_regulated.png")
    lock_transient(runs)
