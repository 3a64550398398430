#!/usr/bin/env python3
"""gm/ID tables of the SKY130 1.8 V devices, built in ngspice (make tables)."""

import argparse
import sys
from pathlib import Path

import numpy as np

import kit

DEVICES = {
    "nfet_01v8": ("n", [0.15, 0.3, 0.5, 1.0, 2.0]),
    "nfet_01v8_lvt": ("n", [0.15, 0.3, 0.5, 1.0]),
    "pfet_01v8": ("p", [0.15, 0.3, 0.5, 1.0, 2.0]),
}
WIDTH = 5.0
VDS = 0.9


def deck(device, polarity, length, process, temp):
    sign = 1 if polarity == "n" else -1
    inst = f"m.xm1.msky130_fd_pr__{device}"
    return (f"gm/ID sweep {device} L={length}\n" + kit.header(process, temp) + f"""
Vd d 0 {sign * VDS}
Vg g 0 0
XM1 d g 0 0 sky130_fd_pr__{device} w={WIDTH} l={length} ad={WIDTH * 0.29} as={WIDTH * 0.29} pd={2 * WIDTH + 0.58} ps={2 * WIDTH + 0.58}
.control
set num_threads=1
save v(g) @{inst}[id] @{inst}[gm] @{inst}[gds] @{inst}[cgg] @{inst}[vth]
dc Vg 0 {sign * 1.8} {sign * 0.01}
wrdata sweep.txt v(g) @{inst}[id] @{inst}[gm] @{inst}[gds] @{inst}[cgg] @{inst}[vth]
.endc
.end
""")


def table(device, polarity, length, process="tt", temp=27):
    _, files = kit.run(deck(device, polarity, length, process, temp))
    data = np.loadtxt(files["sweep.txt"].splitlines())
    vgs, drain, gm, gds, cgg, vth = (np.abs(data[:, k]) for k in (1, 3, 5, 7, 9, 11))
    keep = drain > 1e-10
    rows = []
    for v, i, g, o, c, t in zip(vgs[keep], drain[keep], gm[keep], gds[keep], cgg[keep], vth[keep]):
        rows.append({
            "vgs": round(v, 4), "vov": round(v - t, 4), "id_per_um": i / WIDTH, "gm_id": g / i,
            "gm_gds": g / o if o > 0 else float("inf"), "ft_ghz": g / (2 * np.pi * abs(c)) / 1e9 if c else 0.0,
        })
    return rows


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/tables")
    parser.add_argument("--process", default="tt")
    parser.add_argument("--temp", type=float, default=27)
    args = parser.parse_args()
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    for device, (polarity, lengths) in DEVICES.items():
        for length in lengths:
            rows = table(device, polarity, length, args.process, args.temp)
            if not rows:
                sys.exit(f"no current in the {device} sweep at L={length}")
            kit.write_table(out / f"gmid_{device}_L{length}_{args.process}.csv", rows)


if __name__ == "__main__":
    main()
