"""Corner headers and an ngspice runner for the sizing scripts."""

import csv
import os
import subprocess
import tempfile
from pathlib import Path

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
COMBINED = PDK_ROOT / "sky130A" / "libs.tech" / "combined"

RESCAP = {"typical": "res_typical__cap_typical", "high": "res_high__cap_high", "low": "res_low__cap_low"}


def header(process="tt", temp=27, res="typical"):
    """Model lines for one corner, in the same order that the sign-off decks use."""
    resfile = {"typical": "nom", "high": "high", "low": "low"}[res]
    capfile = resfile
    if not COMBINED.is_dir():
        raise FileNotFoundError(f"SKY130 models not found under {COMBINED}")
    lines = [
        ".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1",
        f".include {COMBINED}/continuous/parameters_fet_{process}.spice",
        f".include {COMBINED}/continuous/parameters_res_{resfile}.spice",
        f".include {COMBINED}/continuous/parameters_cap_{capfile}.spice",
    ]
    for name in ("models_global", "models_fet", "models_bjt", "models_diodes", "models_resistors", "models_capacitors"):
        lines.append(f".include {COMBINED}/continuous/{name}.spice")
    lines += [
        f".include {COMBINED}/corners/{process}.spice",
        f".include {COMBINED}/corners/{process}/specialized_cells.spice",
        f".include {COMBINED}/rescap/{RESCAP[res]}.spice",
        f".include {COMBINED}/rescap/{RESCAP[res]}__lin.spice",
        f".temp {temp}",
    ]
    return "\n".join(lines) + "\n"


def run(deck, timeout=600):
    """Run one deck in batch mode and return its log; raise when ngspice fails."""
    with tempfile.TemporaryDirectory(prefix="cpr_sizing_") as work:
        path = Path(work) / "deck.sp"
        path.write_text(deck)
        (Path(work) / ".spiceinit").write_text("set ngbehavior=hsa\nset num_threads=1\nset skywaterpdk\n")
        result = subprocess.run(["ngspice", "-b", str(path)], cwd=work, capture_output=True,
                                text=True, timeout=timeout)
        log = result.stdout + result.stderr
        errors = [line for line in log.splitlines() if line.startswith("Error")]
        if result.returncode != 0 or errors:
            raise RuntimeError(f"ngspice failed:\n{log[-3000:]}")
        return log, {p.name: p.read_text() for p in Path(work).iterdir() if p.suffix == ".txt"}


def write_table(name, rows):
    """Write rows of equal keys as a CSV table and say so."""
    with open(name, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)
    print(f"wrote {name}")
