#!/usr/bin/env python3
"""PRBS7 and PRBS15 patterns and the light stimulus of the benches."""

import argparse
from pathlib import Path

PERIOD = 127
PERIOD15 = 32767


def lfsr(count, width, seed):
    """Bits of x^width + x^(width-1) + 1, the register's top bit first."""
    mask = (1 << width) - 1
    if not 0 < seed <= mask:
        raise ValueError(f"seed must be a non-zero {width}-bit value")
    state = seed
    bits = []
    for _ in range(count):
        new = ((state >> (width - 1)) ^ (state >> (width - 2))) & 1
        bits.append(state >> (width - 1) & 1)
        state = ((state << 1) | new) & mask
    return bits


def prbs7(count=PERIOD, seed=0x7F):
    """Bits of x^7 + x^6 + 1, starting from an all-ones register."""
    return lfsr(count, 7, seed)


def prbs15(count=PERIOD15, seed=0x7FFF):
    """Bits of x^15 + x^14 + 1, starting from an all-ones register."""
    return lfsr(count, 15, seed)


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


def write_pwl(path, name, header, points):
    """A subcircuit NAME with one PWL source from light to vss, under two comment lines."""
    body = "\n".join(f"+ {time:.6e} {value:g}" for time, value in points)
    text = (
        "".join(f"* {line}\n" for line in header)
        + f".subckt {name} light vss\n"
        + "Vlight light vss pwl(\n" + body + f"\n+ )\n.ends {name}\n"
    )
    Path(path).write_text(text)


def write_light(path, periods, start, unit, edge):
    write_pwl(path, "cpr_prbs7_light", [
        f"PRBS7 light, 0 to 1, written by tools/prbs.py: {periods} periods from {start * 1e9:g} ns,",
        f"{unit * 1e12:g} ps a bit, {edge * 1e12:g} ps linear edges (150 ps from 20 to 80 %)"],
        light_points(prbs7(periods * PERIOD), start, unit, edge))


def write_light15(path, count, start, unit, edge):
    write_pwl(path, "cpr_prbs15_light", [
        f"PRBS15 light, 0 to 1, written by tools/prbs.py: the first {count} bits from the all-ones",
        f"state, from {start * 1e9:g} ns, {unit * 1e12:g} ps a bit, {edge * 1e12:g} ps linear edges"],
        light_points(prbs15(count), start, unit, edge))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("output")
    parser.add_argument("--pattern", choices=["prbs7", "prbs15"], default="prbs7")
    parser.add_argument("--periods", type=int, default=24, help="PRBS7 periods")
    parser.add_argument("--bits", type=int, default=1400, help="PRBS15 bits")
    parser.add_argument("--start-ns", type=float, default=10.0)
    parser.add_argument("--unit-ps", type=float, default=2500.0)
    parser.add_argument("--edge-ps", type=float, default=250.0)
    args = parser.parse_args()
    timing = (args.start_ns * 1e-9, args.unit_ps * 1e-12, args.edge_ps * 1e-12)
    if args.pattern == "prbs15":
        write_light15(args.output, args.bits, *timing)
    else:
        write_light(args.output, args.periods, *timing)


if __name__ == "__main__":
    main()
