"""Per-cell physical sign-off, one table of cells for every template (R9): Magic full-style
DRC and the kit's KLayout deck at zero between taps and in an abutment array, netgen LVS
against the hand-written CDL. A rung module defines the `template_name` fixture and imports
these tests (test_03: hd272 source cells, test_05: hs333 retargeted cells)."""
import shutil
from pathlib import Path

import pytest

from dorow import cells, magfile
from dorow.tools import magic

CELL_TABLE = cells.load()
SIGNOFF_CONTEXTS = ("tapped", "array")
# A lone cell has no tap: Magic's full style may report only the tap and latch-up rules.
LONE_CELL_RULES = {"nwell.4", "LU.2", "LU.3"}


def lone_cell_findings(by_rule):
    """Every Magic DRC entry of a lone cell outside LONE_CELL_RULES, as text: each rule id with its
    count, and each message whose rule id cannot be read, named whole (it counts, never dropped)."""
    out = []
    for key, n in sorted(by_rule.items()):
        if not magic.is_rule_id(key):
            out.append(f"{n} x rule id not readable: {key!r}")
        elif key not in LONE_CELL_RULES:
            out.append(f"{n} x {key}")
    return out


@pytest.mark.parametrize("context", SIGNOFF_CONTEXTS)
@pytest.mark.parametrize("cell", CELL_TABLE, ids=lambda c: c.name)
def test_magic_drc(stages, template_name, cell, context):
    p = stages.physical(template_name)[cell.name]
    assert p["drc_magic"][context] == 0, p["drc_magic_rules"][context]


@pytest.mark.parametrize("cell", CELL_TABLE, ids=lambda c: c.name)
def test_magic_drc_alone_only_tap_rules(stages, template_name, cell):
    """A lone cell has no tap: Magic may report the tap and latch-up rules, and nothing else."""
    p = stages.physical(template_name)[cell.name]
    rules = p["drc_magic_rules"]["alone"]
    assert sum(rules.values()) == p["drc_magic"]["alone"], rules
    assert not lone_cell_findings(rules), lone_cell_findings(rules)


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
    """tapped and array place the cell left and right of every other logic or sequential cell of
    the table (array: in both row orientations), every row between taps; driven by the cell table alone."""
    from dorow import build
    stages.prepare(template_name)
    mags = [build.mag_dir(template_name)]
    tap = next(c.name for c in CELL_TABLE if c.kind == "tap")
    others = [c.name for c in CELL_TABLE if c.kind in magic.NEIGHBOUR_KINDS and c.name != cell.name]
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


def split_first_contact(mag_path, out_path, layer, shift=0):
    """A copy of a .mag with its first interior `layer` rect (not a rail's) stored as two strips
    (0.065 um and the rest), as Magic stores a contact that another layer's edge cuts across;
    `shift` moves both strips up by that many .mag units (5 nm each)."""
    from dorow import template
    from dorow.rowframe import is_frame_rect
    tpl = template.load("hd272")
    cell = magfile.read(mag_path)
    width = int(cell.prop("FIXED_BBOX").split()[2]) * 5
    first = next(r for r in cell.rects if r.layer == layer and not is_frame_rect(tpl, r, width))
    lines = Path(mag_path).read_text().splitlines(keepends=True)
    x1, y1, x2, y2 = (v // 5 for v in (first.x1, first.y1, first.x2, first.y2))
    assert lines[first.line - 1] == f"rect {x1} {y1} {x2} {y2}\n"
    y1, y2 = y1 + shift, y2 + shift
    cut = y1 + 13
    lines[first.line - 1] = f"rect {x1} {y1} {x2} {cut}\nrect {x1} {cut} {x2} {y2}\n"
    out_path.write_text("".join(lines))
    return out_path


def pins_unlandable(mag, tpl):
    """Signal pins of a .mag drawn on `tpl` with no landing spot (dorow.pins: an mcon inside the
    pin's li1 shape, centred on one of the template's li1 x tracks, its met1 pad m1.2 clear of the
    cell's met1, rails included). [] when a router can land on every pin (R2.5)."""
    from dorow import pins
    return pins.pins_without_spot(mag, tpl)


@pytest.mark.parametrize("cell", [c for c in CELL_TABLE if c.inputs or c.outputs], ids=lambda c: c.name)
def test_pin_landing_spots_clear_of_met1(stages, template_name, cell):
    from dorow import build, template
    stages.prepare(template_name)
    mag = magfile.read(build.mag_dir(template_name) / f"{cell.name}.mag")
    assert not pins_unlandable(mag, template.load(template_name))


# -- gates of the sign-off tools (R11.1): just past a limit fails, at or inside it passes -------

# Magic types that draw li1 (the locali plane: li1 and the contacts that carry li1 in GDS)
LI_PLANE = ("locali", "ndiffc", "pdiffc", "polycont", "nsubdiffcont", "psubdiffcont", "viali")
GRID_NM = 5            # the drawing grid: a gate's planted case is one grid step past its limit


def li_gap_spot(mag, space_nm, width_nm):
    """The narrowest gap between two li1 shapes of a cell that face each other across x or y
    over at least `width_nm` (li.1, so a strip filling part of it is no narrow bump), wider than
    `space_nm` (li.3) by at least a grid step, and the only li1 within `space_nm` of a strip
    that narrows it to exactly `space_nm`. Returns strip(gap_nm) -> (x1, y1, x2, y2), the
    locali rectangle that narrows that gap to gap_nm, and a text naming the spot."""
    import klayout.db as kdb
    li = kdb.Region()
    for r in mag.rects:
        if r.layer in LI_PLANE:
            li.insert(kdb.Box(r.x1, r.y1, r.x2, r.y2))
    li.merge()
    polys = list(li.each())
    spots = []
    for axis in (0, 1):                      # 0: p left of q, 1: p below q
        def edges(poly, at, axis=axis):      # (lo, hi) of poly's edges lying on the line `at`
            out = []
            for e in poly.each_edge():
                (a1, a2), (b1, b2) = ((e.p1.x, e.p2.x), (e.p1.y, e.p2.y)) if axis == 0 else \
                    ((e.p1.y, e.p2.y), (e.p1.x, e.p2.x))
                if a1 == a2 == at:
                    out.append((min(b1, b2), max(b1, b2)))
            return out
        for p in polys:
            for q in polys:
                pb, qb = p.bbox(), q.bbox()
                p_far, q_near = (pb.right, qb.left) if axis == 0 else (pb.top, qb.bottom)
                gap = q_near - p_far
                if gap < space_nm + GRID_NM:
                    continue
                for lo1, hi1 in edges(p, p_far):
                    for lo2, hi2 in edges(q, q_near):
                        lo, hi = max(lo1, lo2), min(hi1, hi2)
                        if hi - lo >= width_nm:
                            spots.append((gap, axis, p_far, q_near, lo, hi))
    for gap, axis, p_far, q_near, lo, hi in sorted(spots):
        def strip(gap_nm, axis=axis, p_far=p_far, q_near=q_near, lo=lo, hi=hi):
            return (p_far, lo, q_near - gap_nm, hi) if axis == 0 else (lo, p_far, hi, q_near - gap_nm)
        at = (li + kdb.Region(kdb.Box(*strip(space_nm)))).merged()
        if at.space_check(space_nm).is_empty() and at.width_check(width_nm).is_empty():
            where = f"li1 gap of {gap} nm across {'x' if axis == 0 else 'y'} at {p_far} nm ({lo}..{hi} nm)"
            return strip, where
    raise AssertionError(f"{mag.name}: no li1 gap found to narrow (the DRC gate needs one)")


def copy_with_strip(mag_path, out_dir, layer, box):
    """A copy of a .mag in a fresh out_dir with one rectangle of `layer` (nm) added."""
    cell = magfile.read(mag_path)
    cell.rects.append(magfile.Rect(layer, *box))
    if out_dir.exists():
        shutil.rmtree(out_dir)
    out_dir.mkdir(parents=True)
    (out_dir / mag_path.name).write_text(magfile.format_mag(cell))
    return out_dir


@pytest.mark.parametrize("under_nm", [
    pytest.param(GRID_NM, id="5nm-under", marks=[pytest.mark.plant("drc", "Magic", "past"), pytest.mark.plant("drc", "KLayout", "past")]),
    pytest.param(0, id="at-rule", marks=[pytest.mark.plant("drc", "Magic", "inside"), pytest.mark.plant("drc", "KLayout", "inside")])])
@pytest.mark.parametrize("cell", [c for c in CELL_TABLE if c.kind == "logic"], ids=lambda c: c.name)
def test_drc_gate_li1_spacing(stages, template_name, cell, under_nm, planted):
    """R11.1 for the DRC verdicts: a copy of the cell with one li1 gap narrowed to li.3 - 5 nm
    must fail Magic (full style) and the kit's KLayout deck between taps, and Magic's lone-cell
    check (only tap rules allowed); narrowed to exactly li.3 it must pass all three at zero."""
    from dorow import build, template
    from dorow.paths import run_dir
    from dorow.tools import klayout_drc
    stages.physical(template_name)
    tpl = template.load(template_name)
    rule = {r.rule: r.nm for r in tpl.rules}
    space, width = rule["li.3"], rule["li.1"]
    lib_mag, lib_gds = build.mag_dir(template_name), build.lib_dir(template_name) / "gds"
    mag_path = lib_mag / f"{cell.name}.mag"
    strip, where = li_gap_spot(magfile.read(mag_path), space, width)
    gap = space - under_nm
    rd = run_dir(f"test-cellchecks-{template_name}-{cell.name}-li-gate-{gap}")
    copy = copy_with_strip(mag_path, rd / "mag", "locali", strip(gap))
    mag_dirs = [copy, lib_mag]
    m = magic.drc(mag_dirs, cell.name, rd / "magic", "tapped")
    alone = magic.drc(mag_dirs, cell.name, rd / "magic-alone", "alone")
    gds = magic.write_gds([copy, lib_mag], cell.name, rd / "gds" / f"{cell.name}.gds", rd / "gds-run")
    top = klayout_drc.build_context(gds, cell.name, "tapped", rd / "tapped.gds", tap_gds=lib_gds / "dorow_tap_1.gds",
                                    mag_dirs=mag_dirs, gds_dirs=[lib_gds])
    k = klayout_drc.drc(rd / "tapped.gds", top, rd / "klayout")
    lone = lone_cell_findings(alone.by_rule)
    what = f"{template_name} {cell.name}: {where} narrowed to {gap} nm (li.3 {space} nm)"
    print(f"{what}: Magic {m.count} {m.by_rule}; KLayout {k.count} {k.by_rule}; lone {lone}")
    if under_nm:
        assert planted(what, "Magic DRC (tapped)", "li.3" in m.by_rule), m.by_rule
        assert planted(what, "KLayout DRC (tapped)", "li.3" in k.by_rule), k.by_rule
        assert planted(what, "Magic DRC alone: only tap rules", any(f.endswith(" li.3") for f in lone)), lone
    else:
        assert not planted(what, "Magic DRC (tapped)", m.count > 0, must_catch=False), m.by_rule
        assert not planted(what, "KLayout DRC (tapped)", k.count > 0, must_catch=False), k.by_rule
        assert not planted(what, "Magic DRC alone: only tap rules", bool(lone), must_catch=False), lone


def _first_device_w(cdl_text):
    """(start, end, W in um) of the first device's w= in a CDL text."""
    import re
    m = re.search(r"^X\S+ [^\n]*?\bw=([0-9.eE+-]+)", cdl_text, re.M)
    assert m, "no device with w= in the CDL"
    return m.start(1), m.end(1), float(m.group(1))


# R11.1 for the LVS W tolerance: past it by half of it, and inside it by a tenth of it
LVS_W_PAST, LVS_W_INSIDE = 1.5, 0.9          # x netgen's kit tolerance


@pytest.mark.plant("lvs", "no property errors", "past", "inside")
@pytest.mark.parametrize("sign", [1, -1], ids=["wider", "narrower"])
@pytest.mark.parametrize("cell", [c for c in CELL_TABLE if "w=" in c.cdl.read_text()], ids=lambda c: c.name)
def test_lvs_gate_device_width(stages, template_name, cell, sign, planted):
    """R11.1 for the LVS verdict: the first device of a copy of the hand CDL made W x (1 +- 1.5 %)
    must fail netgen LVS (on the inverter it still prints "Circuits match uniquely." and adds
    "Property errors were found.", which dorow.tools.netgen reads as a mismatch; on the hs333 xor2
    netgen cannot resolve the pins' symmetry without the W and reports "failed pin matching");
    W x (1 +- 0.9 %) must pass. The tolerance is
    the kit's, read from $PDK_ROOT/sky130A/libs.tech/netgen/sky130A_setup.tcl:183 (circuit1) and
    :192 (circuit2): `property "-circuitN $dev" tolerance {w 0.01} {l 0.01}` for the MOS devices
    (nfet_01v8, pfet_01v8, pfet_01v8_hvt, ...)."""
    from dorow import build
    from dorow.paths import run_dir
    from dorow.tools import netgen
    stages.prepare(template_name)
    text = cell.cdl.read_text()
    start, end, w = _first_device_w(text)
    device = next(t for t in text[:start].splitlines()[-1].split() if t.startswith("sky130_fd_pr__"))
    tol, where = netgen.w_tolerance(device)
    rd = run_dir(f"test-cellchecks-{template_name}-{cell.name}-lvs-w-{'up' if sign > 0 else 'down'}")
    spice = magic.extract_lvs([build.mag_dir(template_name)], cell.name, rd)
    for times, must_catch in ((LVS_W_PAST, True), (LVS_W_INSIDE, False)):
        off = sign * times * tol
        new_w = round(w * (1 + off), 6)
        cdl = rd / f"{cell.name}_{times}.cdl"
        cdl.write_text(text[:start] + f"{new_w:g}" + text[end:])
        r = netgen.lvs(spice, cell.name, cdl, cell.name, rd / f"netgen-{times}")
        what = f"{template_name} {cell.name} CDL: {device} W {w:g} -> {new_w:g} ({off:+.2%}; tolerance {tol:.0%}, {where})"
        print(f"{what}: {r.summary}")
        if must_catch:
            assert planted(what, "netgen LVS", not r.match), r.summary
        else:
            assert not planted(what, "netgen LVS", not r.match, must_catch=False), r.summary


# -- a node of a cell cut (R8, R9): a copy in which one met1 wire no longer joins its contacts ------

def _met1_wires(cell, tpl):
    """The cell's met1 wires off the rails: [(merged kdb.Polygon, [(mcon box, what is under it)])],
    what is under an mcon: the contact type stacked under it (polycont, pdiffc, ndiffc, ...) or
    "locali"."""
    import klayout.db as kdb
    from dorow.rowframe import is_frame_rect
    width = int(cell.prop("FIXED_BBOX").split()[2]) * 5
    inner = [r for r in cell.rects if not is_frame_rect(tpl, r, width)]
    m1 = kdb.Region()
    for r in inner:
        if r.layer in ("metal1", "viali"):
            m1.insert(kdb.Box(r.x1, r.y1, r.x2, r.y2))
    mcons = kdb.Region()
    for r in inner:
        if r.layer == "viali":
            mcons.insert(kdb.Box(r.x1, r.y1, r.x2, r.y2))
    contacts = [r for r in inner if r.layer in LI_PLANE and r.layer not in ("locali", "viali")]
    wires = []
    for poly in m1.merged().each():
        vias = []
        for v in mcons.merged().each():        # an mcon stored as several tiles is one square
            b = v.bbox()
            if not kdb.Region(poly).interacting(kdb.Region(b)).is_empty():
                under = {r.layer for r in contacts if r.x1 < b.right and b.left < r.x2 and r.y1 < b.top and b.bottom < r.y2}
                vias.append(((b.left, b.bottom, b.right, b.top), under.pop() if len(under) == 1 else "locali"))
        wires.append((poly, sorted(vias)))
    return wires


def _cut_wire(cell, tpl, poly, at_x):
    """`cell` with a window m1.2 wide (the template's met1 spacing) centred on x `at_x` taken out
    of the met1 wire `poly`, which must cross that window as one horizontal strip and no mcon.
    Returns the window (x1, y1, x2, y2) in nm."""
    import klayout.db as kdb
    gap = next(r.nm for r in tpl.rules if r.rule == "m1.2")
    half = gap // 2
    x1, x2 = at_x - half, at_x - half + gap
    box = poly.bbox()
    crossing = kdb.Region(poly) & kdb.Region(kdb.Box(x1, box.bottom, x2, box.top))
    parts = list(crossing.merged().each())
    assert len(parts) == 1 and parts[0].is_box() and parts[0].bbox().left == x1 and parts[0].bbox().right == x2, \
        f"the met1 wire does not cross x {x1}..{x2} nm as one strip"
    y1, y2 = parts[0].bbox().bottom, parts[0].bbox().top
    out = []
    for r in cell.rects:
        if r.layer == "viali" and r.x1 < x2 and x1 < r.x2 and r.y1 < y2 and y1 < r.y2:
            raise AssertionError(f"an mcon lies in the cut window x {x1}..{x2} nm")
        if r.layer == "metal1" and r.x1 < x2 and x1 < r.x2 and y1 <= r.y1 and r.y2 <= y2:
            out += [r.moved(r.x1, r.y1, x1, r.y2)] if r.x1 < x1 else []
            out += [r.moved(x2, r.y1, r.x2, r.y2)] if x2 < r.x2 else []
        else:
            out.append(r)
    cell.rects = out
    return x1, y1, x2, y2


def _read_text(mag_text):
    import tempfile
    with tempfile.TemporaryDirectory() as d:
        path = Path(d) / "cell.mag"
        path.write_text(mag_text)
        return magfile.read(path)


def cut_master_to_slave(mag_text):
    """A copy of a flip-flop's .mag text with its master-to-slave node (m2: the master's output,
    which gates the slave's input clocked inverter, X20/X22 in dorow_dffsr_1.cdl) cut in two
    (R8). Our flip-flops carry m2 from the master to the slave on one met1 wire
    (dorow.draw_ff.master_out and slave_in): its mcons sit on the master's p output contact, on
    the master's feedback gate contact and, at the far end, on the slave input's gate contact;
    the li1 and poly at either end are pads. The wire is found by that signature (the one met1
    wire with an mcon on a p diffusion contact and two on poly contacts), not by coordinates, so
    the same cut applies to a retargeted copy (the retargeter keeps the order of every edge):
    a window of m1.2 is taken out of it halfway between the slave's gate contact (the poly
    contact farthest from the p contact) and the mcon before it. Returns (text, description)."""
    from dorow import template
    cell = _read_text(mag_text)
    tpl = template.by_site(cell.prop("LEFsite"))
    found = [(poly, vias) for poly, vias in _met1_wires(cell, tpl)
             if [u for _, u in vias].count("polycont") == 2 and "pdiffc" in [u for _, u in vias]]
    assert len(found) == 1, f"{len(found)} met1 wires with a p contact and two poly contacts (the m2 signature)"
    poly, vias = found[0]
    p_contact = next(b for b, u in vias if u == "pdiffc")
    slave = max((b for b, u in vias if u == "polycont"), key=lambda b: abs(b[0] - p_contact[0]))
    before = max((b for b, _ in vias if b[2] <= slave[0]), key=lambda b: b[2]) if slave[0] > p_contact[0] else \
        min((b for b, _ in vias if b[0] >= slave[2]), key=lambda b: b[0])
    at_x = (before[2] + slave[0]) // 2 if slave[0] > p_contact[0] else (slave[2] + before[0]) // 2
    at_x -= at_x % tpl.grid_nm
    x1, y1, x2, y2 = _cut_wire(cell, tpl, poly, at_x)
    what = (f"{tpl.name}: master-to-slave node m2 cut, its met1 wire opened at x {x1 / 1000:.3f}.."
            f"{x2 / 1000:.3f} um, y {y1 / 1000:.3f}..{y2 / 1000:.3f} um, between the slave input's gate contact "
            f"and the master")
    return magfile.format_mag(cell), what


def cut_inner_node(mag_text):
    """A copy of a cell's .mag text with an inner node (a net on no pin) cut in two (R9): of the
    met1 wires none of whose mcons lands on a pin's li1 shape (dorow.pins), the longest, opened by
    a window of m1.2 halfway across the widest x gap between its mcons. Found by connectivity,
    not coordinates, so it applies to a retargeted copy as well. A cell with no such wire raises
    (its inner nodes then need a cut of their own). Returns (text, description)."""
    from dorow import pins, template
    cell = _read_text(mag_text)
    tpl = template.by_site(cell.prop("LEFsite"))
    li = [(r.x1, r.y1, r.x2, r.y2) for r in cell.rects if r.layer in LI_PLANE]
    pin_li = [pins.pin_li(li, (lb.rect.x1, lb.rect.y1, lb.rect.x2, lb.rect.y2)) for lb in cell.labels
              if lb.port and lb.layer == "locali"]

    def on_pin(box):
        import klayout.db as kdb
        return any(not (reg & kdb.Region(kdb.Box(*box))).is_empty() for reg in pin_li)
    inner = [(poly, vias) for poly, vias in _met1_wires(cell, tpl)
             if len(vias) >= 2 and not any(on_pin(b) for b, _ in vias)]
    assert inner, "no met1 wire of an inner node"
    poly, vias = max(inner, key=lambda w: w[0].bbox().width())
    edges = sorted(vias)
    reach, best = edges[0][0][2], None
    for b, _ in edges[1:]:
        if best is None or b[0] - reach > best[1] - best[0]:
            best = (reach, b[0])
        reach = max(reach, b[2])
    at_x = (best[0] + best[1]) // 2
    at_x -= at_x % tpl.grid_nm
    x1, y1, x2, y2 = _cut_wire(cell, tpl, poly, at_x)
    what = (f"{tpl.name}: inner node cut, the met1 wire joining {len(vias)} contacts opened at x "
            f"{x1 / 1000:.3f}..{x2 / 1000:.3f} um, y {y1 / 1000:.3f}..{y2 / 1000:.3f} um")
    return magfile.format_mag(cell), what
