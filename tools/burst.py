#!/usr/bin/env python3
"""Eye, pulse-width distortion and bit errors of a burst's payload at DOUT."""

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


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("waveform", help="ngspice wrdata file of time and DOUT")
    parser.add_argument("--payload-ns", type=float, required=True, help="start of the payload in the light")
    parser.add_argument("--unit-ps", type=float, default=2500.0)
    parser.add_argument("--identical", type=int, default=0, help="ones in a row that open the payload")
    parser.add_argument("--threshold", type=float, default=None, help="default: half the supply in SIGNOFF_VDD")
    args = parser.parse_args()
    threshold = args.threshold
    if threshold is None:
        threshold = eye.corner_supply("burst", "--threshold") / 2
    try:
        time, waves = eye.load(args.waveform, ["dout"])
        figures = payload_figures(time, waves["dout"], threshold, args.payload_ns * 1e-9,
                                  args.unit_ps * 1e-12, args.identical)
    except WaveformError as error:
        sys.exit(f"burst: {error}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
