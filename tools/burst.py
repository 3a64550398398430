#!/usr/bin/env python3
"""Eye, pulse-width distortion and bit errors of a burst's payload at DOUT, and how the offset loop settles."""

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import eye  # noqa: E402
import prbs  # noqa: E402

WaveformError = eye.WaveformError
EYE_BITS = prbs.PERIOD
DELAYS = 4
UNIT = 2.5e-9
SETTLED = 0.3e-6
# one period of the preamble's 1010, so its ripple averages out
WINDOW = 2 * UNIT
HOLD = 100e-9


class UnsettledError(WaveformError):
    """The uncancelled current does not settle with enough of the run left to tell."""


def payload_figures(time, dout, threshold, start, unit, identical=0):
    """Eye of the first EYE_BITS payload bits after any run of identical ones, and errors of every payload bit.

    The payload is sent from start, one bit every unit. The chain's delay is taken as the whole
    number of bits, up to DELAYS - 1, that gives the fewest errors.
    """
    needed = identical + EYE_BITS
    held = (time[-1] - start) / unit
    if held < needed + DELAYS - 1:
        raise WaveformError(f"the run holds {max(held, 0):.1f} bits of payload, at least {needed + DELAYS - 1} needed")

    # The preamble's last edges reach DOUT after the payload has started, so only crossings from
    # DELAYS bits on place the sampling phase.
    edges = [edge for edge in eye.crossings(time, dout, threshold) if edge[0] >= start]
    settled = [edge for edge in edges if edge[0] >= start + DELAYS * unit]
    if not settled:
        level = "high" if dout[-1] > threshold else "low"
        raise WaveformError(f"DOUT does not cross {threshold:g} V in the payload, it stays {level}")
    centre, _ = eye.grid_phase(settled, unit)
    phase = (centre + unit / 2 - start) % unit

    count = int((time[-1] - start - phase) / unit) - DELAYS + 1
    if count < needed:
        raise WaveformError(f"the run holds {count} payload bits at every delay, at least {needed} needed")
    sent = np.array(prbs.burst_payload(count, identical))
    indices = np.arange(count)
    best = None
    for delay in range(DELAYS):
        times = start + (indices + delay) * unit + phase
        received = (np.interp(times, time, dout) > threshold).astype(int)
        errors = int(np.sum(received != sent))
        if best is None or errors < best[0]:
            best = (errors, delay)
    errors, delay = best

    # crossings between the centres of the first and the last bit of the eye
    first = start + (identical + delay) * unit + phase
    last = first + (EYE_BITS - 1) * unit
    opening, pwd, _ = eye.eye([edge for edge in edges if first < edge[0] < last], unit)
    return {"burst_eye_h_ui": opening, "burst_pwd_ui": abs(pwd), "burst_pwd_signed_ui": pwd,
            "burst_bit_errors": errors, "burst_delay_bits": delay}


def running_mean(time, value, window=WINDOW):
    """Mean of value over the window before each sample, from the first sample a whole window in."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if len(time) < 2 or time[-1] - time[0] < window:
        raise WaveformError(f"the run is shorter than the {window * 1e9:g} ns averaging window")
    area = np.concatenate([[0.0], np.cumsum(np.diff(time) * (value[1:] + value[:-1]) / 2)])
    use = time >= time[0] + window
    earlier = np.interp(time[use] - window, time, area)
    return time[use], (area[use] - earlier) / window


def settling(time, uncancelled, start, tolerance=SETTLED, window=WINDOW, hold=HOLD):
    """Time from start until the averaged uncancelled current stays within tolerance to the run's end.

    The last excursion of either sign counts. The run must hold at least hold after it.
    """
    times, mean = running_mean(time, uncancelled, window)
    use = times >= start
    times, mean = times[use], mean[use]
    if len(times) < 2:
        raise WaveformError("the run ends before the burst starts")
    outside = np.abs(mean) > tolerance
    if outside[-1]:
        raise UnsettledError(f"the uncancelled current is {mean[-1] * 1e6:.3g} uA at the run's end, "
                             f"not within {tolerance * 1e6:g} uA")
    if not outside.any():
        return 0.0
    k = int(np.nonzero(outside)[0][-1])
    level = np.abs(mean)
    fraction = (level[k] - tolerance) / (level[k] - level[k + 1])
    settled = times[k] + fraction * (times[k + 1] - times[k])
    if times[-1] - settled < hold:
        raise UnsettledError(f"the uncancelled current settles {(times[-1] - settled) * 1e9:.3g} ns before "
                             f"the run's end, less than the {hold * 1e9:g} ns needed to tell")
    return settled - start


def payload_offset(time, uncancelled, payload, window=WINDOW):
    """Averaged uncancelled current at the payload's start, and its largest size over the first EYE_BITS bits."""
    times, mean = running_mean(time, uncancelled, window)
    end = payload + EYE_BITS * UNIT
    if times[0] > payload or times[-1] < end:
        raise WaveformError(f"the run does not cover the payload from {payload * 1e9:g} to {end * 1e9:g} ns")
    inside = (times >= payload) & (times <= end)
    return float(np.interp(payload, times, mean)), float(np.max(np.abs(mean[inside])))


def settling_figures(time, uncancelled, start, payload):
    """Settling time from start where there is one, with the note why not where there is none.

    Also the averaged uncancelled current at the payload's start, its largest size over the first
    EYE_BITS payload bits, and its value at the run's end.
    """
    at_payload, largest = payload_offset(time, uncancelled, payload)
    _, mean = running_mean(time, uncancelled)
    figures = {"unc_payload_ua": at_payload * 1e6, "unc_payload_max_ua": largest * 1e6, "unc_end_ua": mean[-1] * 1e6}
    try:
        figures["settle_ns"] = settling(time, uncancelled, start) * 1e9
        note = None
    except UnsettledError as error:
        note = str(error)
    return figures, note


def at_fast_end(time, value, fast_end, window=WINDOW, hold=HOLD):
    """Averaged value at fast_end, and that less the average over the run's last window.

    The run must hold at least hold after fast_end, so that its end stands for the final value.
    """
    times, mean = running_mean(time, value, window)
    if times[0] > fast_end:
        raise WaveformError(f"the run starts a window after {times[0] * 1e9:g} ns, past the end of FAST at "
                            f"{fast_end * 1e9:g} ns")
    if times[-1] - fast_end < hold:
        raise WaveformError(f"the run ends {(times[-1] - fast_end) * 1e9:.3g} ns after FAST, less than the "
                            f"{hold * 1e9:g} ns needed for a final value")
    level = float(np.interp(fast_end, times, mean))
    return level, level - float(mean[-1])


def read_payload_ns(path):
    """The payload's start in ns, the one number in the file."""
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"payload start file {path} is missing")
    fields = path.read_text().split()
    try:
        (value,) = [float(field) for field in fields]
    except ValueError:
        raise WaveformError(f"{path} does not hold exactly one number: {' '.join(fields)[:60]!r}") from None
    if not np.isfinite(value) or value <= 0:
        raise WaveformError(f"{path}: the payload start {value:g} ns is not a positive time")
    return value


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("waveform", help="ngspice wrdata file of time and DOUT")
    start = parser.add_mutually_exclusive_group(required=True)
    start.add_argument("--payload-ns", type=float, help="start of the payload in the light")
    start.add_argument("--payload-file", help="file that holds the start of the payload in ns, as the deck wrote it")
    parser.add_argument("--unit-ps", type=float, default=2500.0)
    parser.add_argument("--identical", type=int, default=0, help="ones in a row that open the payload")
    parser.add_argument("--threshold", type=float, default=None, help="default: half the supply in SIGNOFF_VDD")
    parser.add_argument("--uncancelled", help="ngspice wrdata file of time and the uncancelled current per photodiode")
    parser.add_argument("--burst-ns", type=float, default=20.0, help="start of the preamble in the light")
    parser.add_argument("--fast-end-ns", type=float, default=None,
                        help="end of FAST with its fade, where the uncancelled current and the AGC step are read")
    parser.add_argument("--agc", help="ngspice wrdata file of time and the AGC level; needs --fast-end-ns")
    args = parser.parse_args()
    if args.agc and args.fast_end_ns is None:
        sys.exit("burst: --agc needs --fast-end-ns")
    threshold = args.threshold
    if threshold is None:
        threshold = eye.corner_supply("burst", "--threshold") / 2
    try:
        payload_ns = args.payload_ns if args.payload_file is None else read_payload_ns(args.payload_file)
        time, waves = eye.load(args.waveform, ["dout"])
        figures = payload_figures(time, waves["dout"], threshold, payload_ns * 1e-9,
                                  args.unit_ps * 1e-12, args.identical)
    except WaveformError as error:
        sys.exit(f"burst: {error}")
    if args.uncancelled:
        try:
            time, current = eye.load(args.uncancelled, ["uncancelled"])
            settled, note = settling_figures(time, current["uncancelled"], args.burst_ns * 1e-9,
                                             payload_ns * 1e-9)
        except WaveformError as error:
            sys.exit(f"burst: {error}")
        figures.update({f"burst_{name}": value for name, value in settled.items()})
        if note:
            print(f"burst: no settling time, {note}", file=sys.stderr)
        if args.fast_end_ns is not None:
            try:
                level, _ = at_fast_end(time, current["uncancelled"], args.fast_end_ns * 1e-9)
            except WaveformError as error:
                sys.exit(f"burst: {error}")
            figures["burst_unc_fast_end_ua"] = level * 1e6
    if args.agc:
        try:
            time, agc = eye.load(args.agc, ["agc"])
            _, step = at_fast_end(time, agc["agc"], args.fast_end_ns * 1e-9)
        except WaveformError as error:
            sys.exit(f"burst: {error}")
        # AGC level when FAST ends less its final value
        figures["burst_agc_fast_end_mv"] = step * 1e3
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
