"""Pushing against frequency of both rings, drawn from the supply bench's runs.

python3 doc/supply_rejection.py [RUNS]

RUNS is a folder laid out as the sign-off run's spec folder (supply/CORNER/), by default
build/signoff/lulring/spec. Writes doc/supply_rejection.png, a generated file that this script
redraws after a sign-off run and that is committed with it.
"""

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


def main():
    runs = pathlib.Path(sys.argv[1]) if len(sys.argv) > 1 else RUNS
    axis = pyplot.subplots(figsize=(7, 4.2))[1]
    for corner, colour in CORNERS.items():
        folder = runs / "supply" / corner
        frequency, vreg_gain = supply.read_ac(folder / supply.AC_FILE)
        found = supply.read_figures(folder / "run.log", ["s_ghz_v", "bare_pushing_mhz_v"])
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
