import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "tools"))
import ber  # noqa: E402
import burst  # noqa: E402
import fit  # noqa: E402
import model_bench  # noqa: E402
import prbs  # noqa: E402
import waves  # noqa: E402

CASES = ROOT / "tests" / "cases"
FREQUENCY = np.logspace(6, 9.5, 176)
UNIT = 2.5e-9
START = 10e-9


# two-pole TIA response

@pytest.mark.parametrize("f0, q", [(340e6, 0.62), (250e6, 0.9), (420e6, 0.5)])
def test_two_pole_known_f0_and_q(f0, q):
    gain, f0_fit, q_fit = fit.fit_two_pole(FREQUENCY, fit.two_pole(FREQUENCY, 9.5e3, f0, q))
    assert gain == pytest.approx(9.5e3, rel=0.01)
    assert f0_fit == pytest.approx(f0, rel=0.01)
    assert q_fit == pytest.approx(q, rel=0.01)


def test_bandwidth_of_one_pole():
    response = 1 / (1 + 1j * FREQUENCY / 300e6)
    assert fit.bandwidth(FREQUENCY, np.abs(response), 1e6) == pytest.approx(300e6, rel=0.01)


def test_closed_loop_matches_its_own_response():
    # Zt = -2 A / (s Cin + (1 + A) G), A = A0 / (1 + s / wa): the formula's two poles against a fit
    a0, f_a, conductance, cin = 15.0, 450e6, 1 / 5000, 1.7e-12
    s = 2j * math.pi * FREQUENCY
    amplifier = a0 / (1 + s / (2 * math.pi * f_a))
    response = -2 * amplifier / (s * cin + (1 + amplifier) * conductance)
    zt, f0, q = fit.closed_loop(a0, f_a, conductance, cin)
    gain, f0_fit, q_fit = fit.fit_two_pole(FREQUENCY, -response)
    assert zt == pytest.approx(2 * 5000 * 15 / 16, rel=1e-6)
    assert gain == pytest.approx(zt, rel=0.01)
    assert f0_fit == pytest.approx(f0, rel=0.01)
    assert q_fit == pytest.approx(q, rel=0.01)


def test_amplifier_and_input_node_recovered():
    a0, f_a, conductance, cin, cf = 16.0, 400e6, 1 / 4700, 1.65e-12, 26e-15
    s = 2j * math.pi * FREQUENCY
    amplifier = a0 / (1 + s / (2 * math.pi * f_a))
    v_in = np.full(len(FREQUENCY), 1e-3, dtype=complex) * (1 + s / 1e9)
    v_out = -amplifier * v_in
    current = v_in * s * cin + (v_in - v_out) * (conductance + s * cf)
    assert fit.amplifier(FREQUENCY, -v_out / v_in, 1e7, 1e9) == pytest.approx((a0, f_a), rel=0.01)
    found = fit.input_node(FREQUENCY, current, v_in, v_out, 1e7, 1e9)
    assert found == pytest.approx((cin, conductance, cf), rel=0.01)


# noise and tracking fits

def test_noise_fit_recovers_both_sources():
    frequency = np.logspace(6, math.log10(400e6), 105)
    response = fit.two_pole(frequency, 9.4e3, 360e6, 0.65)
    current, voltage, cin = 3e-12, 1e-9, 1.7e-12
    spectrum = np.abs(response) * np.sqrt(current ** 2 + (2 * math.pi * frequency * cin * voltage) ** 2)
    assert fit.noise_fit(frequency, spectrum, response, cin) == pytest.approx((current, voltage), rel=0.01)


def test_noise_fit_rejects_a_zero_point():
    frequency = np.logspace(6, 8, 10)
    spectrum = np.full(10, 1e-8)
    spectrum[3] = 0
    with pytest.raises(fit.FitError):
        fit.noise_fit(frequency, spectrum, fit.two_pole(frequency, 1e4, 3e8, 0.7), 1e-12)


def test_saturation_of_a_tanh():
    level = np.linspace(-0.7, 0.7, 13)
    rate = 5e4 * 0.4 * np.tanh(level / 0.4)
    slope, v_sat = fit.saturation(level, rate)
    assert slope == pytest.approx(5e4, rel=0.01)
    assert v_sat == pytest.approx(0.4, rel=0.01)


def test_crossover_of_an_integrator():
    frequency = np.logspace(2, 8, 121)
    assert model_bench.crossover(frequency, 2 * math.pi * 20e3 / (2j * math.pi * frequency)) == \
        pytest.approx(20e3, rel=0.01)


# sensitivity

def test_sensitivity_of_a_clean_eye():
    # a centred eye at Q = 7.03 and 0.1 uA rms: ipp = 2 x 7.03 x 0.1 uA, OMA = ipp / 0.0378 A/W
    expected = 10 * math.log10(2 * 7.03 * 0.1e-6 / 0.0378 / 1e-3)
    assert expected == pytest.approx(-14.295, abs=0.001)
    assert ber.sensitivity(0.5, 0.5, 0.1e-6) == pytest.approx(expected, abs=0.01)


def test_sensitivity_of_a_partly_closed_eye():
    # half the vertical opening costs 3 dB of OMA
    assert ber.sensitivity(0.25, 0.25, 0.1e-6) - ber.sensitivity(0.5, 0.5, 0.1e-6) == pytest.approx(3.01, abs=0.01)


def test_sensitivity_with_unequal_margins_in_both_orders():
    centred = ber.sensitivity(0.5, 0.5, 0.1e-6)
    one_way = ber.sensitivity(0.35, 0.65, 0.1e-6)
    other_way = ber.sensitivity(0.65, 0.35, 0.1e-6)
    assert one_way == pytest.approx(other_way, abs=1e-6)
    # the low margin sets it, the high one helps a little
    assert one_way > centred
    assert one_way < ber.sensitivity(0.35, 0.35, 0.1e-6)


def test_ber_at_the_sensitivity_is_the_target():
    level = ber.sensitivity(0.4, 0.3, 0.07e-6)
    ipp = 1e-3 * 10 ** (level / 10) * ber.RESPONSIVITY
    assert ber.ber(ipp, 0.4, 0.3, 0.07e-6) == pytest.approx(ber.q_tail(7.03), rel=1e-3)
    curve = dict(ber.ber_curve(0.4, 0.3, 0.07e-6, [level - 1, level + 1]))
    assert curve[level - 1] > -12 > curve[level + 1]


def test_closed_eye_has_no_sensitivity():
    with pytest.raises(ber.SensitivityError):
        ber.sensitivity(0.3, -0.05, 0.1e-6)


# ngspice files

def test_truncated_ac_file_fails():
    with pytest.raises(fit.FitError, match="columns"):
        fit.read_complex(CASES / "model_ac_truncated.txt", ["vin", "vout"])


def test_garbled_ac_file_fails():
    with pytest.raises(fit.FitError, match="not a row of numbers"):
        fit.read_complex(CASES / "model_ac_garbled.txt", ["vin", "vout"])


def test_missing_ac_file_fails(tmp_path):
    with pytest.raises(fit.FitError, match="missing"):
        fit.read_complex(tmp_path / "none.txt", ["vin", "vout"])


def test_ngspice_error_lines_are_failures():
    log = "No. of Data Rows : 348\ntrip_error_mv = 3.1\nError: measure  bw_3db_hz  : out of interval\n"
    assert [line for line in log.splitlines() if model_bench.FAILURE.search(line)] == [
        "Error: measure  bw_3db_hz  : out of interval"]
    assert not model_bench.FAILURE.search("trip_error_mv = 3.1")
    assert model_bench.FAILURE.search("doAnalyses: TRAN:  Timestep too small; time = 1e-13")


# PRBS15 eye

def prbs15_wave(bits, swing=0.5, rise_shift=0.0, edge=0.2e-9, step=50e-12):
    """A data signal of +-swing from START with linear edges, rising edges delayed by rise_shift UI."""
    corners = [(0.0, 0.0), (START - edge / 2, 0.0)]
    level = 0.0
    for index, bit in enumerate(bits):
        target = swing if bit else -swing
        if target == level:
            continue
        boundary = START + (index + (rise_shift if bit else 0.0)) * UNIT
        corners += [(boundary - edge / 2, level), (boundary + edge / 2, target)]
        level = target
    corners.append((START + (len(bits) + 5) * UNIT, level))
    corners = np.array(corners)
    time = np.arange(0, corners[-1, 0], step)
    return time, np.interp(time, corners[:, 0], corners[:, 1])


def test_prbs15_start_and_period():
    bits = prbs.prbs15(2 * prbs.PERIOD15)
    assert "".join(map(str, bits[:16])) == "1111111111111110"
    assert sum(bits[:prbs.PERIOD15]) == 16384
    assert bits[prbs.PERIOD15:] == bits[:prbs.PERIOD15]


def test_clean_prbs15_eye():
    bits = prbs.prbs15(600)
    time, value = prbs15_wave(bits)
    report = waves.eye_report(time, value, 0.0, bits, START, UNIT)
    assert report["eye_h_ui"] == pytest.approx(1.0, abs=0.01)
    assert report["bit_errors"] == 0
    assert report["ones_margin"] == pytest.approx(0.5, abs=0.01)
    assert report["zeros_margin"] == pytest.approx(0.5, abs=0.01)


def test_late_rising_edges_shorten_the_ones():
    bits = prbs.prbs15(600)
    time, value = prbs15_wave(bits, rise_shift=0.1)
    report = waves.eye_report(time, value, 0.0, bits, START, UNIT)
    assert report["pwd_signed_ui"] == pytest.approx(-0.1, abs=0.01)
    assert report["eye_h_ui"] == pytest.approx(0.9, abs=0.01)


@pytest.mark.parametrize("threshold", [0.1, -0.1])
def test_threshold_offset_moves_the_margins(threshold):
    bits = prbs.prbs15(600)
    time, value = prbs15_wave(bits)
    report = waves.eye_report(time, value, threshold, bits, START, UNIT)
    assert report["ones_margin"] == pytest.approx(0.5 - threshold, abs=0.01)
    assert report["zeros_margin"] == pytest.approx(0.5 + threshold, abs=0.01)


def test_one_low_bit_sets_the_ones_margin():
    bits = prbs.prbs15(600)
    time, value = prbs15_wave(bits)
    # a one at bit 212 that only reaches 0.2
    low = (time > START + 212 * UNIT + 0.3 * UNIT) & (time < START + 213 * UNIT - 0.3 * UNIT)
    assert bits[212] == 1
    value = np.where(low, np.minimum(value, 0.2), value)
    report = waves.eye_report(time, value, 0.0, bits, START, UNIT)
    assert report["ones_margin"] == pytest.approx(0.2, abs=0.01)
    assert report["zeros_margin"] == pytest.approx(0.5, abs=0.01)


def test_inverted_data_is_all_errors():
    bits = prbs.prbs15(600)
    time, value = prbs15_wave(bits)
    report = waves.eye_report(time, -value, 0.0, bits, START, UNIT)
    assert report["bit_errors"] > 200


def test_short_prbs15_run_fails():
    bits = prbs.prbs15(100)
    time, value = prbs15_wave(bits)
    with pytest.raises(waves.WaveformError, match="bits after settling"):
        waves.eye_report(time, value, 0.0, bits, START, UNIT)


# offset loop: V-to-I slope, rate lines of the decks

def follower_curve(r, b, i0, level):
    """Current of a V-to-I whose level is v0 + r i + 2 b sqrt(i + i0), so its slope is 1 / (r + b / sqrt(i + i0))."""
    current = np.linspace(-2e-6, 150e-6, 20001)
    below = current + i0 > 0
    inverse = 0.7 + r * current[below] + 2 * b * np.sqrt(current[below] + i0)
    return np.interp(level, inverse, current[below])


@pytest.mark.parametrize("r, b, i0", [(1500, 15, 0.4e-6), (3000, 15, 0.4e-6), (1500, 30, 2e-6)])
def test_vtoi_slope_recovers_a_follower(r, b, i0):
    level = np.arange(0.72, 1.3, 0.01)
    current = follower_curve(r, b, i0, level)
    fitted = fit.vtoi_slope(level, current, 110e-6)
    assert fitted[0] == pytest.approx(r, rel=0.03)
    assert fitted[1] == pytest.approx(b, rel=0.03)
    assert fitted[2] == pytest.approx(i0, rel=0.2)


def test_vtoi_slope_rejects_a_falling_curve():
    level = np.arange(0.72, 1.3, 0.01)
    with pytest.raises(fit.FitError, match="does not rise"):
        fit.vtoi_slope(level, -follower_curve(1500, 15, 0.4e-6, level), 110e-6)


def test_vtoi_ratio_of_the_model():
    parameters = {"r_vi": 1500, "b_vi": 15, "i_vi": 0.4e-6, "i_ref": 5e-6}
    slope_100u = 1 / (1500 + 15 / math.sqrt(100.4e-6))
    slope_5u = 1 / (1500 + 15 / math.sqrt(5.4e-6))
    assert model_bench.vtoi_ratio(parameters, 100e-6) == pytest.approx(slope_100u / slope_5u, rel=1e-9)
    assert model_bench.vtoi_ratio(parameters, 100e-6) == pytest.approx(2.66, abs=0.01)
    assert model_bench.vtoi_ratio(parameters, 5e-6) == pytest.approx(1.0)
    assert model_bench.vtoi_ratio(parameters, -1e-6) == model_bench.vtoi_ratio(parameters, 0.0)


def test_rate_lines_are_read_in_order():
    log = "fast_rate -0.2 -4.5E+06\nvint_a = 0.79\nfast_rate 0 0\nfast_rate 0.2 4.6e6\n"
    assert model_bench.rates(log, "fast_rate", 3) == ((-0.2, 0.0, 0.2), (-4.5e6, 0.0, 4.6e6))


@pytest.mark.parametrize("log", ["fast_rate -0.2 -4.5E+06\nfast_rate 0 0\n",
                                 "fast_rate -0.2 -4.5E+06\nfast_rate 0 nan\nfast_rate 0.2 4.6e6\n"])
def test_missing_or_garbled_rate_lines_fail(log):
    with pytest.raises(model_bench.BenchError, match="lines of fast_rate"):
        model_bench.rates(log, "fast_rate", 3)


# burst settling

SETTLE_START = 20e-9


def decay(amplitude, tau, end=670e-9, step=50e-12):
    """Uncancelled current that holds amplitude until SETTLE_START, then decays with tau."""
    time = np.arange(0, end, step)
    value = amplitude * np.exp(-np.clip(time - SETTLE_START, 0, None) / tau)
    return time, value


def decay_gain(tau, window=burst.WINDOW):
    # the running mean of the decay is the decay times tau / window (exp(window / tau) - 1)
    return tau / window * (math.exp(window / tau) - 1)


def decay_settling(amplitude, tau, tolerance=0.3e-6):
    return tau * math.log(abs(amplitude) * decay_gain(tau) / tolerance)


@pytest.mark.parametrize("amplitude, tau", [(5e-6, 20e-9), (-5e-6, 20e-9), (5e-6, 40e-9), (-95e-6, 25e-9)])
def test_settling_of_a_decay(amplitude, tau):
    time, value = decay(amplitude, tau)
    assert burst.settling(time, value, SETTLE_START) == pytest.approx(decay_settling(amplitude, tau), rel=0.01)


def test_settling_known_value():
    # 5 uA decaying with 20 ns: 20 ns x ln(5 x 1.136 / 0.3) = 58.8 ns
    time, value = decay(5e-6, 20e-9)
    assert burst.settling(time, value, SETTLE_START) * 1e9 == pytest.approx(58.8, abs=0.2)


def bumps(first, second):
    """Settled current with a 20 ns bump of first uA at 200 ns and one of second uA at 300 ns."""
    time = np.arange(0, 670e-9, 50e-12)
    value = np.zeros_like(time)
    value[(time >= 200e-9) & (time < 220e-9)] = first * 1e-6
    value[(time >= 300e-9) & (time < 320e-9)] = second * 1e-6
    return time, value


@pytest.mark.parametrize("first, second", [(0.6, -0.6), (-0.6, 0.6), (0.9, 0.5), (0.5, 0.9)])
def test_settling_takes_the_last_excursion_in_either_order(first, second):
    time, value = bumps(first, second)
    settled = burst.settling(time, value, SETTLE_START)
    # the running mean stays over 0.3 uA until the window has left enough of the second bump
    size = abs(second) * 1e-6
    last = 320e-9 + burst.WINDOW * (1 - 0.3e-6 / size) if size * 20e-9 / burst.WINDOW > 0.3e-6 else 320e-9
    assert settled == pytest.approx(last - SETTLE_START, abs=0.1e-9)


def test_settled_from_the_start_reads_zero():
    time = np.arange(0, 670e-9, 50e-12)
    assert burst.settling(time, np.full(len(time), 0.1e-6), SETTLE_START) == 0.0


def test_unsettled_run_has_no_settling_time():
    time, value = decay(5e-6, 400e-9)
    with pytest.raises(burst.UnsettledError, match="at the run's end"):
        burst.settling(time, value, SETTLE_START)
    figures, note = burst.settling_figures(time, value, SETTLE_START, 340e-9)
    assert "settle_ns" not in figures
    assert "at the run's end" in note
    expected = 5 * math.exp(-(time[-1] - SETTLE_START) / 400e-9) * decay_gain(400e-9)
    assert figures["unc_end_ua"] == pytest.approx(expected, rel=0.001)


def test_settling_at_the_end_of_the_run_has_no_settling_time():
    time, value = decay(5e-6, 20e-9, end=120e-9)
    with pytest.raises(burst.UnsettledError, match="less than the 100 ns"):
        burst.settling(time, value, SETTLE_START)


def test_settling_figures_of_a_settled_run():
    time, value = decay(-5e-6, 20e-9)
    figures, note = burst.settling_figures(time, value, SETTLE_START, 340e-9)
    assert note is None
    assert figures["settle_ns"] == pytest.approx(58.8, abs=0.2)
    assert figures["unc_payload_ua"] == pytest.approx(-5 * math.exp(-320 / 20) * decay_gain(20e-9), rel=0.01)


def test_running_mean_removes_the_preamble_ripple():
    time = np.arange(0, 100e-9, 10e-12)
    ripple = 0.2e-6 + 1e-6 * np.sign(np.sin(2 * math.pi * time / (2 * UNIT)))
    times, mean = burst.running_mean(time, ripple)
    assert times[0] == pytest.approx(burst.WINDOW)
    assert np.max(np.abs(mean - 0.2e-6)) < 0.01e-6


def test_payload_offset_reads_start_and_largest():
    time = np.arange(0, 670e-9, 50e-12)
    value = np.where(time > 500e-9, -0.25e-6, 0.1e-6)
    at_payload, largest = burst.payload_offset(time, value, 340e-9)
    assert at_payload == pytest.approx(0.1e-6)
    assert largest == pytest.approx(0.25e-6)


def test_payload_offset_needs_the_whole_payload():
    time = np.arange(0, 600e-9, 50e-12)
    with pytest.raises(burst.WaveformError, match="does not cover the payload"):
        burst.payload_offset(time, np.zeros_like(time), 340e-9)


def agc_ramp(start, final, end=670e-9):
    """AGC level at start until 150 ns, a straight ramp to final at 250 ns, then final."""
    time = np.arange(0, end, 50e-12)
    return time, np.interp(time, [150e-9, 250e-9], [start, final])


@pytest.mark.parametrize("start, final", [(1.55, 1.58), (1.58, 1.55)])
def test_fast_end_reads_the_level_and_the_step_with_its_sign(start, final):
    time, agc = agc_ramp(start, final)
    level, step = burst.at_fast_end(time, agc, 193.9e-9)
    # the 5 ns mean before 193.9 ns is the ramp's value at 191.4 ns
    expected = start + (final - start) * 41.4 / 100
    assert level == pytest.approx(expected, abs=1e-6)
    assert step == pytest.approx(expected - final, abs=1e-6)
    assert abs(step) == pytest.approx(0.01758, abs=1e-5)


def test_fast_end_needs_a_final_value():
    time, agc = agc_ramp(1.55, 1.58, end=250e-9)
    with pytest.raises(burst.WaveformError, match="needed for a final value"):
        burst.at_fast_end(time, agc, 193.9e-9)


def test_fast_end_before_the_first_window_fails():
    time, agc = agc_ramp(1.55, 1.58)
    with pytest.raises(burst.WaveformError, match="past the end of FAST"):
        burst.at_fast_end(time, agc, 2e-9)


def burst_cli(tmp_path, uncancelled, *extra):
    time = np.arange(0, 670e-9, 10e-12)
    bits = [1, 0] * (prbs.PREAMBLE_BITS // 2) + prbs.burst_payload(140)
    level = np.array(bits)[np.clip(((time - 20e-9) / UNIT).astype(int) - 1, 0, len(bits) - 1)] * 1.8
    dout = tmp_path / "dout.txt"
    np.savetxt(dout, np.column_stack([time, level]))
    return subprocess.run([sys.executable, str(ROOT / "tools" / "burst.py"), str(dout), "--payload-ns", "340",
                           "--threshold", "0.9", "--uncancelled", str(uncancelled), *extra],
                          capture_output=True, text=True)


def test_cli_prints_the_settling(tmp_path):
    time, value = decay(5e-6, 20e-9)
    path = tmp_path / "unc.txt"
    np.savetxt(path, np.column_stack([time, value]))
    result = burst_cli(tmp_path, path)
    assert result.returncode == 0, result.stderr
    printed = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(printed["burst_settle_ns"]) == pytest.approx(58.8, abs=0.2)
    assert float(printed["burst_unc_payload_max_ua"]) == pytest.approx(0.0, abs=1e-6)
    assert int(printed["burst_bit_errors"]) == 0


def test_cli_without_settling_prints_the_rest(tmp_path):
    time, value = decay(5e-6, 400e-9)
    path = tmp_path / "unc.txt"
    np.savetxt(path, np.column_stack([time, value]))
    result = burst_cli(tmp_path, path)
    assert result.returncode == 0, result.stderr
    printed = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert "burst_settle_ns" not in printed
    expected = 5 * math.exp(-(time[-1] - SETTLE_START) / 400e-9) * decay_gain(400e-9)
    assert float(printed["burst_unc_end_ua"]) == pytest.approx(expected, rel=0.001)
    assert "no settling time" in result.stderr


def current_and_agc(tmp_path, tau):
    """unc.txt with a 5 uA decay of tau and agc.txt with the ramp from 1.55 to 1.58 V."""
    time, value = decay(5e-6, tau)
    path = tmp_path / "unc.txt"
    np.savetxt(path, np.column_stack([time, value]))
    time, agc = agc_ramp(1.55, 1.58)
    agc_path = tmp_path / "agc.txt"
    np.savetxt(agc_path, np.column_stack([time, agc]))
    return path, agc_path


def test_cli_prints_the_fast_end_figures(tmp_path):
    path, agc_path = current_and_agc(tmp_path, 60e-9)
    result = burst_cli(tmp_path, path, "--fast-end-ns", "193.9", "--agc", str(agc_path))
    assert result.returncode == 0, result.stderr
    printed = dict(line.split(" = ") for line in result.stdout.splitlines())
    # 5 uA x exp(-173.9 / 60) x 1.0425, about 0.287 uA
    expected = 5 * math.exp(-(193.9e-9 - SETTLE_START) / 60e-9) * decay_gain(60e-9)
    assert expected == pytest.approx(0.287, abs=0.001)
    assert float(printed["burst_unc_fast_end_ua"]) == pytest.approx(expected, rel=0.01)
    assert float(printed["burst_agc_fast_end_mv"]) == pytest.approx(-17.58, abs=0.02)


def test_cli_agc_without_fast_end_fails(tmp_path):
    path, agc_path = current_and_agc(tmp_path, 20e-9)
    result = burst_cli(tmp_path, path, "--agc", str(agc_path))
    assert result.returncode != 0
    assert "needs --fast-end-ns" in result.stderr
    assert "burst_" not in result.stdout


@pytest.mark.parametrize("name, words", [("absent.txt", "missing"), ("garbled", "not a row of numbers")])
def test_cli_with_missing_or_garbled_agc_fails(tmp_path, name, words):
    time, value = decay(5e-6, 20e-9)
    path = tmp_path / "unc.txt"
    np.savetxt(path, np.column_stack([time, value]))
    agc_path = CASES / "garbled_waveform.txt" if name == "garbled" else tmp_path / name
    result = burst_cli(tmp_path, path, "--fast-end-ns", "193.9", "--agc", str(agc_path))
    assert result.returncode != 0
    assert words in result.stderr
    assert "burst_" not in result.stdout


@pytest.mark.parametrize("name, words", [("absent.txt", "missing"), ("garbled", "not a row of numbers")])
def test_cli_with_missing_or_garbled_current_fails(tmp_path, name, words):
    path = CASES / "garbled_waveform.txt" if name == "garbled" else tmp_path / name
    result = burst_cli(tmp_path, path)
    assert result.returncode != 0
    assert words in result.stderr
    assert "burst_" not in result.stdout


def test_probed_receiver_matches_cpr_rx():
    # benches/burst_settle.sp carries its own copy of cpr_rx with the correction probed
    deck = (ROOT / "benches" / "burst_settle.sp").read_text()
    copy = re.search(r"^\.subckt burst_rx .*?^\.ends burst_rx$", deck, flags=re.MULTILINE | re.DOTALL).group(0)
    design = (ROOT / "design" / "cpr_rx.sp").read_text()
    original = re.search(r"^\.subckt cpr_rx .*?^\.ends cpr_rx$", design, flags=re.MULTILINE | re.DOTALL).group(0)
    copy = copy.replace("burst_rx", "cpr_rx").replace(" CORRP CORRN AGC ", " INP INN AGC ")
    copy = "\n".join(line for line in copy.splitlines() if not line.startswith(("Vcorrp CORRP INP 0", "Vcorrn CORRN INN 0")))
    assert copy == original
    assert "Vcorrp CORRP INP 0" in deck and "Vcorrn CORRN INN 0" in deck


# the model's offset loop in ngspice

OSDI = ROOT / "build" / "model" / "cpr_rx.osdi"


def run_model(folder, card, sources, analysis, outputs):
    """Run cpr_rx alone and return the columns of outputs against time."""
    assert OSDI.is_file(), f"{OSDI} is missing; make model builds it"
    (folder / ".spiceinit").write_text(f"set ngbehavior=hsa\nosdi {OSDI}\n")
    deck = f"""* model test
.model rxm cpr_rx {card}
{sources}
Nrx light acq fast slow tia lim dout rxm
.option method=gear
.control
set num_threads=1
{analysis}
set wr_singlescale
wrdata out.txt {' '.join(outputs)}
.endc
.end
"""
    (folder / "test.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "test.sp"], cwd=folder, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    assert not model_bench.FAILURE.search(result.stdout + result.stderr)
    data = np.loadtxt(folder / "out.txt")
    return data[:, 0], [data[:, k + 1] for k in range(len(outputs))]


QUIET = "k_trk=1 k_slow=1 v_trk=1 f_pf=1e6 k_acq=0 g_vi=1e-4 f_ap=1e11 f0=3e9"


def test_fast_path_slews_at_its_saturation(tmp_path):
    # 10 uA into 100 kOhm is 1 V against v_fast of 0.1 V: the integrator runs at k_fast v_fast,
    # so the correction rises at 1e-4 A/V x 1e7 /s x 0.1 V = 0.1 uA/ns
    card = f"{QUIET} ipp=1e-5 zt=1e5 k_fast=1e7 v_fast=0.1"
    sources = "Vlight light 0 pwl(0 0 10n 0 10.1n 1)\nVacq acq 0 0\nVfast fast 0 1\nVslow slow 0 0"
    time, (vint,) = run_model(tmp_path, card, sources, "tran 0.1n 40n 0 0.1n", ["v(nrx#vint)"])
    correction = 1e-4 * vint
    rate = (np.interp(35e-9, time, correction) - np.interp(20e-9, time, correction)) / 15e-9
    assert rate == pytest.approx(0.1e-6 / 1e-9, rel=0.02)


def test_fast_path_small_signal_time_constant(tmp_path):
    # 1 uA into 10 kOhm is 10 mV, linear: the loop is k_fast zt g_vi = 1e7 /s, a 100 ns time constant
    card = f"{QUIET} ipp=1e-6 zt=1e4 k_fast=1e7 v_fast=0.1"
    sources = "Vlight light 0 pwl(0 0 10n 0 10.1n 1)\nVacq acq 0 0\nVfast fast 0 1\nVslow slow 0 0"
    time, (vint,) = run_model(tmp_path, card, sources, "tran 0.1n 300n 0 0.5n", ["v(nrx#vint)"])
    correction = 1e-4 * vint
    assert np.interp(110e-9, time, correction) == pytest.approx(1e-6 * (1 - math.exp(-1)), rel=0.03)
    assert np.interp(310e-9, time, correction, right=np.nan) != np.interp(310e-9, time, correction, right=0)


def test_fast_path_is_off_without_fast(tmp_path):
    card = f"{QUIET} ipp=1e-6 zt=1e4 k_fast=1e7 v_fast=0.1"
    sources = "Vlight light 0 pwl(0 0 10n 0 10.1n 1)\nVacq acq 0 0\nVfast fast 0 0\nVslow slow 0 0"
    time, (vint,) = run_model(tmp_path, card, sources, "tran 0.1n 200n 0 0.5n", ["v(nrx#vint)"])
    assert abs(1e-4 * vint[-1]) < 1e-9


@pytest.mark.parametrize("slow, ratio", [(0, 1.0), (1, 0.25)])
def test_slow_scales_the_tracking_rate(tmp_path, slow, ratio):
    # 10 uA saturates the limiter at v_lim 0.6 V, so the integrator runs at k v_trk tanh(0.6 / v_trk)
    card = "ipp=1e-5 zt=1e4 a_la=50 v_lim=0.6 f_pf=100e6 v_trk=1 k_trk=1e5 k_slow=2.5e4 k_acq=0 k_fast=0"
    sources = f"Vlight light 0 pwl(0 0 10n 0 10.1n 1)\nVacq acq 0 0\nVfast fast 0 0\nVslow slow 0 {slow}"
    time, (vint,) = run_model(tmp_path, card, sources, "tran 1n 1u 0 1n", ["v(nrx#vint)"])
    rate = (np.interp(900e-9, time, vint) - np.interp(100e-9, time, vint)) / 800e-9
    assert rate == pytest.approx(ratio * 1e5 * math.tanh(0.6), rel=0.02)


def test_store_holds_without_slow_or_acq_and_follows_with_slow(tmp_path):
    # a_la = 1 keeps the limited output within the null window, so SLOW alone decides
    card = f"{QUIET} ipp=1e-6 zt=1e4 a_la=1 k_fast=0 tau_store=1e-6"
    pieces = []
    for slow in (0, 1):
        sources = f"Vlight light 0 pwl(0 0 10n 0 10.1n 1)\nVacq acq 0 0\nVfast fast 0 0\nVslow slow 0 {slow}"
        time, (store,) = run_model(tmp_path, card, sources, "tran 1n 1.01u 0 1n", ["v(nrx#store)"])
        pieces.append(np.interp(1.01e-6, time, store))
    # 1 uA into 10 kOhm is 10 mV at the TIA output
    assert abs(pieces[0]) < 1e-7
    assert pieces[1] == pytest.approx(10e-3 * (1 - math.exp(-1)), rel=0.02)


@pytest.mark.parametrize("light, cancel", [("0 10n 0 10.1n 1", 0.0), ("1 10n 1 10.1n 0", 1e-6)])
def test_store_holds_outside_the_null_window(tmp_path, light, cancel):
    # The same 10 mV step of either sign rails the limiter (a_la = 50), whose filtered output
    # leaves the window of 0.4 v_lim within some 30 ns; following, the store would reach 6.3 mV.
    card = f"{QUIET} ipp=1e-6 i_cancel={cancel:g} zt=1e4 a_la=50 k_fast=0 tau_store=1e-6"
    sources = f"Vlight light 0 pwl(0 {light})\nVacq acq 0 0\nVfast fast 0 0\nVslow slow 0 1"
    time, (store, window) = run_model(tmp_path, card, sources, "tran 1n 1.01u 0 1n",
                                      ["v(nrx#store)", "v(nrx#window)"])
    assert abs(np.interp(1.01e-6, time, window)) > 0.4 * 0.6
    assert abs(np.interp(1.01e-6, time, store)) < 1e-3
    assert np.sign(np.interp(1.01e-6, time, store)) == (1 if cancel == 0 else -1)


def test_steeper_vtoi_speeds_the_fast_path(tmp_path):
    # at 95 uA of correction the slew is the V-to-I's slope there over its slope at i_ref
    shape = {"r_vi": 1500, "b_vi": 15, "i_vi": 0.4e-6, "i_ref": 5e-6}
    card = (f"{QUIET} ipp=1e-4 i_cancel=95e-6 zt=1e5 k_fast=1e7 v_fast=0.1 "
            + " ".join(f"{key}={value:g}" for key, value in shape.items()))
    sources = "Vlight light 0 pwl(0 0.95 10n 0.95 10.1n 1)\nVacq acq 0 0\nVfast fast 0 1\nVslow slow 0 0"
    time, (vint,) = run_model(tmp_path, card, sources, "tran 0.1n 25n 0 0.1n", ["v(nrx#vint)"])
    rate = 1e-4 * (np.interp(22e-9, time, vint) - np.interp(14e-9, time, vint)) / 8e-9
    expected = 0.1e-6 / 1e-9 * model_bench.vtoi_ratio(shape, 95.5e-6)
    assert rate == pytest.approx(expected, rel=0.02)
    assert expected > 2.4 * 0.1e-6 / 1e-9
