"""KLayout DRC with the kit's deck (sky130A_mr.drc), and the placement contexts as GDS.

The deck checks nothing unless feol/beol/offgrid are switched on, exits 0 with violations,
and resolves a relative report path against the GDS folder (RECIPES 'KLayout DRC'): so all
paths are absolute and the verdict is the number of <item> elements in the .lyrdb.

One kit rule neither kit tool checks on standard cells is added to the same verdict: hvtp.4,
"Min. spacing between pFET and HVTP" (sky130A.tech, 0.36 um between an hvt and a non-hvt
p-gate). Magic's tech writes it for pfethvt but not for the standard-cell device scpfethvt,
and the KLayout deck has no hvtp.4, so an hvt cell's gate too close to a non-hvt neighbour's
gate would pass both. hvtp_check() applies it to the GDS (HVTP as written, mask hints
included), with the value read from the kit's tech file, and reports it as category 'hvtp.4'.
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


HVTP4 = "hvtp.4"
GDS_LAYERS = {"diff": (65, 20), "poly": (66, 20), "nwell": (64, 20), "hvtp": (78, 44)}


def hvtp_check(gds, top_cell, value_um=None):
    """hvtp.4 on the GDS: hvt p-gates (poly over diffusion in nwell, under HVTP) at least the kit's
    hvtp.4 (sky130A.tech) from non-hvt p-gates (the same outside HVTP), Euclidean.
    Returns [(category, shape text)] of the violations."""
    import klayout.db as kdb

    from ..template import deck_minima, kit_decks
    if value_um is None:
        value_um = deck_minima(*kit_decks())[HVTP4]
    layout = kdb.Layout()
    layout.read(str(gds))
    top = layout.cell(top_cell)
    if top is None:
        raise DorowError(f"{gds}: no cell {top_cell}")

    def region(name):
        idx = layout.find_layer(*GDS_LAYERS[name])
        return kdb.Region() if idx is None else kdb.Region(top.begin_shapes_rec(idx)).merged()

    pgate = region("poly") & region("diff") & region("nwell")
    hvtp = region("hvtp")
    hvt, std = pgate & hvtp, pgate - hvtp
    d = int(round(value_um / layout.dbu))
    pairs = hvt.separation_check(std, d, False, kdb.Metrics.Euclidian)
    return [(HVTP4, str(ep.to_dtype(layout.dbu))) for ep in pairs.each()]


def drc(gds, top_cell, run_dir, threads=1):
    """Run the kit deck on `top_cell` of `gds`; report in run_dir/<top_cell>.lyrdb.
    hvtp.4 (see the module note) is added to the result as category 'hvtp.4'."""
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
    extra = hvtp_check(gds, top_cell)
    if extra:
        result.by_rule[HVTP4] = result.by_rule.get(HVTP4, 0) + len(extra)
        result.boxes += extra
        result.count += len(extra)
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


def build_context(cell_gds, cell, context, out_gds, tap_cell="dorow_tap_1", tap_gds=None, mag_dirs=None,
                  others=None, gds_dirs=()):
    """Write `out_gds` with top cell `<cell>__<context>` placing the cell GDS as Magic's
    contexts do (dorow.tools.magic.placements): alone | tapped | array. Returns the top name.

    Cell sizes come from the .mag FIXED_BBOX (mag_dirs) so both tools place identically. The
    neighbour cells' GDS are looked up as <name>.gds beside cell_gds and tap_gds and in
    `gds_dirs` (a library's gds folder holds them all); one not found there is written afresh
    from its .mag (mag_dirs) into <out_gds folder>/neighbours/, never reused from an earlier run.
    """
    import klayout.db as kdb

    from . import magic

    out_gds = Path(out_gds).resolve()
    out_gds.parent.mkdir(parents=True, exist_ok=True)
    places = magic.placements(mag_dirs, cell, context, tap_cell, others)
    files = {cell: Path(cell_gds)}
    if tap_gds:
        files[tap_cell] = Path(tap_gds)
    search = [Path(cell_gds).parent] + ([Path(tap_gds).parent] if tap_gds else []) + [Path(d) for d in gds_dirs]
    for child in dict.fromkeys(c for c, *_ in places):
        if child in files:
            continue
        found = next((d / f"{child}.gds" for d in search if (d / f"{child}.gds").is_file()), None)
        if found is None:
            fresh = out_gds.parent / "neighbours"
            found = magic.write_gds(mag_dirs, child, fresh / f"{child}.gds", fresh / "run")
        files[child] = found
    layout = kdb.Layout()
    for path in dict.fromkeys(files.values()):
        layout.read(str(path))
    top_name = f"{cell}__{context}"
    top = layout.create_cell(top_name)
    unit_um = 0.005  # .mag units (magscale 1 2)
    for child, x, y, mirror in places:
        ci = layout.cell(child)
        if ci is None:
            raise DorowError(f"{child} not in {', '.join(str(p) for p in files.values())}")
        if mirror:  # KLayout's mirror flag is about the x axis, as Magic's `transform 1 0 x 0 -1 y`
            _, h = magic.bbox_units(mag_dirs, child)
            trans = kdb.DCplxTrans(1, 0, True, x * unit_um, (y + h) * unit_um)
        else:
            trans = kdb.DCplxTrans(1, 0, False, x * unit_um, y * unit_um)
        top.insert(kdb.DCellInstArray(ci.cell_index(), trans))
    layout.write(str(out_gds))
    return top_name
