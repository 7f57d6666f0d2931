"""Rung 3: the source cells on hd272 (SPEC R3.4, R3.5, R9), drawn by cells/draw_cells.py and
signed off (tests/cellchecks.py: Magic full-style DRC and the kit's KLayout deck between taps
and in an abutment array, netgen LVS against the hand-written CDL). Planted faults on copies
must be caught (R9).
"""
import importlib.util
import shutil
import subprocess
import sys

import pytest

from cellchecks import *  # noqa: F401,F403  (the per-cell checks, for this rung's template)
from dorow import cells, magfile
from dorow.paths import CELLS, REPO, run_dir
from dorow.tools import klayout_drc, magic, netgen

TEMPLATE = "hd272"
MAG_DIRS = [CELLS / "hd272"]
TAP = "dorow_tap_1"


@pytest.fixture(scope="module")
def template_name():
    return TEMPLATE


def _klayout(cell_gds, cell, context, tap_gds, mag_dirs, rd):
    out = rd / f"{cell}__{context}.gds"
    top = klayout_drc.build_context(cell_gds, cell, context, out, tap_cell=TAP, tap_gds=tap_gds, mag_dirs=mag_dirs)
    return klayout_drc.drc(out, top, rd)


def _draw_module():
    spec = importlib.util.spec_from_file_location("draw_cells", CELLS / "draw_cells.py")
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


def test_drawing_reproduces_committed_mag():
    proc = subprocess.run([sys.executable, str(CELLS / "draw_cells.py"), "--check"], cwd=REPO,
                          env={"PYTHONPATH": str(REPO), "PATH": "/usr/bin:/bin"}, capture_output=True, text=True)
    assert proc.returncode == 0, proc.stdout + proc.stderr
    for c in cells.load():
        assert c.source_mag.is_file(), f"{c.source_mag} missing"



def _copy_with(cell_name, rd, edit):
    """A copy of a source cell in rd/mag, changed by edit(MagCell) -> list of rects."""
    src = magfile.read(MAG_DIRS[0] / f"{cell_name}.mag")
    src.rects = edit(src.rects)
    out = rd / "mag"
    if out.exists():
        shutil.rmtree(out)
    out.mkdir(parents=True)
    (out / f"{cell_name}.mag").write_text(magfile.format_mag(src))
    return out


def test_planted_lvs_fault_polycont_removed(planted):
    """The inverter's only poly contact (A to the gate) removed: A no longer drives the gate."""
    rd = run_dir("cells-test03-fault-lvs")
    cell = cells.by_name("dorow_inv_1")

    def edit(rects):
        contacts = [r for r in rects if r.layer == "polycont"]
        assert len(contacts) == 1
        return [magfile.Rect("poly", r.x1, r.y1, r.x2, r.y2) if r.layer == "polycont" else r for r in rects]

    copy = _copy_with(cell.name, rd, edit)
    spice = magic.extract_lvs([copy], cell.name, rd)
    r = netgen.lvs(spice, cell.name, cell.cdl, cell.name, rd)
    assert planted("hd272 inverter's only poly contact removed", "netgen LVS", not r.match), r.summary


def test_planted_drc_fault_li_spacing(planted):
    """The inverter's A li1 pad widened 55 nm toward the Y column: li.3 spacing 0.125 < 0.17."""
    rd = run_dir("cells-test03-fault-drc")
    name = "dorow_inv_1"
    draw = _draw_module()

    def edit(rects):
        pad = [r for r in rects if r.layer in ("locali", "polycont") and r.x2 == 425]
        assert pad, "A pad not found"
        y1, y2 = min(r.y1 for r in pad), max(r.y2 for r in pad)
        return draw.paint(rects, "locali", 425, y1, 480, y2)

    copy = _copy_with(name, rd, edit)
    mag_dirs = [copy, *MAG_DIRS]
    m = magic.drc(mag_dirs, name, rd, "tapped", tap_cell=TAP)
    assert planted("hd272 li1 spacing cut to 0.125 um", "Magic DRC", m.count > 0 and "li.3" in m.by_rule), m.by_rule
    cell_gds = magic.write_gds([copy], name, rd / f"{name}.gds", rd)
    tap_gds = magic.write_gds(MAG_DIRS, TAP, rd / f"{TAP}.gds", rd)
    k = _klayout(cell_gds, name, "tapped", tap_gds, mag_dirs, rd)
    assert planted("hd272 li1 spacing cut to 0.125 um", "KLayout DRC", k.count > 0 and "li.3" in k.by_rule), k.by_rule
