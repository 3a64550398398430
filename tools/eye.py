#!/usr/bin/env python3
"""Eye, pulse-width distortion, bit errors and wake-up time from a bench waveform."""

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import prbs  # noqa: E402

MIN_BITS = prbs.PERIOD


class WaveformError(Exception):
    pass


def load(path, names):
    """Read an ngspice wrdata file whose columns are (time, value) pairs in the order of names."""
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"waveform file {path} is missing")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        try:
            values = [float(field) for field in line.split()]
        except ValueError:
            raise WaveformError(f"{path}:{number}: not a row of numbers: {line[:60]!r}") from None
        if len(values) != 2 * len(names):
            raise WaveformError(f"{path}:{number}: {len(values)} columns, expected {2 * len(names)}")
        rows.append(values)
    if len(rows) < 2:
        raise WaveformError(f"{path} holds fewer than two samples")
    data = np.array(rows)
    time = data[:, 0]
    if np.any(np.diff(time) < 0):
        raise WaveformError(f"{path}: time is not monotonic")
    return time, {name: data[:, 2 * index + 1] for index, name in enumerate(names)}


def crossings(time, value, threshold):
    """Times where value crosses threshold, by linear interpolation, with +1 for rising and -1 for falling."""
    above = value > threshold
    index = np.nonzero(above[1:] != above[:-1])[0]
    result = []
    for k in index:
        fraction = (threshold - value[k]) / (value[k + 1] - value[k])
        result.append((time[k] + fraction * (time[k + 1] - time[k]), 1 if above[k + 1] else -1))
    return result


def grid_phase(edges, unit):
    """Phase of the bit grid that makes the spread of the wrapped crossing offsets smallest."""
    offsets = np.sort(np.mod([t for t, _ in edges], unit))
    gaps = np.diff(np.concatenate([offsets, [offsets[0] + unit]]))
    widest = int(np.argmax(gaps))
    start = offsets[(widest + 1) % len(offsets)]
    spread = unit - gaps[widest]
    return (start + spread / 2) % unit, spread


def eye(edges, unit):
    """Opening and signed pulse-width distortion, both in UI; PWD is positive when ones are too long."""
    if len(edges) < 4 or not any(d > 0 for _, d in edges) or not any(d < 0 for _, d in edges):
        raise WaveformError("too few rising and falling crossings for an eye")
    centre, spread = grid_phase(edges, unit)

    def offset(t):
        return (t - centre + unit / 2) % unit - unit / 2

    rising = [offset(t) for t, d in edges if d > 0]
    falling = [offset(t) for t, d in edges if d < 0]
    return 1 - spread / unit, (np.mean(falling) - np.mean(rising)) / unit, centre


def sample(time, value, threshold, centre, unit, begin, end):
    """Bits read half a unit after each grid crossing point between begin and end."""
    first = math.ceil((begin - centre - unit / 2) / unit)
    times = centre + unit / 2 + unit * np.arange(first, first + int((end - begin) / unit) + 2)
    times = times[(times >= begin) & (times <= end)]
    return (np.interp(times, time, value) > threshold).astype(int), times


def bit_errors(bits):
    """Errors of a received bit sequence against PRBS7 at its best alignment."""
    if len(bits) < MIN_BITS:
        raise WaveformError(f"only {len(bits)} bits compared, at least {MIN_BITS} needed")
    reference = np.array(prbs.prbs7(prbs.PERIOD))
    received = np.asarray(bits)
    best = None
    for shift in range(prbs.PERIOD):
        expected = np.resize(np.roll(reference, -shift), len(received))
        errors = int(np.sum(expected != received))
        best = errors if best is None else min(best, errors)
    return best


def first_crossing(time, value, threshold, direction, after=0.0):
    for t, d in crossings(time, value, threshold):
        if d == direction and t >= after:
            return t
    return None


def eye_figures(path, unit, threshold, settle):
    time, waves = load(path, ["dout"])
    dout = waves["dout"]
    window = time >= settle
    if time[-1] - settle < (MIN_BITS + 2) * unit:
        raise WaveformError(f"the run holds {(time[-1] - settle) / unit:.1f} bits after settling, "
                            f"at least {MIN_BITS} needed")
    edges = [e for e in crossings(time[window], dout[window], threshold)]
    opening, pwd, centre = eye(edges, unit)
    bits, _ = sample(time, dout, threshold, centre, unit, settle + unit, time[-1] - unit)
    return {"eye_h_ui": opening, "pwd_ui": abs(pwd), "pwd_signed_ui": pwd, "bit_errors": bit_errors(bits)}


def wake_figures(path, unit, threshold):
    time, waves = load(path, ["dout", "ready", "pd"])
    released = first_crossing(time, waves["pd"], threshold, -1)
    if released is None:
        raise WaveformError("PD never falls")
    ready = first_crossing(time, waves["ready"], threshold, 1, released)
    if ready is None:
        raise WaveformError("READY never rises after PD falls")
    if time[-1] - ready < (MIN_BITS + 2) * unit:
        raise WaveformError(f"the run holds {(time[-1] - ready) / unit:.1f} bits after READY, "
                            f"at least {MIN_BITS} needed")
    # The eye starts one bit after READY, as the bit comparison does: a one that is under way
    # when READY rises reaches DOUT with an edge at READY, not at a bit boundary.
    after = time >= ready + unit
    edges = crossings(time[after], waves["dout"][after], threshold)
    opening, pwd, centre = eye(edges, unit)
    bits, _ = sample(time, waves["dout"], threshold, centre, unit, ready + unit, time[-1] - unit)
    return {"wake_us": (ready - released) * 1e6, "bit_errors": bit_errors(bits),
            "wake_eye_h_ui": opening, "wake_pwd_ui": abs(pwd)}


def corner_supply(tool, option):
    """The corner's supply that signoff sets, for a tool run without the option that replaces it."""
    if "SIGNOFF_VDD" not in os.environ:
        sys.exit(f"{tool}: no {option} and no SIGNOFF_VDD")
    return float(os.environ["SIGNOFF_VDD"])


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("mode", choices=["eye", "wake"])
    parser.add_argument("waveform")
    parser.add_argument("--unit-ps", type=float, default=2500.0)
    parser.add_argument("--threshold", type=float, default=None, help="default: half the supply in SIGNOFF_VDD")
    parser.add_argument("--settle-ns", type=float, default=0.0)
    parser.add_argument("--prefix", default="", help="put before each figure's name")
    args = parser.parse_args()
    threshold = args.threshold
    if threshold is None:
        threshold = corner_supply("eye", "--threshold") / 2
    unit = args.unit_ps * 1e-12
    try:
        if args.mode == "eye":
            figures = eye_figures(args.waveform, unit, threshold, args.settle_ns * 1e-9)
        else:
            figures = wake_figures(args.waveform, unit, threshold)
    except WaveformError as error:
        sys.exit(f"eye: {error}")
    for name, value in figures.items():
        print(f"{args.prefix}{name} = {value:.6g}")


if __name__ == "__main__":
    main()
