"""netgen LVS with the kit's setup (RECIPES 'netgen LVS').

Pass only if the report says "Circuits match uniquely." and has no "Property errors were
found." (a W mismatch still prints "match uniquely").
"""
import re
import time
from pathlib import Path

from ..errors import DorowError
from ..paths import kit_file, tool
from . import run_tool
from .results import LvsResult

SETUP = ("libs.tech", "netgen", "sky130A_setup.tcl")
MATCH = "Circuits match uniquely."
PROPERTY_ERRORS = "Property errors were found."


def lvs(layout_spice, layout_cell, schematic_spice, schematic_cell, run_dir):
    """Compare `layout_cell` of the extracted netlist with `schematic_cell` of the schematic."""
    netgen = tool("netgen")
    setup = kit_file(*SETUP)
    run_dir = Path(run_dir).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    report = run_dir / f"lvs_{layout_cell}.txt"
    report.unlink(missing_ok=True)
    cmd = [netgen, "-batch", "lvs", f"{Path(layout_spice).resolve()} {layout_cell}",
           f"{Path(schematic_spice).resolve()} {schematic_cell}", str(setup), str(report), "-json"]
    start = time.monotonic()
    proc = run_tool(cmd, run_dir, f"lvs_{layout_cell}.log")
    if not report.is_file():
        raise DorowError(f"netgen wrote no report {report} (exit {proc.returncode}): {proc.stdout[-500:]}")
    return parse(report, time.monotonic() - start)


def parse(report, seconds=0.0):
    """The verdict of a netgen report: a match only if there is a final result, every final
    result says "Circuits match uniquely." and no property error was found. The summary names the
    final results and each property difference netgen lists (e.g. "w circuit1: 0.65 circuit2:
    0.65975 (delta=1.49%, cutoff=1%)")."""
    text = Path(report).read_text(errors="replace")
    lines = text.splitlines()
    final = [ln.strip() for ln in lines if ln.startswith("Final result")]
    matched = bool(final) and all(MATCH in ln for ln in final)
    prop = PROPERTY_ERRORS in text
    deltas = [" ".join(ln.split()) for ln in lines if "delta=" in ln and "cutoff=" in ln]
    summary = "\n".join(final + ([PROPERTY_ERRORS] if prop else []) + deltas) or "no final result"
    return LvsResult(match=matched and not prop, property_errors=prop, report=Path(report),
                     summary=summary, seconds=seconds)


def w_tolerance(device, setup=None):
    """(W tolerance as a fraction, "file:line") the kit's netgen setup states for `device`: the
    `property "-circuit1 $dev" tolerance {w X} ...` line of the `foreach dev $devices` block
    whose device list names it (sky130A_setup.tcl)."""
    setup = Path(setup or kit_file(*SETUP))
    devices = []
    for n, line in enumerate(setup.read_text().splitlines(), 1):
        t = line.strip()
        if t.startswith("set devices"):
            devices = []
        elif t.startswith("lappend devices"):
            devices += t.split()[2:]
        elif device in devices and "tolerance" in t and "-circuit1" in t:
            m = re.search(r"\{w ([0-9.eE+-]+)\}", t)
            if m:
                return float(m.group(1)), f"{setup}:{n}"
    raise DorowError(f"{setup}: no W tolerance stated for {device}")
