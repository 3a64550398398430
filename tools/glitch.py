#!/usr/bin/env python3
"""DOUT after PD rises: how soon it is low, and the highest it comes back to."""

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from eye import WaveformError, corner_supply, crossings, load  # noqa: E402

# A pulse is DOUT rising past this fraction of VDDD after PD: it is below the switching point of
# the kit inverter that DOUT drives and below an nfet threshold at every corner, so a bump that
# stays under it cannot be taken as data.
PULSE_FRACTION = 0.1

# The peak is taken once DOUT has settled below this fraction, so that the tail of its own fall
# is not read as a peak.
SETTLED_FRACTION = 0.02


def glitch_figures(path, vdd):
    time, waves = load(path, ["dout", "ready", "pd"])
    dout, ready, pd = waves["dout"], waves["ready"], waves["pd"]
    half = vdd / 2
    pulse = PULSE_FRACTION * vdd
    settled = SETTLED_FRACTION * vdd

    pd_edges = crossings(time, pd, half)
    rises = [t for t, d in pd_edges if d > 0]
    if not rises:
        raise WaveformError("PD never rises")
    raised = rises[-1]
    ready_rises = [t for t, d in crossings(time, ready, half) if d > 0 and t < raised]
    if not ready_rises:
        raise WaveformError("READY does not rise before PD does")
    data_edges = [t for t, _ in crossings(time, dout, half) if ready_rises[-1] <= t < raised]
    if len(data_edges) < 2:
        raise WaveformError("DOUT does not toggle between READY and PD")

    after = time >= raised
    at_pd = float(np.interp(raised, time, dout))
    if at_pd < settled:
        low = quiet = raised
    else:
        quiets = [t for t, d in crossings(time[after], dout[after], settled) if d < 0]
        if not quiets:
            raise WaveformError("DOUT does not go low after PD rises")
        quiet = quiets[0]

        # An edge cut short under the pulse level is low already at PD.
        edge = after & (time <= quiet)
        if at_pd < pulse and np.max(dout[edge]) < pulse:
            low = raised
        else:
            falls = [t for t, d in crossings(time[after], dout[after], pulse) if d < 0]
            if not falls:
                raise WaveformError("DOUT does not go low after PD rises")
            low = falls[0]
    if time[-1] - quiet < 5e-9:
        raise WaveformError("the run ends less than 5 ns after DOUT goes low")
    rest = time >= quiet
    peak = float(np.max(dout[rest]))
    pulses = sum(1 for _, d in crossings(time[rest], dout[rest], pulse) if d > 0)
    return {"dout_at_pd_v": at_pd, "dout_low_ns": (low - raised) * 1e9,
            "dout_peak_v": peak, "dout_pulses": pulses, "data_edges": len(data_edges)}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("waveform")
    parser.add_argument("--vdd", type=float, default=None, help="default: SIGNOFF_VDD")
    args = parser.parse_args()
    vdd = args.vdd
    if vdd is None:
        vdd = corner_supply("glitch", "--vdd")
    try:
        figures = glitch_figures(args.waveform, vdd)
    except WaveformError as error:
        sys.exit(f"glitch: {error}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
