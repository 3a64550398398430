import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import glitch  # noqa: E402

VDD = 1.8
EDGE = 50e-12
READY = 20e-9
PD = 60e-9
END = 90e-9


def step(points):
    """Piecewise-linear signal from (time, level) corners, levels in units of VDD."""
    return np.array([(t, level * VDD) for t, level in points])


def write(path, dout, ready=None, pd=None):
    ready = ready if ready is not None else step([(0, 0), (READY - EDGE, 0), (READY, 1), (END, 1)])
    pd = pd if pd is not None else step([(0, 0), (PD - EDGE, 0), (PD, 1), (END, 1)])
    time = np.unique(np.concatenate([dout[:, 0], ready[:, 0], pd[:, 0], np.linspace(0, END, 3000)]))
    columns = []
    for signal in (dout, ready, pd):
        columns += [time, np.interp(time, signal[:, 0], signal[:, 1])]
    np.savetxt(path, np.column_stack(columns))
    return path


def data_then(tail, last=0):
    """DOUT toggling after READY, low again at 40 ns, then the given corners."""
    return step([(0, 0), (30e-9, 0), (30e-9 + EDGE, 1), (40e-9, 1), (40e-9 + EDGE, 0)] + tail + [(END, last)])


def test_quiet_dout_reads_low(tmp_path):
    figures = glitch.glitch_figures(write(tmp_path / "g.txt", data_then([])), VDD)
    assert figures["dout_peak_v"] == pytest.approx(0.0, abs=1e-6)
    assert figures["dout_pulses"] == 0
    assert figures["dout_low_ns"] == 0
    assert figures["data_edges"] == 2


def test_pulse_after_pd_is_read_at_its_height(tmp_path):
    dout = data_then([(62e-9, 0), (62e-9 + EDGE, 0.6), (63e-9, 0.6), (63e-9 + EDGE, 0)])
    figures = glitch.glitch_figures(write(tmp_path / "g.txt", dout), VDD)
    assert figures["dout_peak_v"] == pytest.approx(0.6 * VDD, rel=1e-3)
    assert figures["dout_pulses"] == 1


def test_pulse_before_pd_is_not_counted(tmp_path):
    dout = data_then([(56e-9, 0), (56e-9 + EDGE, 0.6), (57e-9, 0.6), (57e-9 + EDGE, 0)])
    figures = glitch.glitch_figures(write(tmp_path / "g.txt", dout), VDD)
    assert figures["dout_peak_v"] == pytest.approx(0.0, abs=1e-6)
    assert figures["dout_pulses"] == 0


def test_high_dout_is_timed_to_its_fall(tmp_path):
    dout = data_then([(58e-9, 0), (58e-9 + EDGE, 1), (60.8e-9, 1), (60.8e-9 + EDGE, 0)])
    figures = glitch.glitch_figures(write(tmp_path / "g.txt", dout), VDD)
    assert figures["dout_at_pd_v"] == pytest.approx(VDD, rel=1e-3)
    # PD crosses half its swing EDGE/2 early, DOUT its 10 % level 0.9 EDGE into its fall
    assert figures["dout_low_ns"] == pytest.approx(0.8 + 1.4 * EDGE * 1e9, abs=0.005)
    assert figures["dout_peak_v"] < 0.1 * VDD


def test_edge_cut_under_the_pulse_level_is_low_at_pd(tmp_path):
    # DOUT at 8 % of VDD when PD crosses half its swing, then falling
    dout = data_then([(PD - EDGE, 0), (PD - EDGE / 2, 0.08), (PD + EDGE, 0)])
    figures = glitch.glitch_figures(write(tmp_path / "g.txt", dout), VDD)
    assert figures["dout_at_pd_v"] == pytest.approx(0.08 * VDD, rel=0.01)
    assert figures["dout_low_ns"] == 0
    assert figures["dout_pulses"] == 0


def test_edge_that_rises_past_the_pulse_level_after_pd_is_timed(tmp_path):
    # DOUT at 8 % at PD, still rising to 60 %, then falling from 0.5 ns after PD
    dout = data_then([(PD - EDGE, 0), (PD - EDGE / 2, 0.08), (PD + EDGE, 0.6), (PD + 0.5e-9, 0.6),
                      (PD + 0.5e-9 + EDGE, 0)])
    figures = glitch.glitch_figures(write(tmp_path / "g.txt", dout), VDD)
    fall = 0.5 + (0.5 / 0.6) * EDGE * 1e9 + EDGE / 2 * 1e9
    assert figures["dout_low_ns"] == pytest.approx(fall, abs=0.005)


def test_dout_that_stays_high_fails(tmp_path):
    dout = data_then([(58e-9, 0), (58e-9 + EDGE, 1)], last=1)
    with pytest.raises(glitch.WaveformError, match="does not go low"):
        glitch.glitch_figures(write(tmp_path / "g.txt", dout), VDD)


def test_pd_that_never_rises_fails(tmp_path):
    pd = step([(0, 0), (END, 0)])
    with pytest.raises(glitch.WaveformError, match="PD never rises"):
        glitch.glitch_figures(write(tmp_path / "g.txt", data_then([]), pd=pd), VDD)


def run_cli(*arguments):
    return subprocess.run([sys.executable, str(ROOT / "tools" / "glitch.py"), *arguments],
                          capture_output=True, text=True)


def test_missing_waveform_fails(tmp_path):
    result = run_cli(str(tmp_path / "absent.txt"), "--vdd", "1.8")
    assert result.returncode != 0
    assert "missing" in result.stderr
    assert "dout_peak_v" not in result.stdout


def test_garbled_waveform_fails(tmp_path):
    path = tmp_path / "g.txt"
    path.write_text("0 0 0 0 0 0\n1e-10 0.5 1e-10 0 1e-10 1.7.3\n")
    result = run_cli(str(path), "--vdd", "1.8")
    assert result.returncode != 0
    assert "not a row of numbers" in result.stderr
