#!/usr/bin/env python3
"""Eye figures of a PRBS15 waveform against the sent bits: opening, PWD, errors, vertical margins."""

import argparse
import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import eye  # noqa: E402
import prbs  # noqa: E402

WaveformError = eye.WaveformError
MIN_BITS = 127


def aligned_samples(time, value, threshold, start, unit, count, skip):
    """Samples of bits skip..count-1 at the eye centre, for each whole-bit delay of the waveform.

    The phase comes from the crossings of value through threshold; yields (samples, delay).
    """
    edges = eye.crossings(time, value, threshold)
    if len(edges) < 4:
        raise WaveformError("too few crossings to place the sampling phase")
    centre, _ = eye.grid_phase(edges, unit)
    phase = (centre + unit / 2 - start) % unit
    indices = np.arange(skip, count)
    for delay in range(4):
        times = start + (indices + delay) * unit + phase
        if times[-1] <= time[-1]:
            yield np.interp(times, time, value), delay


def eye_report(time, value, threshold, bits, start, unit, skip=4):
    """Eye of value through threshold against bits sent from start, one bit every unit.

    Bits before skip are left out of the count, so the start from the average light does not count.
    """
    bits = np.asarray(bits)
    usable = int((time[-1] - start) / unit) - 4
    count = min(len(bits), usable)
    if count - skip < MIN_BITS:
        raise WaveformError(f"the run holds {count - skip} bits after settling, at least {MIN_BITS} needed")
    window = time >= start + skip * unit
    edges = eye.crossings(time[window], value[window], threshold)
    opening, pwd, _ = eye.eye(edges, unit)
    sent = bits[skip:count]
    best = None
    for samples, delay in aligned_samples(time, value, threshold, start, unit, count, skip):
        errors = int(np.sum((samples > threshold).astype(int) != sent))
        if best is None or errors < best[0]:
            best = (errors, samples, delay)
    if best is None:
        raise WaveformError("the waveform ends before the last sent bit")
    errors, samples, delay = best
    ones = samples[sent == 1] - threshold
    zeros = threshold - samples[sent == 0]
    if len(ones) == 0 or len(zeros) == 0:
        raise WaveformError("the sent bits hold no ones or no zeros")
    return {"eye_h_ui": opening, "pwd_ui": abs(pwd), "pwd_signed_ui": pwd, "bit_errors": errors,
            "ones_margin": float(ones.min()), "zeros_margin": float(zeros.min()), "delay_bits": delay}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("waveform", help="ngspice wrdata file of time and value")
    parser.add_argument("--bits", type=int, default=1400, help="PRBS15 bits sent from the all-ones state")
    parser.add_argument("--start-ns", type=float, default=10.0)
    parser.add_argument("--unit-ps", type=float, default=2500.0)
    parser.add_argument("--threshold", type=float, default=None, help="default: half of SIGNOFF_VDD")
    parser.add_argument("--prefix", default="")
    args = parser.parse_args()
    threshold = args.threshold
    if threshold is None:
        threshold = eye.corner_supply("waves", "--threshold") / 2
    try:
        time, waves = eye.load(args.waveform, ["value"])
        report = eye_report(time, waves["value"], threshold, prbs.prbs15(args.bits),
                            args.start_ns * 1e-9, args.unit_ps * 1e-12)
    except WaveformError as error:
        sys.exit(f"waves: {error}")
    for name in ("eye_h_ui", "pwd_ui", "pwd_signed_ui", "bit_errors"):
        value = report[name]
        print(f"{args.prefix}{name} = {value:.6g}")
    if not math.isfinite(report["eye_h_ui"]):
        sys.exit("waves: the opening is not finite")


if __name__ == "__main__":
    main()
