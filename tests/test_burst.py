import re
import shlex
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import burst  # noqa: E402
import eye  # noqa: E402
import prbs  # noqa: E402

UNIT = 2.5e-9
EDGE = 0.1e-9
VDD = 1.8
START = 20e-9
PAYLOAD = START + prbs.PREAMBLE_BITS * UNIT
CASES = ROOT / "tests" / "cases"


def dout(count=160, identical=0, delay=0.6, shift=None, flipped=(), end_bits=None):
    """Time and DOUT of a burst sent from START and received delay UI later.

    shift(k, rising) moves the edge that starts payload bit k by that many UI (k < 0 in the
    preamble); flipped lists payload bits received wrong; the run ends end_bits after PAYLOAD.
    """
    payload = prbs.burst_payload(count, identical)
    for k in flipped:
        payload[k] ^= 1
    end = PAYLOAD + (end_bits or count) * UNIT
    bits = [1, 0] * (prbs.PREAMBLE_BITS // 2) + payload
    points = [(0.0, 0.0)]
    level = 0
    for index, bit in enumerate(bits):
        if bit == level:
            continue
        k = index - prbs.PREAMBLE_BITS
        moved = shift(k, bit == 1) if shift else 0.0
        boundary = START + (index + delay + moved) * UNIT
        if boundary + EDGE / 2 >= end:
            break
        points += [(boundary - EDGE / 2, level * VDD), (boundary + EDGE / 2, bit * VDD)]
        level = bit
    points.append((end, level * VDD))
    data = np.array(points)
    time = np.unique(np.concatenate([data[:, 0], np.linspace(0, end, 20000)]))
    return time, np.interp(time, data[:, 0], data[:, 1])


def figures(identical=0, **options):
    time, value = dout(identical=identical, **options)
    return burst.payload_figures(time, value, VDD / 2, PAYLOAD, UNIT, identical)


def payload_edges(count=160, identical=0):
    bits = prbs.burst_payload(count, identical)
    return [k for k in range(1, count) if bits[k] != bits[k - 1]]


# pattern and light

def test_burst_pattern():
    payload = prbs.burst_payload(160)
    assert payload == prbs.prbs7(160)
    assert "".join(map(str, payload[:14])) == "11111110000001"


def test_identical_run_is_exactly_72_ones():
    payload = prbs.burst_payload(240, 72)
    assert len(payload) == 240
    assert payload[:72] == [1] * 72
    assert payload[72] == 0
    assert payload[72 - 7:] == prbs.prbs7(240 - 65)


def test_burst_light_rests_dark_then_starts_with_a_one():
    bits = [1, 0] * 64 + prbs.burst_payload(160)
    points = prbs.light_points(bits, START, UNIT, 250e-12, rest=0.0)
    assert points[0] == (0.0, 0.0)
    assert points[1] == (pytest.approx(START - 125e-12), 0.0)
    assert points[2] == (pytest.approx(START + 125e-12), 1.0)
    assert points[3] == (pytest.approx(START + UNIT - 125e-12), 1.0)
    assert points[-1] == (pytest.approx(START + 288 * UNIT), 1.0)


def light_pairs(path):
    lines = Path(path).read_text().splitlines()
    return np.array([[float(word) for word in line[1:].split()] for line in lines if re.match(r"\+ \d", line)])


def light_levels(path, times):
    pairs = light_pairs(path)
    return np.interp(times, pairs[:, 0], pairs[:, 1])


@pytest.mark.parametrize("name, identical", [("burst_light.sp", 0), ("burst_cid_light.sp", 72),
                                             ("burst_light_delayed.sp", 0)])
def test_committed_burst_light_holds_the_pattern(name, identical):
    path = ROOT / "benches" / "lib" / name
    assert path.read_text().startswith("* Burst light, 0 to 1, written by make light-burst")
    count = 160 if identical == 0 else 240
    centres = START + (np.arange(prbs.PREAMBLE_BITS + count) + 0.5) * UNIT
    sent = [1, 0] * 64 + prbs.burst_payload(count, identical)
    assert list(light_levels(path, centres)) == sent
    assert light_levels(path, [0.0, START - 0.2e-9]).tolist() == [0.0, 0.0]


def generator_commands():
    """The make recipes that run tools/prbs.py, as (committed file, arguments)."""
    found = []
    for line in (ROOT / "Makefile").read_text().splitlines():
        if "tools/prbs.py" in line:
            words = shlex.split(line)
            found.append((words[2], words[3:]))
    return found


def test_every_light_file_is_what_make_writes(tmp_path):
    commands = generator_commands()
    assert {output for output, _ in commands} == {
        "benches/lib/prbs7_light.sp", "benches/lib/prbs15_light.sp",
        "benches/lib/burst_light.sp", "benches/lib/burst_cid_light.sp", "benches/lib/burst_top_light.sp",
        "benches/lib/burst_light_delayed.sp"}
    for output, arguments in commands:
        written = tmp_path / Path(output).name
        subprocess.run([sys.executable, str(ROOT / "tools" / "prbs.py"), str(written), *arguments], check=True)
        assert written.read_bytes() == (ROOT / output).read_bytes(), output


def test_deck_light_and_measurement_agree_on_the_payload_start():
    deck = (ROOT / "benches" / "burst.sp").read_text()
    tdark = float(re.search(r"(?m)^\.param tdark=(\S+)n$", deck)[1]) * 1e-9
    assert ".include $ROOT/benches/lib/burst_light_delayed.sp" in deck
    assert "delay={tburst-tdark}" in deck
    pairs = light_pairs(ROOT / "benches" / "lib" / "burst_light_delayed.sp")
    lit = pairs[np.argmax(pairs[:, 1] > 0)]
    assert lit[0] == pytest.approx(tdark + 125e-12, abs=1e-15)
    assert f".csparam tpayload_ns={{(tdark+{prbs.PREAMBLE_BITS * UNIT * 1e9:g}n)*1e9}}" in deck
    assert "echo $&tpayload_ns > payload_ns.txt" in deck
    configuration = tomllib.loads((ROOT / "signoff" / "receiver.toml").read_text())
    post = next(bench["post"] for bench in configuration["bench"] if bench["name"] == "burst")
    assert "--payload-file $SIGNOFF_DIR/payload_ns.txt" in post


def test_top_deck_light_and_measurement_agree_on_the_payload_start():
    deck = (ROOT / "benches" / "burst_top.sp").read_text()
    assert ".include $ROOT/benches/lib/burst_top_light.sp" in deck
    pairs = light_pairs(ROOT / "benches" / "lib" / "burst_top_light.sp")
    lit = pairs[np.argmax(pairs[:, 1] > 0)]
    start = lit[0] - 125e-12
    assert start == pytest.approx(2003e-9, abs=1e-15)
    assert "(2003n - tedge0)" in deck
    configuration = tomllib.loads((ROOT / "runs" / "receiver_runs.toml").read_text())
    post = next(bench["post"] for bench in configuration["bench"] if bench["name"] == "burst_top")
    payload_ns = float(re.search(r"--payload-ns (\S+)", post)[1])
    assert payload_ns * 1e-9 == pytest.approx(start + prbs.PREAMBLE_BITS * UNIT, abs=1e-15)

def test_delayed_light_takes_its_delay():
    text = (ROOT / "benches" / "lib" / "burst_light_delayed.sp").read_text()
    assert ".subckt cpr_burst_light_delayed light vss params: delay=0\n" in text
    assert "\n+ ) td={delay}\n" in text
    plain = (ROOT / "benches" / "lib" / "burst_light.sp").read_text()
    assert "td=" not in plain and "params:" not in plain


def test_wake_deck_burst_starts_with_its_light_and_payload():
    deck = (ROOT / "benches" / "burst_wake.sp").read_text()
    assert ".include $ROOT/benches/lib/burst_light_delayed.sp" in deck
    pairs = light_pairs(ROOT / "benches" / "lib" / "burst_light_delayed.sp")
    start = pairs[np.argmax(pairs[:, 1] > 0)][0] - 125e-12
    assert f"delay={{tburst - {start * 1e9:g}n}}" in deck
    assert f".param tpayload={{tburst + {prbs.PREAMBLE_BITS * UNIT * 1e9:g}n}}" in deck
    assert "{tburst} 0 {tburst + 0.1n} {vdd}" in deck
    configuration = tomllib.loads((ROOT / "signoff" / "receiver.toml").read_text())
    post = next(bench["post"] for bench in configuration["bench"] if bench["name"] == "burst_wake")
    assert "--payload-file $SIGNOFF_DIR/payload_ns.txt" in post
    assert "echo $&tpayload_ns > payload_ns.txt" in deck


# measurement

def test_clean_burst():
    found = figures(delay=0.3)
    assert found["burst_eye_h_ui"] == pytest.approx(1.0, abs=0.002)
    assert found["burst_pwd_ui"] == pytest.approx(0.0, abs=0.002)
    assert found["burst_bit_errors"] == 0
    assert found["burst_delay_bits"] == 0


def test_long_ones_give_positive_pwd():
    found = figures(shift=lambda k, rising: 0.0 if rising else 0.06)
    assert found["burst_pwd_signed_ui"] == pytest.approx(0.06, abs=0.002)
    assert found["burst_pwd_ui"] == pytest.approx(0.06, abs=0.002)
    assert found["burst_eye_h_ui"] == pytest.approx(0.94, abs=0.002)
    assert found["burst_bit_errors"] == 0


def test_short_ones_give_negative_pwd():
    found = figures(shift=lambda k, rising: 0.06 if rising else 0.0)
    assert found["burst_pwd_signed_ui"] == pytest.approx(-0.06, abs=0.002)
    assert found["burst_pwd_ui"] == pytest.approx(0.06, abs=0.002)


def test_preamble_crossings_do_not_count():
    # the preamble's ones 0.3 UI long, the payload's 0.05 UI
    def shift(k, rising):
        if rising:
            return 0.0
        return 0.3 if k <= 0 else 0.05

    found = figures(shift=shift)
    assert found["burst_pwd_signed_ui"] == pytest.approx(0.05, abs=0.002)
    assert found["burst_eye_h_ui"] == pytest.approx(0.95, abs=0.002)


def test_first_payload_edge_does_not_count():
    found = figures(shift=lambda k, rising: 0.3 if k == 0 else 0.0)
    assert found["burst_eye_h_ui"] == pytest.approx(1.0, abs=0.002)


@pytest.mark.parametrize("near, opening", [(100, 0.7), (140, 1.0)])
def test_only_the_first_127_payload_bits_make_the_eye(near, opening):
    edge = min(payload_edges(), key=lambda k: abs(k - near))
    found = figures(shift=lambda k, rising: 0.3 if k == edge else 0.0)
    assert found["burst_eye_h_ui"] == pytest.approx(opening, abs=0.003)
    assert found["burst_bit_errors"] == 0


@pytest.mark.parametrize("first, second", [(0.1, -0.15), (-0.15, 0.1)])
def test_spread_takes_both_extremes_in_either_order(first, second):
    edges = payload_edges()
    moved = {edges[5]: first, edges[40]: second}
    found = figures(shift=lambda k, rising: moved.get(k, 0.0))
    assert found["burst_eye_h_ui"] == pytest.approx(0.75, abs=0.003)


def test_planted_errors_are_counted_exactly():
    found = figures(flipped=(0, 64, 150))
    assert found["burst_bit_errors"] == 3
    assert found["burst_delay_bits"] == 1


def test_errors_near_the_end_of_the_run_are_counted():
    found = figures(flipped=(153,))
    assert found["burst_bit_errors"] == 1


@pytest.mark.parametrize("delay, bits", [(0.3, 0), (1.7, 2), (2.9, 3)])
def test_chain_delay_in_whole_bits(delay, bits):
    found = figures(delay=delay, flipped=(20,))
    assert found["burst_delay_bits"] == bits
    assert found["burst_bit_errors"] == 1
    assert found["burst_eye_h_ui"] == pytest.approx(1.0, abs=0.002)


def test_eye_after_the_identical_run():
    # edges inside the first 72 payload bits would be the run's own entry edge only
    found = figures(count=240, identical=72, shift=lambda k, rising: 0.0 if rising else 0.05)
    assert found["burst_bit_errors"] == 0
    assert found["burst_pwd_signed_ui"] == pytest.approx(0.05, abs=0.002)


def test_identical_run_against_plain_prbs7_gives_errors():
    time, value = dout(count=240, identical=72)
    found = burst.payload_figures(time, value, VDD / 2, PAYLOAD, UNIT, 0)
    assert found["burst_bit_errors"] > 40


def test_identical_run_needs_its_127_bits_after_it():
    time, value = dout(count=240, identical=72, end_bits=190)
    with pytest.raises(eye.WaveformError, match="at least 202 needed"):
        burst.payload_figures(time, value, VDD / 2, PAYLOAD, UNIT, 72)


@pytest.mark.parametrize("end_bits", [-10, 100, 128])
def test_short_run_gives_no_figure(end_bits):
    with pytest.raises(eye.WaveformError, match="payload, at least 130 needed"):
        figures(end_bits=end_bits)


def test_run_too_short_at_the_latest_delay():
    # 130.5 bits: at a phase of 0.9 bit the last delay misses the 127th bit
    with pytest.raises(eye.WaveformError, match="126 payload bits at every delay, at least 127 needed"):
        figures(delay=0.4, end_bits=130.5)


def test_run_just_long_enough():
    assert figures(end_bits=132)["burst_bit_errors"] == 0


@pytest.mark.parametrize("after, level, words", [(-5, VDD, "stays high"), (2, 0.0, "stays low")])
def test_stuck_dout_gives_no_figure(after, level, words):
    time, value = dout()
    stuck = np.where(time > PAYLOAD + after * UNIT, level, value)
    with pytest.raises(eye.WaveformError, match=f"does not cross 0.9 V in the payload, it {words}"):
        burst.payload_figures(time, stuck, VDD / 2, PAYLOAD, UNIT)


# command line

def run_cli(*arguments):
    return subprocess.run([sys.executable, str(ROOT / "tools" / "burst.py"), *arguments],
                          capture_output=True, text=True)


def test_cli_prints_the_figures(tmp_path):
    time, value = dout(shift=lambda k, rising: 0.04 if rising else 0.0, flipped=(30,))
    path = tmp_path / "dout.txt"
    np.savetxt(path, np.column_stack([time, value]))
    result = run_cli(str(path), "--payload-ns", "340", "--threshold", "0.9")
    assert result.returncode == 0, result.stderr
    printed = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(printed["burst_pwd_ui"]) == pytest.approx(0.04, abs=0.002)
    assert float(printed["burst_eye_h_ui"]) == pytest.approx(0.96, abs=0.002)
    assert int(printed["burst_bit_errors"]) == 1


def test_missing_waveform_fails(tmp_path):
    result = run_cli(str(tmp_path / "absent.txt"), "--payload-ns", "340", "--threshold", "0.9")
    assert result.returncode != 0
    assert "missing" in result.stderr
    assert "burst_" not in result.stdout


def test_garbled_waveform_fails():
    result = run_cli(str(CASES / "garbled_waveform.txt"), "--payload-ns", "340", "--threshold", "0.9")
    assert result.returncode != 0
    assert "not a row of numbers" in result.stderr
    assert "burst_" not in result.stdout


def test_short_waveform_fails(tmp_path):
    time, value = dout(end_bits=100)
    path = tmp_path / "dout.txt"
    np.savetxt(path, np.column_stack([time, value]))
    result = run_cli(str(path), "--payload-ns", "340", "--threshold", "0.9")
    assert result.returncode != 0
    assert "bits of payload" in result.stderr
    assert "burst_" not in result.stdout


def test_no_threshold_and_no_corner_fails(tmp_path):
    time, value = dout()
    path = tmp_path / "dout.txt"
    np.savetxt(path, np.column_stack([time, value]))
    result = subprocess.run([sys.executable, str(ROOT / "tools" / "burst.py"), str(path), "--payload-ns", "340"],
                            capture_output=True, text=True, env={"PATH": "/usr/bin:/bin"})
    assert result.returncode != 0
    assert "SIGNOFF_VDD" in result.stderr


def test_payload_start_from_a_file(tmp_path):
    time, value = dout(shift=lambda k, rising: 0.04 if rising else 0.0, flipped=(30,))
    path = tmp_path / "dout.txt"
    np.savetxt(path, np.column_stack([time, value]))
    start = tmp_path / "payload_ns.txt"
    start.write_text(f"{PAYLOAD * 1e9:g}\n")
    from_file = run_cli(str(path), "--payload-file", str(start), "--threshold", "0.9")
    given = run_cli(str(path), "--payload-ns", f"{PAYLOAD * 1e9:g}", "--threshold", "0.9")
    assert from_file.returncode == 0, from_file.stderr
    assert from_file.stdout == given.stdout
    assert "burst_bit_errors = 1" in from_file.stdout


def test_missing_payload_file_fails(tmp_path):
    time, value = dout()
    path = tmp_path / "dout.txt"
    np.savetxt(path, np.column_stack([time, value]))
    result = run_cli(str(path), "--payload-file", str(tmp_path / "absent.txt"), "--threshold", "0.9")
    assert result.returncode != 0
    assert "missing" in result.stderr
    assert "burst_" not in result.stdout


def test_garbled_payload_file_fails(tmp_path):
    time, value = dout()
    path = tmp_path / "dout.txt"
    np.savetxt(path, np.column_stack([time, value]))
    result = run_cli(str(path), "--payload-file", str(CASES / "payload_ns_two_numbers.txt"), "--threshold", "0.9")
    assert result.returncode != 0
    assert "exactly one number" in result.stderr
    assert "burst_" not in result.stdout


def test_wake_benches_count_the_sequencer_edges():
    rtl = (ROOT / "logic" / "cpr_wake_seq.sv").read_text()
    bench = (ROOT / "logic" / "tb_cpr_wake_seq.sv").read_text()
    wake_cycles = int(re.search(r"parameter int WAKE_CYCLES = (\d+)", rtl)[1])
    sync_stages = int(re.search(r"localparam int SyncStages = (\d+);", bench)[1])
    stimulus = (ROOT / "benches" / "lib" / "wake_stimulus.sp").read_text()
    assert int(re.search(r"(?m)^\.param ready_edges=(\d+)$", stimulus)[1]) == sync_stages + wake_cycles
    for deck in ("wake.sp", "wake_top.sp", "burst_wake.sp"):
        assert ".include $ROOT/benches/lib/wake_stimulus.sp" in (ROOT / "benches" / deck).read_text()
