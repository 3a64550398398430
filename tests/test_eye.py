import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import eye  # noqa: E402
import prbs  # noqa: E402

UNIT = 2.5e-9
EDGE = 0.1e-9
VDD = 1.8
CASES = ROOT / "tests" / "cases"


def waveform(bits, start=5e-9, rise_shift=0.0, fall_shift=0.0, moved=None):
    """Points of a rail-to-rail data signal; rise_shift and fall_shift delay the edges by that many UI."""
    moved = moved or {}
    points = [(0.0, 0.0), (start - EDGE, 0.0)]
    level = 0
    for index, bit in enumerate(bits):
        if bit == level:
            continue
        shift = rise_shift if bit else fall_shift
        boundary = start + (index + shift + moved.get(index, 0.0)) * UNIT
        points.append((boundary - EDGE / 2, level * VDD))
        points.append((boundary + EDGE / 2, bit * VDD))
        level = bit
    points.append((start + (len(bits) + 1) * UNIT, level * VDD))
    return np.array(points)


def write(path, *signals):
    """Write signals in ngspice wrdata form, each on its own (time, value) pair, on one time base."""
    time = np.unique(np.concatenate([s[:, 0] for s in signals] + [np.linspace(0, signals[0][-1, 0], 4000)]))
    columns = []
    for signal in signals:
        columns += [time, np.interp(time, signal[:, 0], signal[:, 1])]
    np.savetxt(path, np.column_stack(columns))
    return path


def eye_of(tmp_path, bits, **shifts):
    path = write(tmp_path / "eye.txt", waveform(bits, **shifts))
    return eye.eye_figures(path, UNIT, VDD / 2, 5e-9)


def test_prbs7_known_start_and_period():
    bits = prbs.prbs7(254)
    assert "".join(map(str, bits[:14])) == "11111110000001"
    assert sum(bits[:127]) == 64
    assert bits[127:] == bits[:127]


def test_clean_eye_is_open(tmp_path):
    figures = eye_of(tmp_path, prbs.prbs7(2 * 127))
    assert figures["eye_h_ui"] == pytest.approx(1.0, abs=0.002)
    assert figures["pwd_ui"] == pytest.approx(0.0, abs=0.002)
    assert figures["bit_errors"] == 0


def test_stretched_ones_give_pwd(tmp_path):
    figures = eye_of(tmp_path, prbs.prbs7(2 * 127), fall_shift=0.04)
    assert figures["pwd_ui"] == pytest.approx(0.040, abs=0.002)
    assert figures["pwd_signed_ui"] > 0
    assert figures["eye_h_ui"] == pytest.approx(0.96, abs=0.002)


def test_shortened_ones_have_the_other_sign(tmp_path):
    figures = eye_of(tmp_path, prbs.prbs7(2 * 127), rise_shift=0.04)
    assert figures["pwd_signed_ui"] == pytest.approx(-0.040, abs=0.002)
    assert figures["pwd_ui"] == pytest.approx(0.040, abs=0.002)


@pytest.mark.parametrize("index", [3, 200])
def test_one_late_edge_closes_the_eye_in_either_order(tmp_path, index):
    bits = prbs.prbs7(2 * 127)
    while bits[index] == bits[index - 1]:
        index += 1
    figures = eye_of(tmp_path, bits, moved={index: 0.2})
    assert figures["eye_h_ui"] == pytest.approx(0.8, abs=0.003)


@pytest.mark.parametrize("first,second", [(0.1, -0.15), (-0.15, 0.1)])
def test_spread_takes_both_extremes_in_either_order(tmp_path, first, second):
    bits = prbs.prbs7(2 * 127)
    edges = [k for k in range(1, len(bits)) if bits[k] != bits[k - 1]]
    figures = eye_of(tmp_path, bits, moved={edges[5]: first, edges[40]: second})
    assert figures["eye_h_ui"] == pytest.approx(0.75, abs=0.003)


def test_flipped_bits_are_counted():
    bits = np.array(prbs.prbs7(300))
    received = bits.copy()
    received[[10, 150, 299]] ^= 1
    assert eye.bit_errors(received) == 3
    assert eye.bit_errors(np.roll(bits, 0)[5:5 + 200]) == 0


def test_too_few_bits_give_no_figure(tmp_path):
    with pytest.raises(eye.WaveformError, match="bits"):
        eye_of(tmp_path, prbs.prbs7(100))


def test_wake_time(tmp_path):
    bits = prbs.prbs7(1100)
    data = waveform(bits)
    release, ready = 100e-9, 2.34e-6
    pd = np.array([(0, VDD), (release - 50e-12, VDD), (release + 50e-12, 0), (data[-1, 0], 0)])
    ready_wave = np.array([(0, 0), (ready - 50e-12, 0), (ready + 50e-12, VDD), (data[-1, 0], VDD)])
    squelched = data.copy()
    squelched[squelched[:, 0] < ready, 1] = 0
    path = write(tmp_path / "wake.txt", squelched, ready_wave, pd)
    figures = eye.wake_figures(path, UNIT, VDD / 2)
    assert figures["wake_us"] == pytest.approx(2.24, abs=0.005)
    assert figures["bit_errors"] == 0


def test_wake_eye_ignores_the_edge_of_ready(tmp_path):
    bits = prbs.prbs7(600)
    data = waveform(bits)
    release = 100e-9
    one = next(k for k in range(300, 600) if bits[k] and bits[k - 1] and bits[k + 1])
    ready = 5e-9 + (one + 0.5) * UNIT
    pd = np.array([(0, VDD), (release - 50e-12, VDD), (release + 50e-12, 0), (data[-1, 0], 0)])
    ready_wave = np.array([(0, 0), (ready - 50e-12, 0), (ready + 50e-12, VDD), (data[-1, 0], VDD)])
    squelched = data.copy()
    squelched[squelched[:, 0] < ready, 1] = 0
    squelched = np.vstack([squelched, [(ready, 0), (ready + EDGE, VDD)]])
    squelched = squelched[np.argsort(squelched[:, 0], kind="stable")]
    path = write(tmp_path / "wake.txt", squelched, ready_wave, pd)
    figures = eye.wake_figures(path, UNIT, VDD / 2)
    assert figures["wake_eye_h_ui"] == pytest.approx(1.0, abs=0.003)
    assert figures["wake_pwd_ui"] == pytest.approx(0.0, abs=0.003)


def run_cli(*arguments):
    return subprocess.run([sys.executable, str(ROOT / "tools" / "eye.py"), *arguments], capture_output=True, text=True)


def test_missing_waveform_fails(tmp_path):
    result = run_cli("eye", str(tmp_path / "absent.txt"), "--threshold", "0.9")
    assert result.returncode != 0
    assert "missing" in result.stderr
    assert "eye_h_ui" not in result.stdout


def test_garbled_waveform_fails():
    result = run_cli("eye", str(CASES / "garbled_waveform.txt"), "--threshold", "0.9")
    assert result.returncode != 0
    assert "not a row of numbers" in result.stderr


def test_truncated_waveform_fails():
    result = run_cli("eye", str(CASES / "short_waveform.txt"), "--threshold", "0.9")
    assert result.returncode != 0
    assert "eye:" in result.stderr


def test_differential_waveform_with_prefix(tmp_path):
    bits = prbs.prbs7(300)
    single = waveform(bits, rise_shift=0.04)
    differential = single.copy()
    differential[:, 1] = (single[:, 1] - VDD / 2) / 3
    path = write(tmp_path / "tia.txt", differential)
    result = run_cli("eye", str(path), "--threshold", "0", "--settle-ns", "5", "--prefix", "late_")
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert set(figures) == {"late_eye_h_ui", "late_pwd_ui", "late_pwd_signed_ui", "late_bit_errors"}
    assert float(figures["late_pwd_ui"]) == pytest.approx(0.04, abs=0.003)
    assert float(figures["late_pwd_signed_ui"]) < 0
    assert float(figures["late_bit_errors"]) == 0
