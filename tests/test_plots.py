import importlib.util
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import columns  # noqa: E402
import plot_ber  # noqa: E402
import plot_burst_wake  # noqa: E402
import plot_zt  # noqa: E402

CASES = ROOT / "tests" / "cases"
HAS_MATPLOTLIB = importlib.util.find_spec("matplotlib") is not None


def run(script, *arguments):
    return subprocess.run([sys.executable, str(ROOT / "tools" / script), *map(str, arguments)],
                          capture_output=True, text=True)


def drawn(result, png):
    """Without matplotlib a plot must fail on its import, never write a file."""
    if HAS_MATPLOTLIB:
        assert result.returncode == 0, result.stderr
        assert 1000 < png.stat().st_size < 200_000
    else:
        assert result.returncode != 0 and "matplotlib" in result.stderr
        assert not png.exists()


def test_sensitivity_between_points_in_both_orders(tmp_path):
    oma, log_ber = plot_ber.load(CASES / "ber_oma_synthetic.txt")
    assert plot_ber.sensitivity(oma, log_ber) == pytest.approx(-13.4, abs=1e-9)
    lines = (CASES / "ber_oma_synthetic.txt").read_text().splitlines()
    backwards = tmp_path / "backwards.txt"
    backwards.write_text("\n".join(lines[::-1]) + "\n")
    oma, log_ber = plot_ber.load(backwards)
    assert plot_ber.sensitivity(oma, log_ber) == pytest.approx(-13.4, abs=1e-9)
    assert plot_ber.sensitivity(oma, log_ber, target=-30) is None


def test_ber_not_in_log10_fails(tmp_path):
    linear = tmp_path / "linear.txt"
    linear.write_text("-14 1e-10\n-13 3\n")
    with pytest.raises(columns.ColumnsError, match="log10"):
        plot_ber.load(linear)


def test_ber_plot(tmp_path):
    png = tmp_path / "ber.png"
    drawn(run("plot_ber.py", CASES / "ber_oma_synthetic.txt", png, "--title", "synthetic"), png)


@pytest.mark.parametrize("name, message", [("ber_oma_garbled.txt", "not a row of numbers"),
                                           ("nothing_here.txt", "is missing")])
def test_ber_plot_bad_input_fails(tmp_path, name, message):
    result = run("plot_ber.py", CASES / name, tmp_path / "ber.png", "--title", "synthetic")
    assert result.returncode != 0 and message in result.stderr
    assert not (tmp_path / "ber.png").exists()


def test_model_eye_plot(tmp_path):
    png = tmp_path / "eye.png"
    for threshold in ("0", "mid"):
        result = run("plot_eye.py", CASES / "model_eye_synthetic.txt", png, "--threshold", threshold,
                     "--settle-ns", "10", "--title", "synthetic")
        drawn(result, png)


def test_model_eye_plot_bad_input_fails(tmp_path):
    for name in ("garbled_waveform.txt", "nothing_here.txt"):
        result = run("plot_eye.py", CASES / name, tmp_path / "eye.png", "--threshold", "mid",
                     "--settle-ns", "0", "--title", "synthetic")
        assert result.returncode != 0 and "plot_eye:" in result.stderr
    assert not (tmp_path / "eye.png").exists()


def zt_run(tmp_path, corners):
    """Two-pole responses whose -3 dB points are known, one folder a corner."""
    frequency = np.logspace(6, 9.5, 351)
    for corner, pole in corners.items():
        folder = tmp_path / corner
        folder.mkdir()
        zt = 10_000 / np.abs(1 + 1j * frequency / pole)
        np.savetxt(folder / "zt.txt", np.column_stack([frequency, 20 * np.log10(zt)]))
    return tmp_path


def test_zt_bandwidth_known_answer(tmp_path):
    curves = plot_zt.load(zt_run(tmp_path, {"slow": 250e6, "fast": 500e6}), ["slow", "fast"])
    # one pole p, 3 dB below the 10 MHz value: f = p * sqrt(10**0.3 * (1 + (10 MHz / p)**2) - 1)
    assert plot_zt.bandwidth(*curves["slow"]) == pytest.approx(249.8e6, rel=0.002)
    assert plot_zt.bandwidth(*curves["fast"]) == pytest.approx(499.0e6, rel=0.002)


def test_zt_plot_and_missing_corner(tmp_path):
    folder = zt_run(tmp_path, {"tt": 300e6, "ss_cold": 280e6})
    png = tmp_path / "zt.png"
    drawn(run("plot_zt.py", folder, png, "--corners", "tt,ss_cold", "--title", "synthetic"), png)
    result = run("plot_zt.py", folder, tmp_path / "other.png", "--corners", "tt,ff_hot", "--title", "synthetic")
    assert result.returncode != 0 and "ff_hot/zt.txt is missing" in result.stderr


def burst_run(folder, garble=None):
    folder.mkdir()
    time = np.arange(0, 670e-9, 50e-12)
    waves = {"unc.txt": 5e-6 * np.exp(-np.clip(time - 20e-9, 0, None) / 30e-9),
             "agc.txt": np.full_like(time, 0.3),
             "dout.txt": 1.8 * (np.sin(2 * np.pi * time / 5e-9) > 0)}
    for name, value in waves.items():
        np.savetxt(folder / name, np.column_stack([time, value]))
    if garble:
        (folder / garble).write_text((CASES / "garbled_waveform.txt").read_text())
    return folder


BURST_TIMES = ["--fast-ns", "38.5", "183.9", "--slow-ns", "256.7", "--payload-ns", "340", "--title", "synthetic"]


def test_burst_plot(tmp_path):
    png = tmp_path / "burst.png"
    drawn(run("plot_burst.py", burst_run(tmp_path / "run"), png, *BURST_TIMES), png)


@pytest.mark.parametrize("name", ["unc.txt", "agc.txt", "dout.txt"])
def test_burst_plot_bad_input_fails(tmp_path, name):
    folder = burst_run(tmp_path / "garbled", garble=name)
    result = run("plot_burst.py", folder, tmp_path / "burst.png", *BURST_TIMES)
    assert result.returncode != 0 and "not a row of numbers" in result.stderr
    (tmp_path / "missing").mkdir()
    result = run("plot_burst.py", tmp_path / "missing", tmp_path / "burst.png", *BURST_TIMES)
    assert result.returncode != 0 and "is missing" in result.stderr
    assert not (tmp_path / "burst.png").exists()


def burst_wake_probe(path, storep=1.0, storen=0.6):
    time = np.arange(0, 3e-6, 1e-9)
    fast = ((time > 0.1e-6) & (time < 0.4e-6)) | ((time > 1.8e-6) & (time < 2.0e-6))
    columns_ = [np.full_like(time, storep), np.full_like(time, storen), 0.7 + 0.01 * time / 3e-6,
                1.8 * (np.sin(2 * np.pi * time / 5e-9) > 0), 1.8 * (time > 1.7e-6), 1.8 * fast]
    np.savetxt(path, np.column_stack([value for column in columns_ for value in (time, column)]))
    return path


def test_burst_wake_store_common_mode_in_both_orders(tmp_path):
    _, store_cm, _ = plot_burst_wake.load(burst_wake_probe(tmp_path / "a.txt", 1.0, 0.6))
    assert store_cm == pytest.approx(0.8)
    _, store_cm, _ = plot_burst_wake.load(burst_wake_probe(tmp_path / "b.txt", 0.6, 1.0))
    assert store_cm == pytest.approx(0.8)


def test_burst_wake_plot(tmp_path):
    png = tmp_path / "burst_wake.png"
    drawn(run("plot_burst_wake.py", burst_wake_probe(tmp_path / "probe.txt"), png, "--title", "synthetic"), png)


@pytest.mark.parametrize("name, message", [("garbled_waveform.txt", "2 columns, expected 12"),
                                           ("nothing_here.txt", "is missing")])
def test_burst_wake_plot_bad_input_fails(tmp_path, name, message):
    result = run("plot_burst_wake.py", CASES / name, tmp_path / "burst_wake.png", "--title", "synthetic")
    assert result.returncode != 0 and message in result.stderr
    assert not (tmp_path / "burst_wake.png").exists()


def test_burst_wake_plot_garbled_number_fails(tmp_path):
    probe = burst_wake_probe(tmp_path / "probe.txt")
    lines = probe.read_text().splitlines()
    lines[5] = lines[5].replace("e", "x", 1)
    probe.write_text("\n".join(lines) + "\n")
    result = run("plot_burst_wake.py", probe, tmp_path / "burst_wake.png", "--title", "synthetic")
    assert result.returncode != 0 and "not a row of numbers" in result.stderr
