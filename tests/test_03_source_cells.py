"""Rung 3: the source cells on hd272 (SPEC R3.4, R3.5, R9), drawn by cells/draw_cells.py and
signed off (tests/cellchecks.py: Magic full-style DRC and the kit's KLayout deck between taps
and in an abutment array, netgen LVS against the hand-written CDL). Planted faults on copies
must be caught (R9).
"""
import shutil
import subprocess
import sys

import pytest

from cellchecks import *  # noqa: F401,F403  (the per-cell checks, for this rung's template)
from cellchecks import swap_pin_labels
from dorow import cells, magfile
from dorow.build import TEMPLATES
from dorow.draw import compose
from dorow.paths import CELLS, REPO, run_dir
from dorow.tools import klayout_drc, magic, netgen

TEMPLATE = "hd272"
MAG_DIRS = [CELLS / "hd272"]
TAP = "dorow_tap_1"


@pytest.fixture(scope="module")
def template_name():
    return TEMPLATE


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


@pytest.mark.plant("lvs", "match", "past")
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


@pytest.mark.plant("drc", "Magic", "past", "inside")
def test_magic_drc_message_without_a_rule_id_counts(planted):
    """Every Magic DRC message counts: one whose rule id cannot be read (the kit's deck writes
    "(P+ poly.1a)" for the hrpoly width) is kept whole and fails the lone-cell check, named; the
    tap rules alone pass it. (The li.3 gate on real copies is tests/cellchecks.test_drc_gate_li1_spacing.)"""
    from cellchecks import lone_cell_findings
    tap_msg = "All nwells must contain metal-connected N+ taps (nwell.4)"
    odd_msg = "uhrpoly resistor width < 70 (P+ poly.1a)"
    out = "\n".join([f"{magic.RESULT_TAG} {{{tap_msg}}} {{0 0 10 10}}", f"{magic.RESULT_TAG} {{{odd_msg}}} {{0 0 20 20}}",
                      f"{magic.RESULT_TAG} scale 0.005"])
    r = magic._parse_drc(out)
    assert r.count == 2 and r.by_rule == {"nwell.4": 1, odd_msg: 1}, r.by_rule
    found = lone_cell_findings(r.by_rule)
    assert planted("Magic DRC message with no readable rule id beside nwell.4", "Magic DRC alone: only tap rules",
                   found == [f"1 x rule id not readable: {odd_msg!r}"]), found
    assert not planted("Magic DRC: nwell.4 alone", "Magic DRC alone: only tap rules",
                       bool(lone_cell_findings({"nwell.4": 1})), must_catch=False)


# -- dorow_xor2_1 (PTL XOR2): planted faults on copies (R9, R11.1) ----------------------------

XOR = "dorow_xor2_1"
GATE_MOVED = ("X0 X A B_N VNB sky130_fd_pr__nfet_01v8", "X0 X A_N B_N VNB sky130_fd_pr__nfet_01v8")


@pytest.mark.plant("lvs", "match", "past")
def test_planted_lvs_fault_xor_pins_a_b_swapped(planted):
    """The A and B pin labels swapped on a copy of the drawing (A drives gates, B diffusions):
    the extracted netlist must not match the hand CDL."""
    rd = run_dir("cells-test03-fault-xor-pins")
    cell = cells.by_name(XOR)
    copy = swap_pin_labels(cell.source_mag, rd / "mag", "A", "B")
    spice = magic.extract_lvs([copy], XOR, rd)
    r = netgen.lvs(spice, XOR, cell.cdl, XOR, rd / "netgen")
    assert planted("hd272 xor2: pin labels A and B swapped", "netgen LVS", not r.match), r.summary


@pytest.mark.plant("lvs", "match", "past")
def test_planted_lvs_fault_xor_cdl_gate_moved(planted):
    """A copy of the hand CDL with pass device X0's gate moved from A to A_N: the drawing must not match it."""
    rd = run_dir("cells-test03-fault-xor-cdl")
    cell = cells.by_name(XOR)
    text = cell.cdl.read_text()
    assert GATE_MOVED[0] in text
    bad = rd / cell.cdl.name
    bad.write_text(text.replace(*GATE_MOVED))
    spice = magic.extract_lvs(MAG_DIRS, XOR, rd)
    r = netgen.lvs(spice, XOR, bad, XOR, rd / "netgen")
    assert planted("xor2 hand CDL: X0 gate A -> A_N", "netgen LVS (hd272)", not r.match), r.summary


def _gate_case(tpl, name, layer, gate_x1):
    """A 2-site test cell with one p-gate (scpmos or scpmoshvt) at x gate_x1 .. +0.15 um; no contacts."""
    width = 2 * 460
    dx1, dx2 = (135, gate_x1 + 150 + 40) if gate_x1 < width // 2 else (gate_x1 - 40, width - 135)
    interior = [("pdiff", dx1, 1945, dx2, 2365), (layer, gate_x1, 1945, gate_x1 + 150, 2365),
                ("poly", gate_x1, 1815, gate_x1 + 150, 1945), ("poly", gate_x1, 2365, gate_x1 + 150, 2495)]
    return compose(tpl, name, width, "logic", interior, [])


@pytest.mark.parametrize("hvt_space_nm,expect_caught", [
    pytest.param(175, True, marks=[pytest.mark.plant("drc", "KLayout", "past")]),
    pytest.param(180, False, marks=[pytest.mark.plant("drc", "KLayout", "inside")])])
def test_planted_hvtp4_gate_inside_the_half_space(planted, hvt_space_nm, expect_caught):
    """R11.1 for hvtp.4 (hvt p-gate to non-hvt p-gate 0.36 um, half space 0.18 um per cell edge):
    an hvt gate drawn 5 nm inside its half space next to a non-hvt neighbour whose gate sits
    exactly at the half space (0.355 um apart) must be caught by the DRC verdict; at the half
    space (0.36 um) it must not. Magic's tech applies hvtp.4 to pfethvt only, not to the
    standard-cell scpfethvt, and the kit's KLayout deck has no hvtp.4, so this is the check
    klayout_drc adds to the KLayout verdict; the test cells (no contacts) carry other errors,
    so only the hvtp.4 category is judged."""
    from dorow import template
    rd = run_dir(f"cells-test03-hvtp4-{hvt_space_nm}")
    tpl = template.load("hd272")
    half = round(tpl.data["abutment"]["pgate"]["half_space"] * 1000)
    out = rd / "mag"
    out.mkdir(parents=True, exist_ok=True)
    cases = [_gate_case(tpl, "case_hvt_edge", "scpmoshvt", 920 - hvt_space_nm - 150),
             _gate_case(tpl, "case_std_edge", "scpmos", half)]
    for c in cases:
        (out / f"{c.name}.mag").write_text(magfile.format_mag(c))
    mag_dirs = [out, *MAG_DIRS]
    gds = {c.name: magic.write_gds(mag_dirs, c.name, rd / f"{c.name}.gds", rd / "gds") for c in cases}
    tap_gds = magic.write_gds(MAG_DIRS, TAP, rd / f"{TAP}.gds", rd / "gds")
    ctx = rd / "ctx.gds"   # tapped: tap | std | hvt | std | tap, the hvt cell's right edge on std's left edge
    top = klayout_drc.build_context(gds["case_hvt_edge"], "case_hvt_edge", "tapped", ctx, tap_cell=TAP,
                                    tap_gds=tap_gds, mag_dirs=mag_dirs, others=["case_std_edge"])
    k = klayout_drc.drc(ctx, top, rd / "klayout")
    caught = k.by_rule.get(klayout_drc.HVTP4, 0) > 0
    if expect_caught:
        assert planted(f"hvt gate {half - hvt_space_nm} nm inside the hvtp.4 half space next to a non-hvt gate",
                       "KLayout DRC (hvtp.4)", caught), k.by_rule
    else:
        assert not planted(f"hvt gate at the hvtp.4 half space next to a non-hvt gate", "KLayout DRC (hvtp.4)",
                           caught, must_catch=False), k.by_rule


@pytest.mark.parametrize("closer_nm,expect_caught", [
    pytest.param(5, True, marks=[pytest.mark.plant("pin_landing", "met1 clearance", "past")]),
    pytest.param(0, False, marks=[pytest.mark.plant("pin_landing", "met1 clearance", "inside")])])
def test_planted_met1_over_a_pin_landing_spot(planted, closer_nm, expect_caught):
    """R11.1 for the pin landing check (tests/cellchecks.pins_unlandable): a met1 shape added to a
    copy of the xor2 drawing beside X_N's landing spots, at m1.4 + m1.2 from the right edge of the
    mcon on X_N's track (the router's pad turned with its m1.4 sides along x, then met1 spacing),
    as high as those spots' mcons, leaves the spots free; 5 nm closer every spot of
    X_N must be reported blocked, and no other pin."""
    from cellchecks import pins_unlandable
    from dorow import pins, template
    tpl = template.load("hd272")
    rule = {r.rule: r.nm for r in tpl.rules}
    mag = magfile.read(MAG_DIRS[0] / f"{XOR}.mag")
    assert not pins_unlandable(mag, tpl)
    spots = pins.cell_pin_spots(mag, tpl)["X_N"]
    x = max(s[0] for s in spots)
    lo, hi = min(s[1] for s in spots if s[0] == x), max(s[2] for s in spots if s[0] == x)
    assert {s[0] for s in spots} == {x}, spots          # one track: a wall beside it blocks them all
    x1 = x + rule["ct.1"] // 2 + rule["m1.4"] + rule["m1.2"] - closer_nm
    mag.rects.append(magfile.Rect("metal1", x1, lo - rule["ct.1"] // 2, x1 + 200, hi + rule["ct.1"] // 2))
    blocked = pins_unlandable(mag, tpl)
    if expect_caught:
        assert planted("met1 5 nm inside X_N's landing clearance", "pin landing check", blocked == ["X_N"]), blocked
    else:
        assert not planted("met1 at m1.4 + m1.2 from X_N's landing spot", "pin landing check", bool(blocked),
                           must_catch=False), blocked


@pytest.mark.parametrize("finals,props,expect_match", [
    pytest.param(["Final result: Circuits match uniquely."], False, True, id="unique",
                 marks=[pytest.mark.plant("lvs", "match", "inside"), pytest.mark.plant("lvs", "no property errors", "inside")]),
    pytest.param(["Final result: Circuits match uniquely."], True, False, id="property-errors",
                 marks=[pytest.mark.plant("lvs", "no property errors", "past")]),
    pytest.param(["Final result: Circuits match uniquely.", "Final result: Netlists do not match."], False, False,
                 id="one-subcell-fails", marks=[pytest.mark.plant("lvs", "match", "past")]),
    pytest.param([], False, False, id="no-final-result", marks=[pytest.mark.plant("lvs", "match", "past")])])
def test_lvs_verdict_reads_every_final_result(run_dir, planted, finals, props, expect_match):
    """The netgen verdict (dorow.tools.netgen.parse): a match needs a final result, every final
    result a unique match, and no "Property errors were found." (netgen prints "match uniquely"
    for a W off the tolerance, then the property error)."""
    report = run_dir / "lvs.txt"
    report.write_text("\n".join(["Subcircuit summary:", *finals] + (["Property errors were found."] if props else [])) + "\n")
    r = netgen.parse(report)
    what = f"netgen report: {' / '.join(finals) or 'no final result'}{' + property errors' if props else ''}"
    if expect_match:
        assert not planted(what, "netgen LVS verdict", not r.match, must_catch=False), r.summary
    else:
        assert planted(what, "netgen LVS verdict", not r.match), r.summary


# -- a node cut in a flip-flop and in every cell with an inner node (R8, R9) --------------------

TABLE_ROWS = cells.load()
SEQ_CELLS = [c for c in TABLE_ROWS if c.is_sequential]


def inner_nets(cdl):
    """The nets of a hand CDL's devices that are no port of its .subckt."""
    ports, nets = set(), set()
    for line in cdl.read_text().splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            ports = set(words[2:])
        elif words and words[0][0] in "Xx":
            nets.update(words[1:5])
    return sorted(nets - ports)


INNER_NODE_CELLS = [c for c in TABLE_ROWS if inner_nets(c.cdl)]


def _mag_on(stages, cell, tpl):
    """A cell's .mag on a template: its source drawing on hd272, the library's retargeted copy on a
    target."""
    from dorow import build
    if tpl == build.SOURCE:
        return cell.source_mag
    stages.prepare(tpl)
    return build.mag_dir(tpl) / f"{cell.name}.mag"


def _lvs_of_cut(cell, text, rd):
    """netgen LVS of a cut copy (.mag text) of a cell against its hand CDL, in the run folder rd."""
    out = rd / "mag"
    if out.exists():
        shutil.rmtree(out)
    out.mkdir(parents=True)
    (out / f"{cell.name}.mag").write_text(text)
    spice = magic.extract_lvs([out], cell.name, rd / "lvs")
    return netgen.lvs(spice, cell.name, cell.cdl, cell.name, rd / "netgen")


@pytest.mark.plant("lvs", "match", "past")
@pytest.mark.parametrize("tpl", TEMPLATES)
@pytest.mark.parametrize("cell", SEQ_CELLS, ids=lambda c: c.name)
def test_planted_master_slave_cut_fails_lvs(stages, planted, cell, tpl):
    """R8: the master-to-slave node (m2, the master's output that gates the slave's input) cut in
    a copy of the drawing (tests/cellchecks.cut_master_to_slave: its met1 wire opened between the
    master and the slave input's gate contact) must fail LVS against the hand CDL, on the source
    drawing and on the retargeted hs333 drawing (cut after retargeting: the copy is the drawing the
    hs333 sign-off reads, and the cut finds the wire by its contacts, not by coordinates)."""
    from cellchecks import cut_master_to_slave
    text, what = cut_master_to_slave(_mag_on(stages, cell, tpl).read_text())
    r = _lvs_of_cut(cell, text, run_dir(f"cells-test03-fault-m2-cut-{cell.name}-{tpl}"))
    assert planted(f"{cell.name} {what}", "netgen LVS", not r.match), r.summary


@pytest.mark.plant("lvs", "match", "past")
@pytest.mark.parametrize("tpl", TEMPLATES)
@pytest.mark.parametrize("cell", INNER_NODE_CELLS, ids=lambda c: c.name)
def test_planted_inner_node_cut_fails_lvs(stages, planted, cell, tpl):
    """R9: an inner node (a net on no pin; the cells whose hand CDL has one) cut in a copy of the
    drawing (tests/cellchecks.cut_inner_node: the longest met1 wire of an inner node opened) must
    fail LVS against the hand CDL, on the source drawing and on the retargeted hs333 drawing."""
    from cellchecks import cut_inner_node
    text, what = cut_inner_node(_mag_on(stages, cell, tpl).read_text())
    r = _lvs_of_cut(cell, text, run_dir(f"cells-test03-fault-inner-cut-{cell.name}-{tpl}"))
    assert planted(f"{cell.name} {what}", "netgen LVS", not r.match), r.summary
