import argparse
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import jitter, jitter_regulated

LABELS = {
    "ring_white": "ring, white",
    "ring_flicker": "ring, flicker",
    "band_filter": "band-line filter resistors",
    "bias_path": "bias and band mirrors",
    "v_to_i": "V-to-I and tuning mirrors",
    "loop_filter": "loop filter resistors",
    "pump": "charge pump",
    "regulator": "regulator output",
}

# each variant's terms, the bench folder its estimates are written under, and its plot
VARIANTS = {
    "bare": (jitter.TERMS, "model", ROOT / "doc/phase_noise.png"),
    "regulated": (jitter_regulated.TERMS, "model_regulated", ROOT / "doc/phase_noise_regulated.png"),
}


def figure_of(figures, name):
    """The bare estimate writes ring_white_ps and bandwidth_hz, the regulated one jitter_ring_white_ps
    and jitter_bandwidth_mhz."""
    for key, scale in ((name, 1.0), (f"jitter_{name}", 1.0)):
        if key in figures:
            return figures[key] * scale
    if name == "bandwidth_hz" and "jitter_bandwidth_mhz" in figures:
        return figures["jitter_bandwidth_mhz"] * 1e6
    raise SystemExit(f"phase_noise: no {name} in the estimate")


def main():
    parser = argparse.ArgumentParser(description="Phase noise by source at 700 MHz, closed loop, at the worst "
                                                 "of the given runs of model/jitter.py")
    parser.add_argument("results", nargs="*", type=pathlib.Path,
                        help="phase_noise.txt files written by jitter.estimate (default: every one under build/)")
    parser.add_argument("--variant", choices=sorted(VARIANTS), default="bare")
    parser.add_argument("--output", type=pathlib.Path)
    arguments = parser.parse_args()
    terms, bench, output = VARIANTS[arguments.variant]
    output = arguments.output or output

    # a run folder holds BENCH/CONDITION/jitter/phase_noise.txt
    paths = arguments.results or sorted(path for path in (ROOT / "build").rglob("phase_noise.txt")
                                        if path.parent.parent.parent.name == bench)
    if not paths:
        raise SystemExit("phase_noise: no phase_noise.txt given or found under build/")
    runs = [(path, *jitter.read_results(path)) for path in paths]
    path, figures, columns = max(runs, key=lambda run: run[1]["jitter_ps"])

    frequency = columns["frequency"]
    shown = (frequency >= 1e3) & (frequency <= 1e8)
    figure, axes = plt.subplots(figsize=(6.4, 4.2), dpi=100)
    for name in terms:
        axes.semilogx(frequency[shown], 10 * np.log10(columns[name][shown]), linewidth=1.2,
                      label=f"{LABELS[name]}, {figure_of(figures, name + '_ps'):.1f} ps")
    axes.semilogx(frequency[shown], 10 * np.log10(columns["total"][shown]), color="black", linewidth=2,
                  label=f"total, {figures['jitter_ps']:.1f} ps rms")
    axes.axvspan(*jitter.BAND_HZ, color="0.92", zorder=0)
    axes.set_ylim(-150, -70)
    axes.set_xlabel("offset from 700 MHz (Hz)")
    axes.set_ylabel("L (dBc/Hz)")
    axes.set_title(f"Closed loop at {figures['corner']}, {figures['temp_c']:g} °C, fc {figure_of(figures, 'bandwidth_hz') / 1e6:.1f} MHz "
                   "(estimate)", fontsize=10)
    axes.grid(True, which="major", linewidth=0.3)
    axes.legend(fontsize=7, loc="lower left")
    figure.tight_layout()
    figure.savefig(output)
    print(f"phase_noise: {output} from {path}")


if __name__ == "__main__":
    main()
