"""Rung 5b: the retargeter on dense cells (SPEC R2). Latches and flip-flops drawn by the
project as tightly as a library designer draws them (tests/cases/dense/cases.yaml), each with a
hand CDL and with no straight free line across its n half, so a row can only stretch along a
staircase. Each is signed off on hd272 as drawn, retargeted to hs333 (CP-SAT minimum width and
a definite z3 verdict at width - 1) and signed off there: Magic full-style DRC and the kit's
KLayout deck between taps and in an abutment array beside the library's logic cells, netgen
LVS against the hand CDL. The case table drives every check, as the cell table does."""
import shutil
import subprocess
import sys

import pytest

from cellchecks import lone_cell_findings, pins_unlandable, split_first_contact
from dorow import cells, magfile, template
from dorow.magfile import Rect
from dorow.paths import REPO
from dorow.retarget import Z3_DEVICE_LIMIT, read, retarget
from dorow.retarget.freeline import free_lines
from dorow.retarget.solve import Z3_RLIMIT

CASES = cells.load_cases()
TEMPLATES = ("hd272", "hs333")
GATE_LAYERS = ("scnmos", "scpmos", "scpmoshvt")


def case_ids(c):
    return c.name


@pytest.fixture(scope="module")
def dense(stages):
    return stages.dense()


def straight_free_lines(mag_path):
    """free_lines of a source cell, its pins' landing spots (mcon squares) counted as fixed-height
    shapes."""
    from dorow.pins import spot_rules
    src_tpl, dst_tpl = template.load("hd272"), template.load("hs333")
    src = read.read_source(mag_path, src_tpl)
    h = spot_rules(src_tpl).size // 2
    spots = [Rect("spot:" + lb.text, x - h, y - h, x + h, y + h, lb.line)
             for lb in src.pins for x, y in [src.spots[lb.line]] if src.spots[lb.line]]
    return free_lines(src_tpl, dst_tpl, src.rects + spots)


@pytest.mark.parametrize("case", CASES, ids=case_ids)
def test_drawing_reproduces_committed_mag(case):
    proc = subprocess.run([sys.executable, str(case.folder / case.draw), "--check"], cwd=REPO,
                          env={"PYTHONPATH": str(REPO), "PATH": "/usr/bin:/bin"}, capture_output=True, text=True)
    assert proc.returncode == 0, proc.stdout + proc.stderr


@pytest.mark.parametrize("case", CASES, ids=case_ids)
def test_drawn_as_tightly_as_a_library_designer(case):
    bbox = magfile.read(case.source_mag).prop("FIXED_BBOX")
    sites = int(bbox.split()[2]) * 5 // 460
    print(f"{case.name}: {sites} sites on hd272 (limit {case.max_sites})")
    assert sites <= case.max_sites


@pytest.mark.parametrize("case", [c for c in CASES if not c.free_line], ids=case_ids)
def test_no_straight_free_line_in_the_n_half(case):
    """Between the VGND rail and the nwell edge no horizontal line is free of fixed-height shapes
    (diffusion, contacts, pins' landing spots): the straight-line planner had nowhere to stretch."""
    lines = straight_free_lines(case.source_mag)
    print(f"{case.name}: straight free lines {lines}")
    assert lines["nwell_bottom"] == []


@pytest.mark.parametrize("tpl", TEMPLATES)
@pytest.mark.parametrize("case", CASES, ids=case_ids)
def test_drc_and_lvs_clean(dense, case, tpl):
    p = dense[case.name][tpl]
    for context in ("tapped", "array"):
        assert p["drc_magic"][context] == 0, (context, p["drc_magic_rules"][context])
    assert not lone_cell_findings(p["drc_magic_rules"]["alone"]), p["drc_magic_rules"]["alone"]
    for context, n in p["drc_klayout"].items():
        assert n == 0, (context, p["drc_klayout_rules"][context])
    assert p["lvs_match"], p["lvs_summary"]


@pytest.mark.parametrize("case", CASES, ids=case_ids)
def test_width_and_z3_verdict(dense, case):
    """hs333 at most one site wider than hd272; CP-SAT's width confirmed by z3 (unsat one site
    less, on the projected constraints; CP-SAT's placement sat on the whole graph), each check
    within the count limit, on every cell under 40 devices."""
    r = dense[case.name]["retarget"]
    checks = "; ".join(f"{c} {v} ({n} of rlimit {Z3_RLIMIT}, {t:.1f} s)" for c, (v, n, t) in r.z3_checks.items())
    print(f"{case.name}: {r.devices} devices, {r.src_sites} -> {r.sites} sites, lower bound {r.lower_bound_sites}; "
          f"z3 {checks}")
    assert r.sites <= r.src_sites + 1
    assert r.devices < Z3_DEVICE_LIMIT
    assert (r.z3, r.z3_at_width) == ("unsat", "sat")
    assert all(n <= Z3_RLIMIT for _, n, _ in r.z3_checks.values())


@pytest.mark.parametrize("case", CASES, ids=case_ids)
def test_devices_keep_w_and_l_pins_on_tracks(dense, case):
    from dorow.paths import run_dir
    r = dense[case.name]["retarget"]
    out = magfile.read(run_dir(f"dense-{case.name}-retarget") / f"{case.name}.mag")
    src = magfile.read(case.source_mag)

    def gates(c):
        return sorted((x.layer, x.w, x.h) for x in read.merge_tiles([x for x in c.rects if x.layer in GATE_LAYERS],
                                                                     c.path, set()))
    assert gates(out) == gates(src) and not r.forced
    for tpl, mag in (("hd272", src), ("hs333", out)):
        assert not pins_unlandable(mag, template.load(tpl)), tpl


SPLIT_LAYERS = ("viali", "polycont", "ndiffc")


def split_layer(index, case):
    """The contact layer whose first interior contact case `index` has split: the layers taken in
    turn over the cases (each case one, every layer on several cases), skipping those it lacks."""
    have = {r.layer for r in read.read_source(case.source_mag, template.load("hd272")).rects}
    turn = SPLIT_LAYERS[index % len(SPLIT_LAYERS):] + SPLIT_LAYERS[:index % len(SPLIT_LAYERS)]
    return next(layer for layer in turn if layer in have)


@pytest.mark.parametrize("case,layer", [(c, split_layer(i, c)) for i, c in enumerate(CASES)],
                         ids=lambda v: getattr(v, "name", v))
@pytest.mark.plant("retarget_equality", "same cell", "past", "inside")
def test_split_contact_gives_the_same_cell(dense, case, layer, run_dir, planted):
    """Planted (R11.1): a copy of the dense cell with its first interior contact of `layer` stored as
    two strips retargets to the very same .mag and LEF; moved up 5 nm it does not (the equality sees)."""
    from dorow.paths import run_dir as folder_of
    out = folder_of(f"dense-{case.name}-retarget")
    for shift, must_catch in ((0, False), (1, True)):
        folder = run_dir / f"shift{shift}"
        folder.mkdir(exist_ok=True)
        split = split_first_contact(case.source_mag, folder / f"{case.name}.mag", layer, shift)
        retarget(split, "hd272", "hs333", folder / "out", kind=case.kind, prove=False)   # the drawing is compared; z3 adds nothing
        same = all((folder / "out" / f"{case.name}{s}").read_bytes() == (out / f"{case.name}{s}").read_bytes()
                   for s in (".mag", ".lef"))
        what = f"{case.name}: first interior {layer} split into strips" + (", moved up 5 nm" if shift else "")
        if must_catch:
            assert planted(what, "retarget gives a different cell", not same)
        else:
            assert not planted(what, "retarget gives a different cell", not same, must_catch=False)


# The planted free-line case (R11.1): the latch with its Q label drawn 30 nm higher (y 0.685 um)
# has exactly one straight free line across its n half (at 0.685 um, between the n diffusion's
# top at 0.655 and the label); a copy edit that moves the label 60 nm down (0.625 um, still on Q's
# li1 column, now overlapping the diffusion's height) removes that line. Both retarget; the copy,
# a cell no test has seen, is signed off on hs333 like every dense case.
Q_RAISED = ("flabel locali s 29 131 63 165 0 FreeSans 340 0 0 0 Q", "flabel locali s 29 137 63 171 0 FreeSans 340 0 0 0 Q")
Q_LOWERED = (Q_RAISED[1], "flabel locali s 29 125 63 159 0 FreeSans 340 0 0 0 Q")


@pytest.mark.plant("dense_signoff", "free line removed", "inside")
def test_planted_free_line_removed_still_retargets(stages, run_dir, planted):
    from conftest import case_from
    from dorow import build
    latch = next(c for c in CASES if c.name == "case_latch")
    stages.prepare("hs333")
    for sub in ("base", "copy", "gds"):     # nothing kept from an earlier run
        shutil.rmtree(run_dir / sub, ignore_errors=True)
        (run_dir / sub).mkdir()
    base = case_from(latch.source_mag, [Q_RAISED], run_dir / "base" / f"{latch.name}.mag")
    assert straight_free_lines(base)["nwell_bottom"] == [685]
    copy = case_from(base, [Q_LOWERED], run_dir / "copy" / f"{latch.name}.mag")
    assert straight_free_lines(copy)["nwell_bottom"] == []
    assert not pins_unlandable(magfile.read(copy), template.load("hd272"))
    with_line = retarget(base, "hd272", "hs333", run_dir / "base-hs333", kind=latch.kind)
    without = retarget(copy, "hd272", "hs333", run_dir / "copy-hs333", kind=latch.kind)
    p = build.signoff([run_dir / "copy-hs333", build.mag_dir("hs333")], latch.name, latch.cdl,
                      run_dir / "gds" / f"{latch.name}.gds", run_dir / "signoff",
                      tap_gds=build.lib_dir("hs333") / "gds" / "dorow_tap_1.gds")
    clean = (p["drc_magic"]["tapped"] == p["drc_magic"]["array"] == 0 and not any(p["drc_klayout"].values())
             and p["lvs_match"])
    print(f"one free line: {with_line.sites} sites, z3 {with_line.z3}; removed: {without.sites} sites, z3 {without.z3}; "
          f"Magic {p['drc_magic']}, KLayout {p['drc_klayout']}, LVS {p['lvs_summary']}")
    assert not planted("case_latch copy with its one straight free line removed (Q label 60 nm lower)",
                       "retarget to hs333 and sign-off", not clean or without.z3 != "unsat", must_catch=False)
    assert without.sites == with_line.sites


@pytest.mark.plant("drc", "Magic", "past")
def test_planted_tap_row_too_long_fails_latchup(dense, monkeypatch, run_dir, planted):
    """R11.1 for the contexts' tap rows (dorow.tools.magic.tap_run_units): the widest dense case's
    hs333 array, its rows let run past twice the template's tapcell distance between taps, must fail
    Magic's latch-up rules (LU.2 / LU.3); with the taps where a placer puts them it passes
    (test_drc_and_lvs_clean)."""
    from dorow import build
    from dorow.paths import run_dir as folder_of
    from dorow.tools import magic
    widest = max(CASES, key=lambda c: dense[c.name]["retarget"].sites)
    mags = [folder_of(f"dense-{widest.name}-retarget"), build.mag_dir("hs333")]
    limit = magic.tap_run_units(mags, widest.name)
    rows = {}
    for name, x, y, _ in magic.placements(mags, widest.name, "array", "dorow_tap_1"):
        rows.setdefault(y, []).append(name)
    runs, run = [], 0          # the runs of cells between taps, with the taps where a placer puts them
    for row in rows.values():
        for name in row:
            run = 0 if name == "dorow_tap_1" else run + magic.bbox_units(mags, name)[0]
            runs.append(run)
    longest = max(runs)
    monkeypatch.setattr(magic, "tap_run_units", lambda *args: 10 ** 9)
    r = magic.drc(mags, widest.name, run_dir / "magic", "array")
    lu = {k: v for k, v in r.by_rule.items() if k.startswith("LU.")}
    print(f"{widest.name} hs333 array without inner taps (limit {limit * 5 / 1000} um between taps): {r.by_rule}")
    assert planted(f"{widest.name} hs333 array rows run past {limit * 5 / 1000:g} um between taps",
                   "Magic DRC latch-up (LU.2/LU.3)", bool(lu)), r.by_rule
    assert longest <= limit


@pytest.mark.parametrize("tpl", TEMPLATES)
@pytest.mark.parametrize("case", CASES, ids=case_ids)
def test_no_kit_cell_equal(dense, case, tpl):
    """The dense cases are the project's own drawings: the kit-XOR of rung 9 (diff, poly, li1, met1
    against every kit hd and hs cell, four orientations) finds no kit cell at or above its limit."""
    from dorow import kitxor
    r = kitxor.compare(dense[case.name][tpl]["gds"], case.name)
    print(f"{tpl} {r.text()}")
    assert r.kit_cells > 800 and r.xored >= kitxor.plan()["closest_candidates"]
    assert not r.equal_cells and r.closest.worst < r.limit, r.text()
