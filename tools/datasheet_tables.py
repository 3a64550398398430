#!/usr/bin/env python3
"""Writes the datasheet's electrical and model parameter tables from a sign-off run."""

import argparse
import csv
import math
import re
import sys
import tomllib
from pathlib import Path

# Rows of the sequencer's bench and flow describe the implementation, not the macro's pins.
NOT_ELECTRICAL = {"logic", "flow"}

MODEL_BENCH = "model"

# Parameters of model/cpr_rx.va that the model bench prints at each corner in SI units, with the
# scale and unit of the table.
MODEL_PARAMETERS = [
    ("zt", 1e-3, "kohm", "TIA transimpedance per photodiode"),
    ("f0", 1e-6, "MHz", "TIA natural frequency"),
    ("q", 1, "", "TIA quality factor"),
    ("a_la", 1, "", "limiter small-signal gain"),
    ("v_lim", 1, "V", "limiter output swing"),
    ("f_la", 1e-6, "MHz", "limiter pole"),
    ("v_os", 1e3, "mV", "decision threshold offset"),
    ("f_pf", 1e-6, "MHz", "tracking pre-filter pole"),
    ("v_trk", 1, "V", "tracking OTA saturation level"),
    ("k_trk", 1, "1/s", "tracking integrator gain"),
    ("k_acq", 1, "1/s", "acquisition integrator gain"),
    ("in_white", 1e12, "pA/rtHz", "white input current noise"),
    ("en_white", 1e9, "nV/rtHz", "white input voltage noise"),
    ("cin", 1e12, "pF", "input capacitance of the voltage noise"),
]

# Parameters that the model bench does not take from runs: they stay at their defaults in
# model/cpr_rx.va at every corner, and the table states them once, read from that file.
FIXED_PARAMETERS = [
    ("v_sharp", 1e3, "mV", "decision transition width"),
    ("g_vi", 1e6, "uS", "scale of the correction current; only its products with k_trk and k_acq count"),
]
VA_PARAMETER = re.compile(r"^\s*parameter\s+real\s+(\w+)\s*=\s*([-+0-9.eE]+)\b")

HEADER = ["row", "where", "value", "unit", "netlist"]
PARAMETER_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
SI_PREFIXES = [(1e-15, "f"), (1e-12, "p"), (1e-9, "n"), (1e-6, "u"), (1e-3, "m"), (1.0, "")]


class TableError(Exception):
    pass


def read_config(path, root):
    """A signoff configuration with its included files added up."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"configuration {path} is missing")
    with open(path, "rb") as handle:
        config = tomllib.load(handle)
    merged = {"spec": [], "corner": [], "bench": [], "cell": []}
    include = config.get("include")
    if include:
        included = read_config(Path(root) / include, root)
        for key in merged:
            merged[key] += included[key]
    for key in merged:
        merged[key] += config.get(key, [])
    return merged


def read_values(path, corners):
    """spec/values.csv of a run, as {row: [(corner, conditions, sample, value, netlist)]}."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"values file {path} is missing")
    rows = {}
    with open(path, newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header != HEADER:
            raise TableError(f"{path}: header {header} is not {HEADER}")
        for number, fields in enumerate(reader, 2):
            if len(fields) != len(HEADER):
                raise TableError(f"{path}:{number}: {len(fields)} fields, expected {len(HEADER)}")
            name, where, value, _, netlist = fields
            try:
                value = float(value)
            except ValueError:
                raise TableError(f"{path}:{number}: value {value!r} is not a number") from None
            if not math.isfinite(value):
                raise TableError(f"{path}:{number}: value {value} is not finite")
            corner, conditions, sample = parse_where(where, corners, f"{path}:{number}")
            rows.setdefault(name, []).append((corner, conditions, sample, value, netlist))
    if not rows:
        raise TableError(f"{path} holds no figures")
    return rows


def parse_where(where, corners, place):
    words = where.split()
    if not words or words[0] not in corners:
        raise TableError(f"{place}: {where!r} does not start with a corner of the configuration")
    conditions = []
    sample = None
    rest = words[1:]
    while rest:
        word = rest.pop(0)
        if word == "sample" and rest and rest[0].isdigit():
            sample = int(rest.pop(0))
        elif "=" in word:
            key, value = word.split("=", 1)
            conditions.append((key, value))
        else:
            raise TableError(f"{place}: cannot read {word!r} in {where!r}")
    return words[0], tuple(conditions), sample


def si(text):
    """1e-05 as 10u, for the light and other bench parameters."""
    try:
        value = float(text)
    except ValueError:
        return text
    if value == 0:
        return "0"
    for scale, prefix in reversed(SI_PREFIXES):
        if abs(value) >= scale * 0.999:
            return f"{value / scale:g}{prefix}"
    return f"{value:g}"


def margin(value, low, high):
    """Distance to the nearer limit, negative when the value misses it."""
    distances = []
    if low is not None:
        distances.append(value - low)
    if high is not None:
        distances.append(high - value)
    return min(distances)


def worst(entries, low, high):
    """The entry that lies nearest to its limit or furthest beyond it; the first one on a tie."""
    if not entries:
        return None
    best = entries[0]
    for entry in entries[1:]:
        if margin(entry[3], low, high) < margin(best[3], low, high):
            best = entry
    return best


def number(value):
    return f"{value:.4g}"


def describe(entry, varying, with_corner=True):
    corner, conditions, sample, value, _ = entry
    words = [corner] if with_corner else []
    words += [f"{key}={si(val)}" for key, val in conditions if key in varying]
    if sample is not None:
        words.append(f"sample {sample}")
    return f"{number(value)} ({', '.join(words)})" if words else number(value)


def escape(text):
    """Text for a table cell, with reStructuredText's markup characters taken literally."""
    text = re.sub(r"([\\*|`])", r"\\\1", text)
    return "\\" + text if text.startswith("-") else text


def limit_text(spec):
    parts = []
    if "min" in spec:
        parts.append(f"at least {spec['min']:g}")
    if "max" in spec:
        parts.append(f"at most {spec['max']:g}")
    text = ", ".join(parts)
    return text + " (stretch)" if spec.get("stretch") else text


def source_text(bench, netlists, drawn):
    if bench == MODEL_BENCH:
        return "model"
    if netlists == {"layout"}:
        return "extracted layout"
    if netlists == {"schematic"}:
        return "extracted core" if drawn else "schematic"
    raise TableError(f"bench {bench}: netlist kinds {sorted(netlists)} are not one of layout or schematic")


def row_cells(spec, entries, drawn):
    low, high = spec.get("min"), spec.get("max")
    corner_entries = [e for e in entries if e[2] is None]
    sample_entries = [e for e in entries if e[2] is not None]
    keys = {}
    for _, conditions, _, _, _ in entries:
        for key, value in conditions:
            keys.setdefault(key, set()).add(value)
    varying = {key for key, values in keys.items() if len(values) > 1}
    typical = worst([e for e in corner_entries if e[0] == "tt"], low, high)
    spread = worst(corner_entries, low, high)
    mismatch = worst(sample_entries, low, high)
    bench = spec["figure"].split(".")[0]
    return [
        describe(typical, varying, with_corner=False) if typical else "",
        describe(spread, varying) if spread else "",
        describe(mismatch, varying, with_corner=False) if mismatch else "",
        source_text(bench, {e[4] for e in entries}, drawn),
    ]


def list_table(title, header, rows, widths):
    lines = [f".. list-table:: {title}", "   :header-rows: 1", f"   :widths: {' '.join(map(str, widths))}", ""]
    for cells in [header] + rows:
        for index, cell in enumerate(cells):
            lines.append(f"   {'*' if index == 0 else ' '} - {cell}" if cell else f"   {'*' if index == 0 else ' '} -")
    return lines + [""]


def electrical_rows(config, values, model_ran, drawn):
    benches = {bench["name"] for bench in config["bench"]}
    rows = []
    for spec in config["spec"]:
        bench = spec["figure"].split(".")[0]
        if bench in NOT_ELECTRICAL:
            continue
        description = f"{escape(spec.get('about', spec['name']))} (``{spec['name']}``)"
        unit = spec.get("unit", "")
        if bench == MODEL_BENCH and not model_ran:
            rows.append([description, limit_text(spec), "not run", "not run", "", unit, "model"])
            continue
        if bench not in benches:
            raise TableError(f"row {spec['name']}: bench {bench} is not in the configuration")
        if spec["name"] not in values:
            raise TableError(f"row {spec['name']}: no figure in the run's values")
        typical, spread, mismatch, source = row_cells(spec, values[spec["name"]], drawn)
        rows.append([description, limit_text(spec), typical, spread, mismatch, unit, source])
    return rows


def read_parameters(path):
    path = Path(path)
    if not path.is_file():
        raise TableError(f"model run log {path} is missing")
    found = {}
    for line in path.read_text(errors="replace").splitlines():
        match = PARAMETER_LINE.match(line)
        if not match:
            continue
        try:
            found[match.group(1)] = float(match.group(2))
        except ValueError:
            continue
    return found


def model_log(run, corner):
    """The model bench's printout at a corner: command.log for a command bench, run.log for a deck."""
    folder = Path(run) / "spec" / MODEL_BENCH / corner
    for name in ("command.log", "run.log"):
        if (folder / name).is_file():
            return folder / name
    raise TableError(f"{folder} holds neither command.log nor run.log of the model bench")


def parameter_rows(run, corners):
    columns = {}
    for corner in corners:
        log = model_log(run, corner)
        found = read_parameters(log)
        missing = [name for name, _, _, _ in MODEL_PARAMETERS if name not in found]
        if missing:
            raise TableError(f"{log}: no value for {', '.join(missing)}")
        columns[corner] = found
    return [[f"{meaning} (``{name}``)", unit] + [number(columns[corner][name] * scale) for corner in corners]
            for name, scale, unit, meaning in MODEL_PARAMETERS]


def fixed_parameters(model):
    """The defaults of FIXED_PARAMETERS in the model's source, as one sentence."""
    model = Path(model)
    if not model.is_file():
        raise TableError(f"model source {model} is missing")
    found = {}
    for line in model.read_text().splitlines():
        match = VA_PARAMETER.match(line)
        if match:
            found[match.group(1)] = float(match.group(2))
    missing = [name for name, _, _, _ in FIXED_PARAMETERS if name not in found]
    if missing:
        raise TableError(f"{model}: no default for {', '.join(missing)}")
    parts = [f"``{name}`` = {number(found[name] * scale)} {unit} ({meaning})"
             for name, scale, unit, meaning in FIXED_PARAMETERS]
    return f"Fixed at every corner, the defaults of ``{model.name}``: " + "; ".join(parts) + "."


def tables(args):
    receiver = read_config(args.config, args.root)
    core = read_config(args.core_config, args.root)
    corners = [corner["name"] for corner in receiver["corner"]]
    core_corners = [corner["name"] for corner in core["corner"]]
    drawn = [cell["name"] for cell in receiver["cell"] if "layout" in cell]
    model_ran = any(bench["name"] == MODEL_BENCH for bench in receiver["bench"])

    values = read_values(Path(args.receiver_run) / "spec" / "values.csv", corners)
    core_values = read_values(Path(args.core_run) / "spec" / "values.csv", core_corners)

    lines = [
        f"These tables were generated by ``tools/datasheet_tables.py`` from {args.run}"
        f" (``{args.receiver_run.rstrip('/').split('build/', 1)[-1]}`` and"
        f" ``{args.core_run.rstrip('/').split('build/', 1)[-1]}`` under ``build/``).",
        "",
    ]
    header = ["Row", "Limit", "Typical (tt)", "Worst corner", "Mismatch worst", "Unit", "Source"]
    rows = electrical_rows(receiver, values, model_ran, drawn)
    lines += list_table("Electrical characteristics", header, rows, [34, 10, 12, 16, 12, 6, 10])
    if drawn:
        lines += [f"Source \"extracted core\": {', '.join(drawn)} from its extracted layout, every other "
                  "block from its schematic with estimated wire loads. Mismatch samples are taken at tt.", ""]
    if not model_ran:
        lines += ["The model bench did not run in this run (the configuration has no bench named "
                  f"``{MODEL_BENCH}``), so the model rows hold no figure.", ""]

    core_rows = electrical_rows(core, core_values, False, [])
    lines += list_table("TIA core alone", header, core_rows, [34, 10, 12, 16, 12, 6, 10])

    if model_ran:
        lines += list_table("Model parameters per corner", ["Parameter", "Unit"] + corners,
                            parameter_rows(args.receiver_run, corners), [40, 10] + [10] * len(corners))
        lines += [fixed_parameters(args.model), ""]
    else:
        lines += ["Model parameters: not given, because the model bench did not run in this run.", ""]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--receiver-run", required=True, help="run folder of signoff/receiver.toml")
    parser.add_argument("--core-run", required=True, help="run folder of signoff/tia_core.toml")
    parser.add_argument("--run", required=True, help="names the run, for example 'the sign-off run of commit abc1234'")
    parser.add_argument("--config", default="signoff/receiver.toml")
    parser.add_argument("--core-config", default="signoff/tia_core.toml")
    parser.add_argument("--model", default="model/cpr_rx.va", help="the model's source, for its fixed parameters")
    parser.add_argument("--root", default=".", help="the project's root, for included files")
    parser.add_argument("-o", "--output", required=True)
    args = parser.parse_args(argv)
    try:
        text = tables(args)
    except (TableError, tomllib.TOMLDecodeError, KeyError) as error:
        sys.exit(f"datasheet_tables: {error}")
    Path(args.output).write_text(text)


if __name__ == "__main__":
    main()
