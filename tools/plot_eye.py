#!/usr/bin/env python3
"""Eye diagram of a bench waveform as a small PNG, folded on the bit grid that tools/eye.py finds."""

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import eye  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("waveform", help="ngspice wrdata file with one signal")
    parser.add_argument("png")
    parser.add_argument("--title", required=True, help="names the run: bench, corner, light, schematic or layout")
    parser.add_argument("--threshold", type=float, required=True)
    parser.add_argument("--settle-ns", type=float, default=330.0)
    parser.add_argument("--unit-ps", type=float, default=2500.0)
    args = parser.parse_args()

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    unit = args.unit_ps * 1e-12
    try:
        time, waves = eye.load(args.waveform, ["signal"])
    except eye.WaveformError as error:
        sys.exit(f"plot_eye: {error}")
    value = waves["signal"]
    keep = time >= args.settle_ns * 1e-9
    time, value = time[keep], value[keep]
    opening, pwd, centre = eye.eye(eye.crossings(time, value, args.threshold), unit)

    # two UI per trace, the crossings at 0.5 and 1.5 UI
    phase = (time - centre + unit / 2) / unit
    figure, axes = plt.subplots(figsize=(4.0, 2.8), dpi=100)
    start = np.floor(phase[0])
    for first in np.arange(start, phase[-1] - 2, 1):
        window = (phase >= first) & (phase <= first + 2)
        axes.plot(phase[window] - first, value[window], color="tab:blue", linewidth=0.4, alpha=0.5)
    axes.set_xlim(0, 2)
    axes.set_xlabel("UI")
    axes.set_ylabel("V")
    axes.set_title(f"{args.title}\nopening {opening:.2f} UI, PWD {abs(pwd):.3f} UI", fontsize=8)
    axes.tick_params(labelsize=7)
    figure.tight_layout()
    figure.savefig(args.png)


if __name__ == "__main__":
    main()
