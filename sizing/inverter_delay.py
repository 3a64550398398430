#!/usr/bin/env python3
"""Delay table of a plain CMOS inverter against size and load, built in ngspice (make tables)."""

import argparse
from pathlib import Path

import kit

WIDTHS_N = [0.42, 0.84, 1.68, 3.36]
LOADS_FF = [5, 20, 50]
PN_RATIO = 2.0


def deck(width_n, load_ff, process, temp, vdd):
    width_p = PN_RATIO * width_n
    return (f"inverter delay wn={width_n} cl={load_ff}f\n" + kit.header(process, temp) + f"""
Vdd vdd 0 {vdd}
Vin in 0 pulse(0 {vdd} 1n 100p 100p 2n 4n)
XMN out in 0 0 sky130_fd_pr__nfet_01v8 w={width_n} l=0.15 ad={width_n * 0.29} as={width_n * 0.29} pd={2 * width_n + 0.58} ps={2 * width_n + 0.58}
XMP out in vdd vdd sky130_fd_pr__pfet_01v8 w={width_p} l=0.15 ad={width_p * 0.29} as={width_p * 0.29} pd={2 * width_p + 0.58} ps={2 * width_p + 0.58}
Cl out 0 {load_ff}f
.control
set num_threads=1
tran 2p 6n
meas tran tphl trig v(in) val={vdd / 2} rise=1 targ v(out) val={vdd / 2} fall=1
meas tran tplh trig v(in) val={vdd / 2} fall=1 targ v(out) val={vdd / 2} rise=1
echo "result $&tphl $&tplh" > result.txt
.endc
.end
""")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/tables")
    parser.add_argument("--process", default="tt")
    parser.add_argument("--temp", type=float, default=27)
    parser.add_argument("--vdd", type=float, default=1.8)
    args = parser.parse_args()
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    rows = []
    for width_n in WIDTHS_N:
        for load in LOADS_FF:
            _, files = kit.run(deck(width_n, load, args.process, args.temp, args.vdd))
            fields = files["result.txt"].split()
            if len(fields) != 3 or fields[0] != "result":
                raise RuntimeError(f"no delay measured for wn={width_n} cl={load}f")
            rows.append({"wn_um": width_n, "wp_um": PN_RATIO * width_n, "load_ff": load,
                         "tphl_ps": float(fields[1]) * 1e12, "tplh_ps": float(fields[2]) * 1e12})
    kit.write_table(out / f"inverter_delay_{args.process}.csv", rows)


if __name__ == "__main__":
    main()
