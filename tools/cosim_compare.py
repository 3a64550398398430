#!/usr/bin/env python3
"""The sequencer's control edges counted in CLK edges, and the eye after READY, in two wake runs."""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import eye  # noqa: E402

CONTROLS = ["acq", "fast", "slow", "ready"]
EYE_TOLERANCE_UI = 0.02

WaveformError = eye.WaveformError


def control_edges(time, waves, threshold):
    """Every edge of each control as (direction, CLK edge), where CLK edge counts CLK rising edges up to it.

    The controls change a fraction of a clock after the edge that moves them, so the count of
    rising CLK crossings before a control's crossing names that edge.
    """
    clock = [t for t, direction in eye.crossings(time, waves["clk"], threshold) if direction > 0]
    if len(clock) < 2:
        raise WaveformError("CLK has fewer than two rising edges")
    edges = {}
    for name in CONTROLS:
        edges[name] = [(direction, sum(1 for c in clock if c < t))
                       for t, direction in eye.crossings(time, waves[name], threshold)]
    return edges


def mismatches(first, second):
    """Edges of each control that are not the same edge, in the same direction, on the same CLK edge in both runs."""
    found = {}
    for name in CONTROLS:
        a, b = first[name], second[name]
        found[name] = sum(x != y for x, y in zip(a, b)) + abs(len(a) - len(b))
    return found


def load_run(folder, threshold):
    folder = Path(folder)
    time, waves = eye.load(folder / "controls.txt", ["clk", *CONTROLS])
    edges = control_edges(time, waves, threshold)
    figures = eye.wake_figures(folder / "wake.txt", 2.5e-9, threshold)
    return edges, figures


def compare(reference, other, threshold):
    """Figures of two runs' folders, each holding controls.txt and wake.txt."""
    edges_reference, eye_reference = load_run(reference, threshold)
    edges_other, eye_other = load_run(other, threshold)
    if not any(edges_reference.values()):
        raise WaveformError(f"{reference}: no control changes")
    missed = mismatches(edges_reference, edges_other)
    figures = {"edges": sum(len(edges) for edges in edges_reference.values()),
               "edge_mismatches": sum(missed.values())}
    for name in ("wake_eye_h_ui", "wake_pwd_ui"):
        figures[f"{name}_reference"] = eye_reference[name]
        figures[f"{name}_other"] = eye_other[name]
        figures[f"{name}_difference"] = abs(eye_other[name] - eye_reference[name])
    figures["bit_errors_reference"] = eye_reference["bit_errors"]
    figures["bit_errors_other"] = eye_other["bit_errors"]
    return figures, edges_reference, edges_other


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("reference", help="run folder of cpr_top with the sequencer on transistors")
    parser.add_argument("other", help="run folder of the co-simulated sequencer")
    parser.add_argument("--threshold", type=float, default=None, help="default: half the supply in SIGNOFF_VDD")
    args = parser.parse_args()
    threshold = args.threshold
    if threshold is None:
        threshold = eye.corner_supply("cosim_compare", "--threshold") / 2
    try:
        figures, edges_reference, edges_other = compare(args.reference, args.other, threshold)
    except WaveformError as error:
        sys.exit(f"cosim_compare: {error}")
    for name in CONTROLS:
        shown = " ".join(f"{'+' if d > 0 else '-'}{k}" for d, k in edges_reference[name])
        other = " ".join(f"{'+' if d > 0 else '-'}{k}" for d, k in edges_other[name])
        print(f"{name}: {shown} | {other}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    agree = figures["edge_mismatches"] == 0 and all(
        figures[f"{name}_difference"] <= EYE_TOLERANCE_UI for name in ("wake_eye_h_ui", "wake_pwd_ui"))
    if not agree:
        sys.exit("cosim_compare: the runs disagree")


if __name__ == "__main__":
    main()
