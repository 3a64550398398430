import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import cosim_compare  # noqa: E402
import prbs  # noqa: E402

VDD = 1.8
PERIOD = 25e-9
FIRST_EDGE = 3e-9
RAMP = 0.2e-9
UNIT = 2.5e-9
RELEASE = 50e-9
END = 2.3e-6

# control changes as (rising, CLK edge), the edges counted from 1 at FIRST_EDGE
SEQUENCE = {"fast": [(1, 3), (0, 19)], "acq": [(1, 19), (0, 51)], "slow": [(1, 68)], "ready": [(1, 68)]}


def step_wave(changes, start=0, delay=0.6e-9):
    points = [(0.0, start * VDD)]
    level = start
    for rising, edge in changes:
        at = FIRST_EDGE + (edge - 1) * PERIOD + delay
        points += [(at - RAMP / 2, level * VDD), (at + RAMP / 2, rising * VDD)]
        level = rising
    points.append((END, level * VDD))
    return np.array(points)


def clock_wave():
    points = [(0.0, 0.0)]
    for k in range(int((END - FIRST_EDGE) / PERIOD) + 1):
        rise = FIRST_EDGE + k * PERIOD
        points += [(rise - RAMP / 2, 0.0), (rise + RAMP / 2, VDD),
                   (rise + PERIOD / 2 - RAMP / 2, VDD), (rise + PERIOD / 2 + RAMP / 2, 0.0)]
    points.append((END, 0.0))
    return np.array(points)


def data_wave(ready, rise_shift=0.0):
    bits = prbs.prbs7(int(END / UNIT))
    points = [(0.0, 0.0)]
    level = 0
    for index, bit in enumerate(bits):
        if bit != level:
            at = (index + (rise_shift if bit else 0.0)) * UNIT
            points += [(at - 0.05e-9, level * VDD), (at + 0.05e-9, bit * VDD)]
            level = bit
    points.append((END, level * VDD))
    wave = np.array(points)
    wave[wave[:, 0] < ready, 1] = 0.0
    return wave


def write(path, *signals):
    time = np.unique(np.concatenate([s[:, 0] for s in signals] + [np.linspace(0, END, 20000)]))
    columns = []
    for signal in signals:
        columns += [time, np.interp(time, signal[:, 0], signal[:, 1])]
    np.savetxt(path, np.column_stack(columns))


def run_folder(folder, sequence=SEQUENCE, delay=0.6e-9, rise_shift=0.0, slow_start=0):
    folder.mkdir()
    waves = {name: step_wave(changes, slow_start if name == "slow" else 0, delay) for name, changes in sequence.items()}
    write(folder / "controls.txt", clock_wave(), *[waves[name] for name in cosim_compare.CONTROLS])
    # DOUT opens at the same time in every run, so that only rise_shift moves the eye
    ready = step_wave(SEQUENCE["ready"])
    pd = np.array([(0.0, VDD), (RELEASE - 0.1e-9, VDD), (RELEASE + 0.1e-9, 0.0), (END, 0.0)])
    write(folder / "wake.txt", data_wave(ready[2, 0], rise_shift), ready, pd)
    return folder


def compare(first, second):
    return cosim_compare.compare(first, second, VDD / 2)[0]


def test_edges_are_counted_in_clock_edges(tmp_path):
    time_columns = np.loadtxt(run_folder(tmp_path / "run") / "controls.txt")
    time = time_columns[:, 0]
    waves = {name: time_columns[:, 2 * k + 1] for k, name in enumerate(["clk", *cosim_compare.CONTROLS])}
    edges = cosim_compare.control_edges(time, waves, VDD / 2)
    assert edges["fast"] == [(1, 3), (-1, 19)]
    assert edges["acq"] == [(1, 19), (-1, 51)]
    assert edges["ready"] == [(1, 68)]


def test_same_edges_with_another_delay_agree(tmp_path):
    figures = compare(run_folder(tmp_path / "a"), run_folder(tmp_path / "b", delay=2.5e-9))
    assert figures["edges"] == 6
    assert figures["edge_mismatches"] == 0
    assert figures["wake_pwd_ui_difference"] == pytest.approx(0.0, abs=0.002)


@pytest.mark.parametrize("order", [0, 1])
def test_one_clock_slip_is_a_mismatch_in_either_order(tmp_path, order):
    slipped = dict(SEQUENCE, acq=[(1, 19), (0, 52)])
    folders = [run_folder(tmp_path / "a"), run_folder(tmp_path / "b", sequence=slipped)]
    figures = compare(*folders[::-1] if order else folders)
    assert figures["edge_mismatches"] == 1


def test_swapped_edge_is_a_mismatch(tmp_path):
    swapped = dict(SEQUENCE, slow=[(0, 68)])
    figures = compare(run_folder(tmp_path / "a"), run_folder(tmp_path / "b", sequence=swapped, slow_start=1))
    assert figures["edge_mismatches"] == 1


def test_missing_edge_is_a_mismatch(tmp_path):
    shorter = dict(SEQUENCE, fast=[(1, 3)])
    figures = compare(run_folder(tmp_path / "a"), run_folder(tmp_path / "b", sequence=shorter))
    assert figures["edge_mismatches"] == 1


@pytest.mark.parametrize("order", [0, 1])
def test_pwd_difference_in_either_order(tmp_path, order):
    folders = [run_folder(tmp_path / "a"), run_folder(tmp_path / "b", rise_shift=0.03)]
    figures = compare(*folders[::-1] if order else folders)
    assert figures["wake_pwd_ui_difference"] == pytest.approx(0.03, abs=0.003)
    assert figures["wake_eye_h_ui_difference"] == pytest.approx(0.03, abs=0.003)


def run_cli(*arguments):
    return subprocess.run([sys.executable, str(ROOT / "tools" / "cosim_compare.py"), *arguments, "--threshold", "0.9"],
                          capture_output=True, text=True)


def test_cli_passes_runs_that_agree(tmp_path):
    result = run_cli(str(run_folder(tmp_path / "a")), str(run_folder(tmp_path / "b", rise_shift=0.01)))
    assert result.returncode == 0, result.stderr
    assert "edge_mismatches = 0" in result.stdout


def test_cli_fails_runs_whose_eyes_differ(tmp_path):
    result = run_cli(str(run_folder(tmp_path / "a")), str(run_folder(tmp_path / "b", rise_shift=0.03)))
    assert result.returncode != 0
    assert "disagree" in result.stderr


def test_missing_controls_fail(tmp_path):
    folder = run_folder(tmp_path / "a")
    (folder / "controls.txt").unlink()
    result = run_cli(str(run_folder(tmp_path / "b")), str(folder))
    assert result.returncode != 0
    assert "missing" in result.stderr
    assert "edge_mismatches" not in result.stdout


def test_garbled_controls_fail(tmp_path):
    folder = run_folder(tmp_path / "a")
    shutil.copy(ROOT / "tests" / "cases" / "cosim_controls_garbled.txt", folder / "controls.txt")
    result = run_cli(str(run_folder(tmp_path / "b")), str(folder))
    assert result.returncode != 0
    assert "not a row of numbers" in result.stderr
