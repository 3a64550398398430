import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"
CLOCK_LIB = BENCHES / "lib" / "cosim_clock.sp"


def block(text, first, last):
    """The lines of text from the one that starts with first up to and including the one equal to last."""
    lines = text.splitlines()
    start = next(k for k, line in enumerate(lines) if line.startswith(first))
    stop = next(k for k in range(start, len(lines)) if lines[k] == last)
    return "\n".join(lines[start:stop + 1])


def clock_loop(deck):
    return block((BENCHES / deck).read_text(), "* CLK events up to the run's end", "end")


def run_clock(folder, tclk, tend, write_clock=True, clk_vector=False):
    """Run the wake deck's clock in an otherwise empty circuit; return ngspice's result and clock.txt."""
    wake = (BENCHES / "wake.sp").read_text()
    before = clock_loop("wake.sp") if write_clock else ""
    after = ""
    if clk_vector:
        lines = block(wake, "* CLK at the saved time points", "wrdata controls.txt clock_level v(xdut.acq) "
                      "v(xdut.fast) v(xdut.slow) v(ready)").splitlines()
        after = "\n".join(lines[:-1]) + "\nwrdata clk.txt clock_level"
    deck = f"""* cosim clock
.param vdd=1.8
.param tclk={tclk}
.param tedge0=3n
.include {CLOCK_LIB}
.csparam tend={tend}
Aout [clk] [clk_a] bridge
.model bridge dac_bridge(out_low=0 out_high=1 t_rise=10p t_fall=10p)
Rload clk_a 0 1k
.control
{before}
tran 0.1n {tend} 0 0.1n
{after}
.endc
.end
"""
    (folder / "clock.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "clock.sp"], cwd=folder, capture_output=True, text=True)
    return result, folder / "clock.txt"


def edges(path):
    rows = [line.split() for line in path.read_text().splitlines() if line.strip()]
    return [(float(time), state) for time, state in rows]


def test_both_cosim_decks_write_the_same_clock():
    assert clock_loop("wake.sp") == clock_loop("burst_wake.sp")
    for deck in ("wake.sp", "burst_wake.sp"):
        assert ".include $ROOT/benches/lib/cosim_clock.sp" in (BENCHES / deck).read_text()
    # the transistor sequencer keeps its analog CLK through a kit buffer
    assert re.search(r"(?m)^Xbclk clk_in 0 0 vbench vbench clk sky130_fd_sc_hd__buf_2$",
                     (BENCHES / "wake_top.sp").read_text())


@pytest.mark.parametrize("tclk", [25e-9, 18.182e-9])
def test_clock_edges_known_times(tmp_path, tclk):
    result, path = run_clock(tmp_path, tclk, 400e-9)
    assert result.returncode == 0, result.stdout + result.stderr
    written = edges(path)
    assert written[0] == (0.0, "0s")
    rises = [time for time, state in written[1:] if state == "1s"]
    falls = [time for time, state in written[1:] if state == "0s"]
    assert [state for _, state in written[1:]] == ["1s", "0s"] * len(rises)
    # 0.112 ns rising and 0.162 ns falling after the source's mid-edges, six digits in the file
    assert rises[0] == pytest.approx(3.112e-9, abs=1e-13)
    assert falls[0] == pytest.approx(3e-9 + tclk / 2 + 0.162e-9, abs=1e-13)
    assert np.diff(rises) == pytest.approx(tclk, abs=2e-13)
    assert rises[-1] < 400e-9 <= rises[-1] + tclk


def test_clock_vector_follows_the_written_edges(tmp_path):
    result, path = run_clock(tmp_path, 25e-9, 200e-9, clk_vector=True)
    assert result.returncode == 0, result.stdout + result.stderr
    data = np.loadtxt(tmp_path / "clk.txt")
    time, level = data[:, 0], data[:, 1]
    written = edges(path)[1:]
    for (rise, _), (fall, _) in zip(written[0::2], written[1::2]):
        high = (time > rise + 1e-13) & (time < fall - 1e-13)
        low = (time > fall + 1e-13) & (time < rise + 25e-9 - 1e-13)
        assert np.all(level[high] == pytest.approx(1.8))
        assert np.all(level[low] == 0)
    assert np.all(level[time < written[0][0]] == 0)


def test_missing_clock_file_fails(tmp_path):
    result, path = run_clock(tmp_path, 25e-9, 100e-9, write_clock=False)
    assert not path.exists()
    # ngspice exits 0 here; the error line voids the run, and CLK would never move
    assert re.search(r"cannot open file clock\.txt", result.stdout + result.stderr)
