"""Per-cell physical sign-off, one table of cells for every template (R9): Magic full-style
DRC and the kit's KLayout deck at zero between taps and in an abutment array, netgen LVS
against the hand-written CDL. A rung module defines the `template_name` fixture and imports
these tests (test_03: hd272 source cells, test_05: hs333 retargeted cells)."""
import shutil

import pytest

from dorow import cells, magfile
from dorow.tools import magic

CELL_TABLE = cells.load()
SIGNOFF_CONTEXTS = ("tapped", "array")
# A lone cell has no tap: Magic's full style may report only the tap and latch-up rules.
LONE_CELL_RULES = {"nwell.4", "LU.2", "LU.3"}


def _rule_ids(by_rule):
    import re
    return {m.group(1) for text in by_rule for m in [re.search(r"\(([A-Za-z0-9.]+)\)\s*$", text)] if m} | \
           {t for t in by_rule if t in LONE_CELL_RULES}


@pytest.mark.parametrize("context", SIGNOFF_CONTEXTS)
@pytest.mark.parametrize("cell", CELL_TABLE, ids=lambda c: c.name)
def test_magic_drc(stages, template_name, cell, context):
    p = stages.physical(template_name)[cell.name]
    assert p["drc_magic"][context] == 0, p["drc_magic_rules"][context]


@pytest.mark.parametrize("cell", CELL_TABLE, ids=lambda c: c.name)
def test_magic_drc_alone_only_tap_rules(stages, template_name, cell):
    p = stages.physical(template_name)[cell.name]
    assert _rule_ids(p["drc_magic_rules"]["alone"]) <= LONE_CELL_RULES, p["drc_magic_rules"]["alone"]


@pytest.mark.parametrize("context", SIGNOFF_CONTEXTS + ("alone",))
@pytest.mark.parametrize("cell", CELL_TABLE, ids=lambda c: c.name)
def test_klayout_drc(stages, template_name, cell, context):
    p = stages.physical(template_name)[cell.name]
    assert p["drc_klayout"][context] == 0, p["drc_klayout_rules"][context]


@pytest.mark.parametrize("cell", CELL_TABLE, ids=lambda c: c.name)
def test_lvs_against_hand_cdl(stages, template_name, cell):
    p = stages.physical(template_name)[cell.name]
    assert p["lvs_match"], p["lvs_summary"]


@pytest.mark.parametrize("cell", CELL_TABLE, ids=lambda c: c.name)
def test_contexts_put_every_logic_cell_beside(stages, template_name, cell):
    """tapped and array place the cell left and right of every other logic cell of the table
    (array: in both row orientations), every row between taps; driven by the cell table alone."""
    from dorow import build
    stages.prepare(template_name)
    mags = [build.mag_dir(template_name)]
    tap = next(c.name for c in CELL_TABLE if c.kind == "tap")
    others = [c.name for c in CELL_TABLE if c.kind == "logic" and c.name != cell.name]
    for context in SIGNOFF_CONTEXTS:
        rows = {}
        for name, x, y, flipped in magic.placements(mags, cell.name, context, tap):
            rows.setdefault((y, flipped), []).append((x, name))
        rows = {k: [n for _, n in sorted(v)] for k, v in rows.items()}
        assert all(r[0] == tap and r[-1] == tap for r in rows.values()), rows
        pairs = {(a, b, flipped) for (_, flipped), r in rows.items() for a, b in zip(r, r[1:])}
        orientations = (False, True) if context == "array" else (False,)
        for n in others:
            for flipped in orientations:
                assert (n, cell.name, flipped) in pairs and (cell.name, n, flipped) in pairs, (context, n, flipped)
        if context == "array":
            assert {f for (_, f) in rows} == {False, True}


def swap_pin_labels(mag_path, out_dir, a, b):
    """A copy of a .mag (in a fresh out_dir) with the texts of pin labels `a` and `b` swapped;
    each label keeps its box, layer and port number."""
    cell = magfile.read(mag_path)
    texts = [lb.text for lb in cell.labels]
    assert a in texts and b in texts, texts
    for lb in cell.labels:
        if lb.text in (a, b):
            lb.text = b if lb.text == a else a
    if out_dir.exists():
        shutil.rmtree(out_dir)
    out_dir.mkdir(parents=True)
    (out_dir / mag_path.name).write_text(magfile.format_mag(cell))
    return out_dir


def pin_spots_blocked(mag, tpl):
    """Signal pins whose label box, taken as a router's mcon with its met1 pad (m1.4 on two sides,
    m1.5 on the other two, either way round), comes closer than m1.2 to the cell's met1 (internal
    met1 and the rails). [] when every pin has a free landing spot (R2.5, the router drops an mcon)."""
    from dorow.template import um
    rule = {r.rule: r.nm for r in tpl.rules}
    space, enc, enc_dir = rule["m1.2"], rule["m1.4"], rule["m1.5"]
    m1 = [r for r in mag.rects if r.layer in ("metal1", "viali")]
    blocked = []
    for lb in mag.labels:
        if not lb.port or lb.layer != "locali":
            continue
        b = lb.rect
        ok = False
        for ex, ey in ((enc_dir, enc), (enc, enc_dir)):
            x1, y1, x2, y2 = b.x1 - ex, b.y1 - ey, b.x2 + ex, b.y2 + ey

            def gap(r):
                dx = max(r.x1 - x2, x1 - r.x2, 0)
                dy = max(r.y1 - y2, y1 - r.y2, 0)
                return (dx * dx + dy * dy) ** 0.5
            if all(gap(r) >= space for r in m1):
                ok = True
        if not ok:
            blocked.append(lb.text)
    return blocked


@pytest.mark.parametrize("cell", [c for c in CELL_TABLE if c.inputs or c.outputs], ids=lambda c: c.name)
def test_pin_landing_spots_clear_of_met1(stages, template_name, cell):
    from dorow import build, template
    stages.prepare(template_name)
    mag = magfile.read(build.mag_dir(template_name) / f"{cell.name}.mag")
    assert not pin_spots_blocked(mag, template.load(template_name))
