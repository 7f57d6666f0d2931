"""Source cells on hd272 (SPEC R3.4, R3.5, R9): drawn by cells/draw_cells.py, signed off with
Magic full-style DRC and the kit's KLayout deck (between taps and in an abutment array), and
netgen LVS against the hand-written CDL. Planted faults on copies must be caught (R9).
"""
import importlib.util
import shutil
import subprocess
import sys

import pytest

from dorow import cells, magfile
from dorow.errors import NoKitError
from dorow.paths import CELLS, REPO, pdk_root, run_dir, tool
from dorow.tools import klayout_drc, magic, netgen

CELL_TABLE = cells.load()
MAG_DIRS = [CELLS / "hd272"]
TAP = "dorow_tap_1"
SIGNOFF_CONTEXTS = ("tapped", "array")
# A lone cell has no tap: Magic's full style reports only the tap and latch-up rules.
LONE_CELL_RULES = {"nwell.4", "LU.2", "LU.3"}


@pytest.fixture(scope="module", autouse=True)
def kit():
    try:
        pdk_root()
        for name in ("magic", "klayout", "netgen"):
            tool(name)
    except NoKitError as e:
        pytest.fail(str(e))


@pytest.fixture(scope="module")
def gds():
    """Each table cell's GDS as Magic writes it (what the KLayout deck reads)."""
    rd = run_dir("cells-test03-gds")
    return {c.name: magic.write_gds(MAG_DIRS, c.name, rd / f"{c.name}.gds", rd) for c in CELL_TABLE}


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
    for c in CELL_TABLE:
        assert c.source_mag.is_file(), f"{c.source_mag} missing"


@pytest.mark.parametrize("cell", CELL_TABLE, ids=lambda c: c.name)
@pytest.mark.parametrize("context", SIGNOFF_CONTEXTS)
def test_magic_drc(cell, context):
    r = magic.drc(MAG_DIRS, cell.name, run_dir(f"cells-test03-magic-{cell.name}-{context}"), context, tap_cell=TAP)
    assert r.count == 0, f"{cell.name} {context}: {r.by_rule}"


@pytest.mark.parametrize("cell", CELL_TABLE, ids=lambda c: c.name)
def test_magic_drc_alone_only_tap_rules(cell):
    r = magic.drc(MAG_DIRS, cell.name, run_dir(f"cells-test03-magic-{cell.name}-alone"), "alone", tap_cell=TAP)
    assert set(r.by_rule) <= LONE_CELL_RULES, r.by_rule


@pytest.mark.parametrize("cell", CELL_TABLE, ids=lambda c: c.name)
@pytest.mark.parametrize("context", SIGNOFF_CONTEXTS)
def test_klayout_drc(cell, context, gds):
    rd = run_dir(f"cells-test03-klayout-{cell.name}-{context}")
    r = _klayout(gds[cell.name], cell.name, context, gds[TAP], MAG_DIRS, rd)
    assert r.count == 0, f"{cell.name} {context}: {r.by_rule} (see {r.report})"


@pytest.mark.parametrize("cell", CELL_TABLE, ids=lambda c: c.name)
def test_lvs(cell):
    rd = run_dir(f"cells-test03-lvs-{cell.name}")
    spice = magic.extract_lvs(MAG_DIRS, cell.name, rd)
    r = netgen.lvs(spice, cell.name, cell.cdl, cell.name, rd)
    assert r.match, f"{cell.name}: {r.summary} (see {r.report})"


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


def test_planted_lvs_fault_polycont_removed():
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
    assert not r.match, r.summary


def test_planted_drc_fault_li_spacing():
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
    assert m.count > 0 and "li.3" in m.by_rule, m.by_rule
    cell_gds = magic.write_gds([copy], name, rd / f"{name}.gds", rd)
    tap_gds = magic.write_gds(MAG_DIRS, TAP, rd / f"{TAP}.gds", rd)
    k = _klayout(cell_gds, name, "tapped", tap_gds, mag_dirs, rd)
    assert k.count > 0 and "li.3" in k.by_rule, k.by_rule
