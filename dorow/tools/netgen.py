"""netgen LVS with the kit's setup (RECIPES 'netgen LVS').

Pass only if the report says "Circuits match uniquely." and has no "Property errors were
found." (a W mismatch still prints "match uniquely").
"""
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
    text = Path(report).read_text(errors="replace")
    final = [ln.strip() for ln in text.splitlines() if ln.startswith("Final result")]
    matched = any(MATCH in ln for ln in final)
    prop = PROPERTY_ERRORS in text
    summary = "\n".join(final + ([PROPERTY_ERRORS] if prop else [])) or "no final result"
    return LvsResult(match=matched and not prop, property_errors=prop, report=Path(report),
                     summary=summary, seconds=seconds)
