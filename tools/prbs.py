#!/usr/bin/env python3
"""PRBS7, PRBS15 and burst patterns and the light stimulus of the benches."""

import argparse
from pathlib import Path

PERIOD = 127
PERIOD15 = 32767
PREAMBLE_BITS = 128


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


def burst_payload(count, identical=0):
    """The first count payload bits of a burst: PRBS7 from the all-ones register, after a run of ones.

    The run is exactly identical ones long. PRBS7 from the all-ones register begins with seven
    ones, so these end the run.
    """
    pattern = prbs7(count)
    if identical:
        leading = pattern.index(0)
        if identical < leading:
            raise ValueError(f"a run of ones shorter than {leading} bits can't precede this PRBS7")
        pattern = ([1] * (identical - leading) + pattern)[:count]
    return pattern


def light_points(bits, start, unit, edge, rest=0.5):
    """Time and level pairs of a light signal that sits at rest until start, then follows bits.

    Edges are linear ramps of length edge centred on each bit boundary.
    """
    points = [(0.0, rest), (start - edge / 2, rest)]
    level = rest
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


def write_pwl(path, name, header, points, delayed=False):
    """A subcircuit NAME with one PWL source from light to vss, under its comment lines.

    A delayed subcircuit takes a parameter delay that shifts the whole pattern later.
    """
    body = "\n".join(f"+ {time:.6e} {value:g}" for time, value in points)
    params, shift = (" params: delay=0", " td={delay}") if delayed else ("", "")
    text = (
        "".join(f"* {line}\n" for line in header)
        + f".subckt {name} light vss{params}\n"
        + "Vlight light vss pwl(\n" + body + f"\n+ ){shift}\n.ends {name}\n"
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


def write_burst(path, count, identical, start, unit, edge, delayed=False):
    payload = burst_payload(count, identical)
    if identical:
        name, options = "cpr_burst_cid_light", f"--pattern burst --identical {identical}"
        extra = identical - prbs7(count).index(0)
        content = f"PRBS7 from the all-ones state after {extra} more ones, so {identical} ones in a row"
    else:
        name, options, content = "cpr_burst_light", "--pattern burst", "PRBS7 from the all-ones state"
    header = [
        f"Burst light, 0 to 1, written by make light-burst (tools/prbs.py {options}): dark until",
        f"{start * 1e9:g} ns, then {PREAMBLE_BITS} bits of 1010 from a one and {count} payload bits, {content},",
        f"{unit * 1e12:g} ps a bit, {edge * 1e12:g} ps linear edges"]
    if delayed:
        name += "_delayed"
        header[0] = header[0].replace(f"{options})", f"{options} --delayed)")
        header.append("The parameter delay shifts the whole pattern later.")
    write_pwl(path, name, header,
              light_points([1, 0] * (PREAMBLE_BITS // 2) + payload, start, unit, edge, rest=0.0), delayed)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("output")
    parser.add_argument("--pattern", choices=["prbs7", "prbs15", "burst"], default="prbs7")
    parser.add_argument("--periods", type=int, default=24, help="PRBS7 periods")
    parser.add_argument("--bits", type=int, default=None, help="PRBS15 bits (1400), or payload bits of a burst (160)")
    parser.add_argument("--identical", type=int, default=0, help="ones in a row that open the burst's payload")
    parser.add_argument("--delayed", action="store_true", help="a burst whose subcircuit takes a parameter delay")
    parser.add_argument("--start-ns", type=float, default=10.0)
    parser.add_argument("--unit-ps", type=float, default=2500.0)
    parser.add_argument("--edge-ps", type=float, default=250.0)
    args = parser.parse_args()
    if args.identical and args.pattern != "burst":
        parser.error("--identical needs --pattern burst")
    if args.delayed and args.pattern != "burst":
        parser.error("--delayed needs --pattern burst")
    timing = (args.start_ns * 1e-9, args.unit_ps * 1e-12, args.edge_ps * 1e-12)
    if args.pattern == "prbs15":
        write_light15(args.output, args.bits or 1400, *timing)
    elif args.pattern == "burst":
        write_burst(args.output, args.bits or 160, args.identical, *timing, delayed=args.delayed)
    else:
        write_light(args.output, args.periods, *timing)


if __name__ == "__main__":
    main()
