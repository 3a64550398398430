#!/usr/bin/env python3
"""PRBS7 pattern and the light stimulus of the benches."""

import argparse
from pathlib import Path

PERIOD = 127


def prbs7(count=PERIOD, seed=0x7F):
    """Bits of x^7 + x^6 + 1, starting from an all-ones register."""
    if not 0 < seed < 128:
        raise ValueError("seed must be a non-zero 7-bit value")
    state = seed
    bits = []
    for _ in range(count):
        new = ((state >> 6) ^ (state >> 5)) & 1
        bits.append(state >> 6 & 1)
        state = ((state << 1) | new) & 0x7F
    return bits


def light_points(bits, start, unit, edge):
    """Time and level pairs of a light signal that sits at its average until start, then follows bits.

    Edges are linear ramps of length edge centred on each bit boundary.
    """
    points = [(0.0, 0.5), (start - edge / 2, 0.5)]
    level = 0.5
    for index, bit in enumerate(bits):
        boundary = start + index * unit
        if bit != level:
            points.append((boundary - edge / 2, level))
            points.append((boundary + edge / 2, float(bit)))
            level = float(bit)
    points.append((start + len(bits) * unit, level))
    cleaned = []
    for time, value in points:
        if cleaned and time <= cleaned[-1][0]:
            continue
        cleaned.append((time, value))
    return cleaned


def write_light(path, periods, start, unit, edge):
    points = light_points(prbs7(periods * PERIOD), start, unit, edge)
    body = "\n".join(f"+ {time:.6e} {value:g}" for time, value in points)
    text = (
        f"* PRBS7 light, 0 to 1, written by tools/prbs.py: {periods} periods from {start * 1e9:g} ns,\n"
        f"* {unit * 1e12:g} ps a bit, {edge * 1e12:g} ps linear edges (150 ps from 20 to 80 %)\n"
        ".subckt cpr_prbs7_light light vss\n"
        "Vlight light vss pwl(\n" + body + "\n+ )\n.ends cpr_prbs7_light\n"
    )
    Path(path).write_text(text)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("output")
    parser.add_argument("--periods", type=int, default=24)
    parser.add_argument("--start-ns", type=float, default=10.0)
    parser.add_argument("--unit-ps", type=float, default=2500.0)
    parser.add_argument("--edge-ps", type=float, default=250.0)
    args = parser.parse_args()
    write_light(args.output, args.periods, args.start_ns * 1e-9, args.unit_ps * 1e-12, args.edge_ps * 1e-12)


if __name__ == "__main__":
    main()
