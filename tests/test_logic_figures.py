import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "logic"))
import figures  # noqa: E402

CASES = ROOT / "tests" / "cases"


def case(name):
    return str(CASES / name)


# bench logs
def test_bench_sums_views_in_both_orders():
    five, two = case("logic_bench_rtl_five.log"), case("logic_bench_netlist_two.log")
    assert figures.bench_failures([five, two])[0] == 7
    assert figures.bench_failures([two, five])[0] == 7


def test_bench_passing_view_adds_nothing():
    assert figures.bench_failures([case("logic_bench_rtl_pass.log"), case("logic_bench_netlist_two.log")])[0] == 2


@pytest.mark.parametrize(
    "logs",
    [
        ["logic_bench_truncated.log"],
        ["logic_bench_no_checks.log"],
        ["logic_bench_timed_out.log"],
        ["logic_bench_rtl_pass.log", "logic_bench_rtl_five.log"],
        ["missing.log"],
        [],
    ],
)
def test_bench_refuses_unfinished_or_repeated_logs(logs):
    with pytest.raises(figures.FigureError):
        figures.bench_failures([case(name) for name in logs])


def test_bench_command_prints_sum():
    result = subprocess.run(
        [sys.executable, str(ROOT / "logic" / "figures.py"), "bench", case("logic_bench_rtl_five.log"),
         case("logic_bench_netlist_two.log")],
        capture_output=True, text=True)
    assert result.returncode == 0
    assert "failures = 7" in result.stdout.splitlines()


def test_bench_command_fails_on_truncated_log():
    result = subprocess.run(
        [sys.executable, str(ROOT / "logic" / "figures.py"), "bench", case("logic_bench_truncated.log")],
        capture_output=True, text=True)
    assert result.returncode != 0
    assert "failures" not in result.stdout


# flow timing
def test_slack_worst_over_corners():
    setup, hold = figures.worst_slacks(Path(case("flow_timing.txt")).read_text())
    assert setup == pytest.approx(12.0274)
    assert hold == pytest.approx(0.1029)


def test_slack_negative_in_either_corner_order():
    text = Path(case("flow_timing_negative.txt")).read_text()
    assert figures.worst_slacks(text) == (pytest.approx(-1.25), pytest.approx(-0.0412))
    sections = text.split("\n\n")
    reordered = "\n\n".join(sections[2:] + sections[:2])
    assert figures.worst_slacks(reordered) == (pytest.approx(-1.25), pytest.approx(-0.0412))


@pytest.mark.parametrize("name", ["flow_timing_no_fast.txt", "flow_timing_garbled.txt"])
def test_slack_refuses_missing_corner_or_garbled_row(name):
    with pytest.raises(figures.FigureError):
        figures.worst_slacks(Path(case(name)).read_text())


# routed violations
def test_route_counts_markers_and_antennas():
    assert figures.route_violations(case("flow_route_drc_two.rpt"), case("flow_route_metrics_two.json"),
                                    case("flow_route_antenna_one.log")) == 3


def test_route_refuses_disagreeing_metrics():
    with pytest.raises(figures.FigureError):
        figures.route_violations(case("flow_route_drc_two.rpt"), case("flow_route_metrics_zero.json"),
                                 case("flow_route_antenna_one.log"))


def test_route_refuses_log_without_antenna_check():
    with pytest.raises(figures.FigureError):
        figures.route_violations(case("flow_route_drc_two.rpt"), case("flow_route_metrics_two.json"),
                                 case("flow_route_no_antenna.log"))


def test_route_refuses_missing_metrics():
    with pytest.raises(figures.FigureError):
        figures.route_violations(case("flow_route_drc_two.rpt"), case("missing.json"),
                                 case("flow_route_antenna_one.log"))
