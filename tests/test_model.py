import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "tools"))
import ber  # noqa: E402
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
