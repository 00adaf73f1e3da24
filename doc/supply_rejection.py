"""Pushing against frequency of both rings, drawn from the supply bench's runs.

python3 doc/supply_rejection.py [RUNS ...]

Each RUNS is a folder laid out as the sign-off run's spec folder (supply/CORNER/command.log), by
default build/signoff/lulring/spec. A corner is taken from the first folder that holds it, so the
folders of single-corner runs (signoff sim ... supply --corner C) may be given together. Every
corner must be found. Writes doc/supply_rejection.png, a generated file that this script redraws
after a sign-off run and that is committed with it.
"""

import argparse
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as pyplot

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from benches import supply  # noqa: E402

RUNS = ROOT / "build/signoff/lulring/spec"
CORNERS = {"tt": "tab:blue", "ss": "tab:orange", "ff": "tab:green"}
# a command bench prints its figures into command.log, not run.log
LOG = "command.log"


def corner_folder(runs, corner):
    for folder in (run / "supply" / corner for run in runs):
        if (folder / LOG).is_file():
            return folder
    raise SystemExit(f"supply_rejection: no supply/{corner}/{LOG} in {', '.join(map(str, runs))}")


def main():
    parser = argparse.ArgumentParser(description="Draw doc/supply_rejection.png from the supply bench's runs.")
    parser.add_argument("runs", nargs="*", type=pathlib.Path, default=[RUNS],
                        help="spec folders holding supply/CORNER/ (default: build/signoff/lulring/spec)")
    runs = parser.parse_args().runs

    axis = pyplot.subplots(figsize=(7, 4.2))[1]
    for corner, colour in CORNERS.items():
        folder = corner_folder(runs, corner)
        frequency, vreg_gain = supply.read_ac(folder / supply.AC_FILE)
        found = supply.read_figures(folder / LOG, ["s_ghz_v", "bare_pushing_mhz_v"])
        axis.loglog(frequency, found["s_ghz_v"] * 1e3 * vreg_gain, color=colour, label=f"regulated, {corner}")
        bare = [found["bare_pushing_mhz_v"]] * 2
        axis.loglog([frequency[0], frequency[-1]], bare, color=colour, linestyle="--", label=f"bare, {corner} (flat)")
    axis.axhline(30, color="0.4", linewidth=0.8)
    axis.text(1.2e4, 33, "regulated_pushing, 30 MHz/V at low frequency", fontsize=8, color="0.3")
    axis.set_xlabel("frequency of the vdd disturbance (Hz)")
    axis.set_ylabel("pushing at 700 MHz (MHz/V)")
    axis.legend(fontsize=7, ncol=2)
    pyplot.tight_layout()
    pyplot.savefig(ROOT / "doc/supply_rejection.png", dpi=90)
    pyplot.close()


if __name__ == "__main__":
    main()
