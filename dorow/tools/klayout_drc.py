"""KLayout DRC with the kit's deck (sky130A_mr.drc), and the placement contexts as GDS.

The deck checks nothing unless feol/beol/offgrid are switched on, exits 0 with violations,
and resolves a relative report path against the GDS folder (RECIPES 'KLayout DRC'): so all
paths are absolute and the verdict is the number of <item> elements in the .lyrdb.
"""
import time
import xml.etree.ElementTree as ET
from pathlib import Path

from ..errors import DorowError
from ..paths import kit_file, tool
from . import run_tool
from .results import DrcResult

DECK = ("libs.tech", "klayout", "drc", "sky130A_mr.drc")
DECK_SWITCHES = {"feol": 1, "beol": 1, "offgrid": 1, "seal": 0, "floating_met": 0}


def drc(gds, top_cell, run_dir, threads=1):
    """Run the kit deck on `top_cell` of `gds`; report in run_dir/<top_cell>.lyrdb."""
    klayout = tool("klayout")
    deck = kit_file(*DECK)
    gds = Path(gds).resolve()
    run_dir = Path(run_dir).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    report = run_dir / f"{top_cell}.lyrdb"
    report.unlink(missing_ok=True)
    cmd = [klayout, "-b", "-r", str(deck), "-rd", f"input={gds}", "-rd", f"top_cell={top_cell}",
           "-rd", f"report={report}", "-rd", f"thr={threads}"]
    for k, v in DECK_SWITCHES.items():
        cmd += ["-rd", f"{k}={v}"]
    start = time.monotonic()
    proc = run_tool(cmd, run_dir, f"{top_cell}.klayout.log")
    if proc.returncode or not report.is_file():
        raise DorowError(f"klayout DRC of {gds}:{top_cell} failed (exit {proc.returncode}): {proc.stderr[-500:]}")
    result = parse_lyrdb(report)
    result.seconds = time.monotonic() - start
    return result


def parse_lyrdb(report):
    """Count the <item>s of a KLayout report database, by category; boxes are (category, shape text)."""
    root = ET.parse(report).getroot()
    by_rule, boxes = {}, []
    for item in root.iter("item"):
        cat = (item.findtext("category") or "").strip().strip("'")
        by_rule[cat] = by_rule.get(cat, 0) + 1
        values = item.find("values")
        shape = " ".join((v.text or "").strip() for v in values) if values is not None else ""
        boxes.append((cat, shape))
    return DrcResult(count=sum(by_rule.values()), by_rule=by_rule, boxes=boxes, report=Path(report))


def build_context(cell_gds, cell, context, out_gds, tap_cell="dorow_tap_1", tap_gds=None, mag_dirs=None):
    """Write `out_gds` with top cell `<cell>__<context>` placing the cell GDS as Magic's
    contexts do (dorow.tools.magic.placements): alone | tapped | array. Returns the top name.

    Cell sizes come from the .mag FIXED_BBOX (mag_dirs) so both tools place identically.
    """
    import klayout.db as kdb

    from . import magic

    layout = kdb.Layout()
    for path in dict.fromkeys(p for p in (cell_gds, tap_gds) if p):
        layout.read(str(path))
    top_name = f"{cell}__{context}"
    top = layout.create_cell(top_name)
    unit_um = 0.005  # .mag units (magscale 1 2)
    for child, x, y, mirror in magic.placements(mag_dirs, cell, context, tap_cell):
        ci = layout.cell(child)
        if ci is None:
            raise DorowError(f"{child} not in {cell_gds} / {tap_gds}")
        if mirror:  # KLayout's mirror flag is about the x axis, as Magic's `transform 1 0 x 0 -1 y`
            _, h = magic.bbox_units(mag_dirs, child)
            trans = kdb.DCplxTrans(1, 0, True, x * unit_um, (y + h) * unit_um)
        else:
            trans = kdb.DCplxTrans(1, 0, False, x * unit_um, y * unit_um)
        top.insert(kdb.DCellInstArray(ci.cell_index(), trans))
    out_gds = Path(out_gds).resolve()
    out_gds.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(out_gds))
    return top_name
