#!/usr/bin/env python3
"""Model bench: block runs at the corner, the fit of model/cpr_rx.va, then the model's own runs."""

import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "tools"))
import ber  # noqa: E402
import burst  # noqa: E402
import fit  # noqa: E402
import prbs  # noqa: E402
import waves  # noqa: E402

OSDI = ROOT / "build" / "model" / "cpr_rx.osdi"
DECKS = ROOT / "model" / "decks"
UNIT = 2.5e-9
START = 10e-9
IPP_LOW = 1e-5
IPP_HIGH = 2e-4
DELTA = 0.5e-6
SEGMENT_BITS = 1400
# The offset loop's correction still counts at 1 MHz in the core's run; above 10 MHz it is gone.
FIT_BAND = (10e6, 1e9)
TRACK_LEVELS = 13
FAST_LEVELS = 13
# the V-to-I's slope is fitted up to the correction of 200 uA pp and a tenth more
VTOI_HIGH = 110e-6
# burst timing of benches/burst.sp: CLK at 55 MHz, 8 clocks of FAST and 4 of tracking before SLOW
BURST_START = 20e-9
CLOCK = 18.182e-9
FAST_START = BURST_START + CLOCK + 0.3e-9
FAST_END = FAST_START + 8 * CLOCK
SLOW_START = FAST_START + 12 * CLOCK
PAYLOAD = BURST_START + prbs.PREAMBLE_BITS * UNIT
BURST_END = 670e-9
GAP = 1e-6
# The fast gain fades over about 10 ns once FAST falls (design/cpr_ocl.sp); the model's FAST input
# ramps down over that time.
FADE = 10e-9
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FAILURE = re.compile(r"\berror\b|timestep too small|aborted|no simulations run|singular", re.IGNORECASE)


class BenchError(Exception):
    pass


class Bench:
    def __init__(self, folder, header, netlist, vdd):
        self.folder = Path(folder)
        self.header = Path(header)
        self.netlist = Path(netlist)
        self.vdd = vdd
        for path in (self.header, self.netlist, OSDI):
            if not path.is_file():
                raise BenchError(f"{path} is missing")
        (self.folder / ".spiceinit").write_text(
            "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n"
            f"osdi {OSDI}\n")

    def run(self, name, text, blocks=True):
        """Run one deck in the bench folder; the corner's header and cells go in when blocks is set."""
        title, _, body = text.partition("\n")
        if not title.startswith("*"):
            raise BenchError(f"deck {name} has no title line")
        lines = [title]
        if blocks:
            lines += [f".include {self.header}", f".include {self.netlist}"]
        else:
            lines += [f".param vdd={self.vdd}"]
        deck = "\n".join(lines) + "\n" + body.replace("$ROOT", str(ROOT))
        (self.folder / f"{name}.sp").write_text(deck)
        before = os.times()
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=self.folder, capture_output=True, text=True)
        after = os.times()
        seconds = after.children_user + after.children_system - before.children_user - before.children_system
        print(f"deck {name}: {seconds:.1f} s of CPU", file=sys.stderr, flush=True)
        log = result.stdout + result.stderr
        (self.folder / f"{name}.log").write_text(log)
        failed = [line for line in log.splitlines() if FAILURE.search(line)]
        if result.returncode != 0 or failed:
            reason = failed[0].strip() if failed else f"exit status {result.returncode}"
            raise BenchError(f"deck {name} failed: {reason} (see {name}.log)")
        return log

    def deck(self, name, parameters=None):
        text = (DECKS / f"{name}.sp").read_text()
        for key, value in (parameters or {}).items():
            text, count = re.subn(rf"^\.param {key}=\S+$", f".param {key}={value:g}", text, flags=re.MULTILINE)
            if count != 1:
                raise BenchError(f"deck {name} has no .param {key}")
        return text

    def printed(self, log, *names):
        values = []
        for name in names:
            found = re.findall(rf"^\s*{name}\s*=\s*({NUMBER})", log, flags=re.MULTILINE)
            if not found:
                raise BenchError(f"no figure {name} in the log")
            value = float(found[-1])
            if not math.isfinite(value):
                raise BenchError(f"{name} is not finite")
            values.append(value)
        return values if len(values) > 1 else values[0]


# ---- block runs -------------------------------------------------------------------------

def tia_core(bench):
    bench.run("core", bench.deck("core"))
    frequency, vectors = fit.read_complex(bench.folder / "core_ac.txt", ["vin", "vout"])
    vin, vout = vectors["vin"], vectors["vout"]
    gain = -vout / vin
    a0, f_a = fit.amplifier(frequency, gain, *FIT_BAND)
    current = np.full(len(frequency), -2 * IPP_LOW, dtype=complex)
    cin, conductance, cf = fit.input_node(frequency, current, vin, vout, *FIT_BAND)
    measured = fit.bandwidth(frequency, np.abs(vout) / IPP_LOW, 10e6)
    return {"a0": a0, "f_a": f_a, "cin": cin, "rf": 1 / conductance, "cf": cf, "core_bw": measured}


def limiter_stage(bench):
    bench.run("la_stage", bench.deck("la_stage"))
    data = fit.read_columns(bench.folder / "la_dc.txt", 2)
    drive, out = data[:, 0], data[:, 1]
    centre = int(np.argmin(np.abs(drive)))
    if centre == 0 or centre == len(drive) - 1:
        raise BenchError("the limiter sweep does not cross zero")
    stage_gain = abs((out[centre + 1] - out[centre - 1]) / (drive[centre + 1] - drive[centre - 1]))
    swing = (abs(out[0]) + abs(out[-1])) / 2
    frequency, vectors = fit.read_complex(bench.folder / "la_ac.txt", ["gain"])
    stage_bw = fit.bandwidth(frequency, np.abs(vectors["gain"]), 1e6)
    return {"stage_gain": stage_gain, "v_lim": swing, "stage_bw": stage_bw,
            "a_la": stage_gain ** 3, "f_la": stage_bw * math.sqrt(2 ** (1 / 3) - 1)}


def decision_offset(bench):
    log = bench.run("dsc_trip", (ROOT / "benches" / "dsc_trip.sp").read_text())
    return bench.printed(log, "trip_error_mv") / 1000


def offset_loop(bench):
    """Correction per volt at the sense input of each path: tracking, acquisition, slow tracking, fast.

    Also the acquisition pre-filter's response with FAST at 1.
    """
    bench.run("ocl", bench.deck("ocl"))
    names = ["ktrk", "kacq", "kslow", "kfast", "prefast"]
    frequency, vectors = fit.read_complex(bench.folder / "ocl_ac.txt", names)
    return frequency, vectors


def rates(log, tag, count):
    """Level and rate pairs that a deck printed as lines of tag, level, rate."""
    rows = re.findall(rf"^{tag}\s+({NUMBER})\s+({NUMBER})\s*$", log, flags=re.MULTILINE)
    if len(rows) != count:
        raise BenchError(f"{len(rows)} lines of {tag}, expected {count}")
    levels, values = zip(*[(float(a), float(b)) for a, b in rows])
    return levels, values


def tracking_path(bench):
    """Pole of the tracking pre-filter, and the OTA's saturation against the limiter output."""
    log = bench.run("ocl_track", bench.deck("ocl_track"))
    frequency, vectors = fit.read_complex(bench.folder / "prefilter.txt", ["prefilter"])
    pole = fit.bandwidth(frequency, np.abs(vectors["prefilter"]), frequency[0])
    _, v_sat = fit.saturation(*rates(log, "track_rate", TRACK_LEVELS))
    return pole, v_sat


def fast_path(bench):
    """Level of the TIA output's step at which the fast OTA saturates, and the integrator's slew (V/s)."""
    log = bench.run("ocl_fast", bench.deck("ocl_fast"))
    slope, v_sat = fit.saturation(*rates(log, "fast_rate", FAST_LEVELS))
    return v_sat, slope * v_sat


def vtoi(bench):
    """Shape of the V-to-I's slope against the correction current, from a sweep of the integrator."""
    bench.run("vtoi", bench.deck("vtoi"))
    data = fit.read_columns(bench.folder / "vtoi.txt", 2)
    return fit.vtoi_slope(data[:, 0], data[:, 1], VTOI_HIGH)


def vtoi_ratio(parameters, current):
    """The model's V-to-I slope at current against its slope at i_ref."""
    def slope(i):
        return 1 / (parameters["r_vi"] + parameters["b_vi"] / math.sqrt(max(i, 0) + parameters["i_vi"]))
    return slope(current) / slope(parameters["i_ref"])


def data_gain(bench):
    log = bench.run("data_gain", bench.deck("data_gain", {"ipp": IPP_LOW, "delta": DELTA}))
    plus, minus, tia_plus, tia_minus = bench.printed(log, "avg_plus", "avg_minus", "tia_plus", "tia_minus")
    return abs(plus - minus) / (2 * DELTA), abs(tia_plus - tia_minus) / (2 * DELTA)


def receiver_ac(bench):
    log = bench.run("receiver_ac", (ROOT / "benches" / "ac.sp").read_text())
    return bench.printed(log, "bw_3db_mhz", "zt_10meg_dbohm")


def receiver_noise(bench):
    text = (ROOT / "benches" / "noise.sp").read_text()
    if "print in_rms_ua" not in text:
        raise BenchError("benches/noise.sp no longer prints in_rms_ua")
    text = text.replace("print in_rms_ua", "print in_rms_ua\nsetplot noise1\nwrdata noise_spectrum.txt onoise_spectrum")
    log = bench.run("receiver_noise", text)
    spectrum = fit.read_columns(bench.folder / "noise_spectrum.txt", 2)
    return bench.printed(log, "in_rms_ua"), spectrum[:, 0], spectrum[:, 1]


def crossover(frequency, loop_gain):
    """First frequency where |loop_gain| falls through 1, interpolated on a log scale."""
    magnitude = np.log10(np.abs(loop_gain))
    falls = np.nonzero((magnitude[:-1] > 0) & (magnitude[1:] <= 0))[0]
    if len(falls) == 0:
        raise BenchError("the loop gain never crosses 1")
    k = falls[0]
    fraction = magnitude[k] / (magnitude[k] - magnitude[k + 1])
    return 10 ** (math.log10(frequency[k]) + fraction * (math.log10(frequency[k + 1]) - math.log10(frequency[k])))


# ---- model runs -------------------------------------------------------------------------

def model_card(parameters):
    fields = " ".join(f"{key}={value:.6g}" for key, value in parameters.items())
    return f".model rxm cpr_rx {fields}"


def light_source(points):
    body = "\n".join(f"+ {time:.6e} {value:g}" for time, value in points)
    return f"Vlight light 0 dc 0.5 pwl(\n{body}\n+ )"


def controls(acq=0, fast=0, slow=0):
    """Sources of ACQ, FAST and SLOW, each a level or a list of PWL points, and the model's instance."""
    lines = []
    for name, value in (("acq", acq), ("fast", fast), ("slow", slow)):
        if isinstance(value, (int, float)):
            lines.append(f"V{name} {name} 0 {value:g}")
        else:
            points = " ".join(f"{time:.6e} {level:g}" for time, level in value)
            lines.append(f"V{name} {name} 0 pwl({points})")
    lines.append("Nrx light acq fast slow tia lim dout rxm")
    return "\n".join(lines)


def model_small_signal(bench, parameters):
    """Bandwidth, Zt at 10 MHz and input-referred noise, with SLOW at 1 as in benches/ac.sp."""
    text = f"""* model: transimpedance and noise at 5 uA average
{model_card(parameters)}
Vlight light 0 dc 0.5 ac 1
{controls(slow=1)}
.control
set num_threads=1
ac dec 100 1meg 3g
wrdata model_ac.txt v(tia)
noise v(tia) Vlight dec 40 1meg 400meg
print onoise_total
setplot noise1
wrdata model_noise.txt onoise_spectrum
.endc
.end
"""
    log = bench.run("model_ac", text, blocks=False)
    frequency, vectors = fit.read_complex(bench.folder / "model_ac.txt", ["tia"])
    zt = np.abs(vectors["tia"]) / parameters["ipp"]
    zt_mid = float(np.interp(7.0, np.log10(frequency), zt))
    noise = bench.printed(log, "onoise_total")
    return fit.bandwidth(frequency, zt, 10e6), zt_mid, noise / zt_mid


def model_data_gain(bench, parameters):
    """Average limited output of the open-loop model over two PRBS7 periods at +delta and -delta."""
    bits = prbs.prbs7(2 * prbs.PERIOD)
    points = prbs.light_points(bits, START, UNIT, 250e-12)
    averages = []
    for sign, name in ((1, "plus"), (-1, "minus")):
        card = dict(parameters, k_trk=0, k_acq=0, k_fast=0, i_cancel=parameters["ipp"] / 2 + sign * DELTA)
        text = f"""* model: open-loop limited output with data, offset {name}
{model_card(card)}
{light_source(points)}
{controls()}
.control
set num_threads=1
save v(lim)
tran 10p 645n 0 25p
meas tran average avg v(lim) from=337.5n to=645n
print average
.endc
.end
"""
        log = bench.run(f"model_gain_{name}", text, blocks=False)
        averages.append(bench.printed(log, "average"))
    return abs(averages[0] - averages[1]) / (2 * DELTA)


def model_wave(bench, name, title, card, points, end, sources, step=100e-12, store=False):
    """Run the model on a light pattern and return its time, TIA output, decision-point voltage and integrator.

    sources holds the control sources and the model's instance, from controls(). With store, the
    fast path's store follows as a fifth array.
    """
    extra = " v(nrx#store)" if store else ""
    columns = 5 if store else 4
    text = f"""* model: {title}
{model_card(card)}
{light_source(points)}
{sources}
* Gear at a 100 ps ceiling reads the vertical margins within 0.3 % of a 25 ps run. The trapezoidal
* rule rings at that step and read them 30 % low.
.option method=gear
.control
set num_threads=1
save v(tia) v(lim) v(nrx#vint){extra}
tran {step:.3g} {end:.6e} 0 {step:.3g}
linearize v(tia) v(lim) v(nrx#vint){extra}
let decision = v(lim) - {card['v_os']:.6g}
set wr_singlescale
wrdata {name}_wave.txt v(tia) decision v(nrx#vint){extra}
.endc
.end
"""
    bench.run(name, text, blocks=False)
    path = bench.folder / f"{name}_wave.txt"
    try:
        data = np.array(path.read_text().split(), dtype=float)
    except (OSError, ValueError) as error:
        raise BenchError(f"{path}: {error}") from None
    if data.size % columns or data.size < 100 * columns:
        raise BenchError(f"{path}: not {columns} columns of a whole run")
    data = data.reshape(-1, columns)
    if data[-1, 0] < end * (1 - 1e-6):
        raise BenchError(f"{path}: the run ends at {data[-1, 0]:.4g} s, short of {end:.4g} s")
    path.unlink()
    return tuple(data[:, column] for column in range(columns))


def model_eye(bench, parameters, ipp, label):
    """PRBS15 eye over a whole period and over its first SEGMENT_BITS, in normal tracking."""
    bits = prbs.prbs15()
    points = prbs.light_points(bits, START, UNIT, 250e-12)
    end = START + (len(bits) + 4) * UNIT
    time, tia, decision, _ = model_wave(bench, f"model_eye_{label}", f"PRBS15 eye at {ipp * 1e6:g} uA pp",
                                        dict(parameters, ipp=ipp), points, end, controls())
    whole = waves.eye_report(time, decision, 0.0, bits, START, UNIT)
    segment_end = START + (SEGMENT_BITS + 4) * UNIT
    cut = time <= segment_end
    segment = waves.eye_report(time[cut], decision[cut], 0.0, bits[:SEGMENT_BITS], START, UNIT)
    threshold = parameters["v_lim"] / parameters["a_la"] * math.atanh(
        max(-0.999, min(0.999, parameters["v_os"] / parameters["v_lim"])))
    vertical = waves.eye_report(time, tia, threshold, bits, START, UNIT)
    np.savetxt(bench.folder / f"model_eye_{label}.txt", np.column_stack([time[cut], decision[cut]]),
               fmt="%.6e", header=f"model PRBS15 at {ipp * 1e6:g} uA pp, first {SEGMENT_BITS} bits: "
               "time (s), decision-point voltage (V)")
    return whole, segment, vertical


def model_slow_segment(bench, parameters, ipp, label):
    """PRBS15 eye over the first SEGMENT_BITS from the all-ones state, with SLOW at 1 as in the payload."""
    bits = prbs.prbs15(SEGMENT_BITS)
    points = prbs.light_points(bits, START, UNIT, 250e-12)
    end = START + (SEGMENT_BITS + 4) * UNIT
    time, _, decision, _ = model_wave(bench, f"model_slow_{label}", f"PRBS15, first {SEGMENT_BITS} bits, "
                                      f"slow tracking, {ipp * 1e6:g} uA pp", dict(parameters, ipp=ipp),
                                      points, end, controls(slow=1))
    return waves.eye_report(time, decision, 0.0, bits, START, UNIT)


def burst_controls():
    """FAST and SLOW of benches/burst.sp, with FAST's fade."""
    edge = 0.3e-9
    fast = [(0, 0), (FAST_START, 0), (FAST_START + edge, 1), (FAST_END, 1), (FAST_END + FADE, 0)]
    slow = [(0, 1), (FAST_START, 1), (FAST_START + edge, 0), (SLOW_START, 0), (SLOW_START + edge, 1)]
    return controls(fast=fast, slow=slow)


def model_burst(bench, parameters, ipp, previous, label):
    """Settling of the model's offset loop in a burst at ipp after the average light of previous pp.

    The uncancelled current is the burst's average light less the correction, against the
    correction before the burst, so the model's null before the burst counts as cancelled.
    """
    payload = prbs.burst_payload(int((BURST_END - PAYLOAD) / UNIT) + 2)
    bits = [1, 0] * (prbs.PREAMBLE_BITS // 2) + payload
    points = prbs.light_points(bits, BURST_START, UNIT, 250e-12, rest=previous / (2 * ipp))
    card = dict(parameters, ipp=ipp)
    time, _, _, vint = model_wave(bench, f"model_burst_{label}", f"burst at {ipp * 1e6:g} uA pp after "
                                  f"{previous * 1e6:g} uA pp", card, points, BURST_END, burst_controls(),
                                  step=50e-12)
    correction = parameters["g_vi"] * vint
    uncancelled = correction[0] + (ipp - previous) / 2 - correction
    np.savetxt(bench.folder / f"model_burst_{label}.txt", np.column_stack([time, uncancelled]), fmt="%.6e",
               header=f"model burst at {ipp * 1e6:g} uA pp after {previous * 1e6:g} uA pp: time (s), "
               "uncancelled current per photodiode (A)")
    figures, note = burst.settling_figures(time, uncancelled, BURST_START, PAYLOAD)
    times, mean = burst.running_mean(time, uncancelled)
    figures["unc_fast_end_ua"] = float(np.interp(FAST_END + FADE, times, mean)) * 1e6
    return figures, note


def model_gap_store(bench, parameters):
    """How far the store moves in a dark gap of GAP after the average light of 200 uA pp, in slow tracking.

    The correction of the bright light stays on through the gap, so the TIA output is railed there.
    """
    points = prbs.light_points([0], BURST_START, UNIT, 250e-12, rest=IPP_HIGH / (2 * IPP_LOW))
    end = BURST_START + GAP
    *_, store = model_wave(bench, "model_gap", f"dark gap of {GAP * 1e6:g} us after 200 uA pp",
                           dict(parameters, ipp=IPP_LOW), points, end, controls(slow=1), store=True)
    return (store[-1] - store[0]) * 1e3


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.parse_args()
    try:
        environment = {key: os.environ[key] for key in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD")}
    except KeyError as missing:
        sys.exit(f"model: {missing.args[0]} is not set; run through signoff")
    try:
        run(Bench(environment["SIGNOFF_DIR"], environment["SIGNOFF_HEADER"], environment["SIGNOFF_NETLIST"],
                  float(environment["SIGNOFF_VDD"])))
    except (BenchError, fit.FitError, waves.WaveformError, ber.SensitivityError) as error:
        sys.exit(f"model: {error}")


def show(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def run(bench):
    # TIA from the core with its loads
    core = tia_core(bench)
    cin = core["cin"]
    zt, f0, q = fit.closed_loop(core["a0"], core["f_a"], 1 / core["rf"], cin, core["cf"])
    for name in ("a0", "f_a", "rf", "cf"):
        show(f"core_{name}", core[name])
    show("core_bw_mhz", core["core_bw"] / 1e6)
    frequency, k_paths = offset_loop(bench)

    # limiter and decision
    stage = limiter_stage(bench)
    for name in ("stage_gain", "stage_bw"):
        show(f"la_{name}", stage[name])
    v_os = decision_offset(bench)

    # offset loop: V-to-I and path gains, tracking gain with data, normal and slow
    f_pf, v_trk = tracking_path(bench)
    g_data, zt_step = data_gain(bench)
    fc_data = crossover(frequency, g_data * k_paths["ktrk"])
    fc_slow = crossover(frequency, g_data * k_paths["kslow"])
    fc_linear = crossover(frequency, zt * stage["a_la"] * k_paths["ktrk"])
    fc_acq = crossover(frequency, zt * k_paths["kacq"])
    show("data_gain_v_per_ua", g_data * 1e-6)
    show("data_zt_ohm", zt_step)
    show("fc_track_data_khz", fc_data / 1e3)
    show("fc_track_slow_khz", fc_slow / 1e3)
    show("track_slow_ratio", fc_data / fc_slow)
    show("fc_track_linear_khz", fc_linear / 1e3)
    show("fc_acq_khz", fc_acq / 1e3)

    # fast path: crossover and pre-filter with FAST at 1, saturation from the integrator's slew
    fc_fast = crossover(frequency, zt * k_paths["kfast"])
    f_ap = fit.bandwidth(frequency, np.abs(k_paths["prefast"]), 1e6)
    v_fast, slew = fast_path(bench)
    show("fc_fast_khz", fc_fast / 1e3)
    show("fast_slew_v_per_us", slew * 1e-6)
    r_vi, b_vi, i_vi = vtoi(bench)

    parameters = {
        "ipp": IPP_LOW, "i_cancel": 0.0, "zt": zt, "f0": f0, "q": q,
        "a_la": stage["a_la"], "v_lim": stage["v_lim"], "f_la": stage["f_la"], "v_os": v_os, "vdd": bench.vdd,
        "f_pf": f_pf, "v_trk": v_trk, "g_vi": 1e-4, "k_trk": 0.0, "k_slow": 0.0, "k_acq": 0.0,
        "k_fast": 0.0, "v_fast": v_fast, "f_ap": f_ap, "i_ref": IPP_LOW / 2, "r_vi": r_vi, "b_vi": b_vi,
        "i_vi": i_vi, "in_white": 0.0, "en_white": 0.0, "cin": cin}
    g_model = model_data_gain(bench, parameters)
    parameters["k_trk"] = 2 * math.pi * fc_data / (g_model * parameters["g_vi"])
    parameters["k_slow"] = 2 * math.pi * fc_slow / (g_model * parameters["g_vi"])
    parameters["k_acq"] = 2 * math.pi * fc_acq / (zt * parameters["g_vi"])
    parameters["k_fast"] = 2 * math.pi * fc_fast / (zt * parameters["g_vi"])
    show("model_data_gain_v_per_ua", g_model * 1e-6)
    show("vtoi_dark_ratio", vtoi_ratio(parameters, 0.0))
    show("vtoi_100u_ratio", vtoi_ratio(parameters, IPP_HIGH / 2))

    # noise fitted to the receiver's .noise spectrum
    in_rms_ua, noise_frequency, spectrum = receiver_noise(bench)
    response = fit.two_pole(noise_frequency, zt, f0, q)
    parameters["in_white"], parameters["en_white"] = fit.noise_fit(noise_frequency, spectrum, response, cin)

    # g_vi is the model's fixed scale of the correction; only its products with the path gains count
    for name, value in parameters.items():
        if name not in ("ipp", "i_cancel", "vdd", "g_vi"):
            show(name, value)

    # model against the transistors
    bw_mhz, zt_db = receiver_ac(bench)
    model_bw, model_zt, sigma = model_small_signal(bench, parameters)
    show("receiver_bw_mhz", bw_mhz)
    show("receiver_zt_10meg_dbohm", zt_db)
    show("model_bw_mhz", model_bw / 1e6)
    show("model_zt_10meg_dbohm", 20 * math.log10(model_zt))
    show("receiver_in_rms_ua", in_rms_ua)
    show("model_in_rms_ua", sigma * 1e6)
    show("bw_error_pct", abs(model_bw / 1e6 / bw_mhz - 1) * 100)

    # PRBS15 eyes and sensitivity
    margins = None
    for ipp, label in ((IPP_LOW, "10u"), (IPP_HIGH, "200u")):
        whole, segment, vertical = model_eye(bench, parameters, ipp, label)
        show(f"model_eye_h_{label}_ui", whole["eye_h_ui"])
        show(f"model_pwd_{label}_ui", whole["pwd_ui"])
        show(f"model_bit_errors_{label}", whole["bit_errors"])
        show(f"model_seg_eye_h_{label}_ui", segment["eye_h_ui"])
        show(f"model_seg_pwd_{label}_ui", segment["pwd_ui"])
        if ipp == IPP_LOW:
            margins = (vertical["ones_margin"] / (zt * ipp), vertical["zeros_margin"] / (zt * ipp))
            show("model_eye_v_10u_mv", (vertical["ones_margin"] + vertical["zeros_margin"]) * 1e3)
    show("ones_margin_ipp", margins[0])
    show("zeros_margin_ipp", margins[1])
    show("sens_oma_dbm", ber.sensitivity(margins[0], margins[1], sigma))
    curve = ber.ber_curve(margins[0], margins[1], sigma, np.arange(-24, -8.9, 0.25))
    np.savetxt(bench.folder / "ber_oma.txt", np.array(curve), fmt="%.6g",
               header="model BER against OMA per photodiode: OMA (dBm), log10 BER")

    # first bits of PRBS15 in slow tracking, as in the payload
    for ipp, label in ((IPP_LOW, "10u"), (IPP_HIGH, "200u")):
        segment = model_slow_segment(bench, parameters, ipp, label)
        show(f"model_seg_eye_h_slow_{label}_ui", segment["eye_h_ui"])
        show(f"model_seg_pwd_slow_{label}_ui", segment["pwd_ui"])
        show(f"model_seg_bit_errors_slow_{label}", segment["bit_errors"])

    # bursts at 10 uA pp after dark and after 200 uA pp
    for previous, label in ((0.0, "dark_10u"), (IPP_HIGH, "200u_10u")):
        figures, note = model_burst(bench, parameters, IPP_LOW, previous, label)
        if note:
            print(f"model_settle_{label}: none, {note}", flush=True)
        else:
            show(f"model_settle_{label}_ns", figures["settle_ns"])
        show(f"model_unc_fast_end_{label}_ua", figures["unc_fast_end_ua"])
        show(f"model_unc_payload_{label}_ua", figures["unc_payload_ua"])
        show(f"model_unc_payload_max_{label}_ua", figures["unc_payload_max_ua"])
        show(f"model_unc_end_{label}_ua", figures["unc_end_ua"])

    # the store across a dark gap after a bright burst
    show("model_gap_store_move_mv", model_gap_store(bench, parameters))


if __name__ == "__main__":
    main()
