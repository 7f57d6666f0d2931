"""Rung 4: the compactor (R2). Every cell of the table retargets hd272 -> hs333: CP-SAT finds
the minimum width in sites, z3 proves one site less impossible, devices keep W and L,
pins land on li1 tracks, the result is the same on every run, the input is never edited."""
import hashlib

import pytest

from conftest import REPO, case_from
from dorow import cells as cell_table
from dorow import magfile, template
from dorow.errors import InputError
from dorow.retarget import retarget

CELLS = cell_table.load()
CASE = REPO / "tests" / "cases" / "mag" / "case_pad.mag"
GATE_LAYERS = ("scnmos", "scpmos", "scpmoshvt")


@pytest.fixture(scope="module")
def results(stages):
    """cell -> (retarget Result, folder of the written .mag/.lef): the library's own build."""
    from dorow import build
    info = stages.prepare("hs333")
    return {c.name: (info[c.name], build.mag_dir("hs333")) for c in CELLS}


@pytest.mark.parametrize("cell", CELLS, ids=lambda c: c.name)
def test_minimum_width_proved(results, cell):
    res, _ = results[cell.name]
    print(f"{cell.name}: hd272 {res.src_sites} sites -> hs333 {res.sites} sites; CP-SAT OPTIMAL, "
          f"z3 at {res.sites - 1} sites: {res.z3}, at {res.sites}: {res.z3_at_width}")
    assert res.z3 == "unsat", "z3 finds a narrower layout than CP-SAT"
    assert res.z3_at_width == "sat", "z3 and CP-SAT disagree at the CP-SAT width"
    assert res.sites >= res.lower_bound_sites


@pytest.mark.parametrize("cell", CELLS, ids=lambda c: c.name)
def test_devices_keep_w_and_l(results, cell):
    res, out = results[cell.name]
    src = magfile.read(cell.source_mag)
    dst = magfile.read(out / f"{cell.name}.mag")

    def gates(c):
        return sorted((r.layer, r.w, r.h) for r in c.rects if r.layer in GATE_LAYERS)
    assert gates(dst) == gates(src) or res.forced, "a device changed size with no forced change logged"


def pins_off_track(mag):
    """Signal pin labels whose centre is off the hs333 li1 x tracks."""
    tr = template.load("hs333").data["tracks"]["li1"]
    pitch, offset = round(tr["x_pitch"] * 1000), round(tr["x_offset"] * 1000)
    return [(lb.text, (lb.rect.x1 + lb.rect.x2) // 2) for lb in mag.labels
            if lb.port and lb.layer == "locali" and ((lb.rect.x1 + lb.rect.x2) // 2 - offset) % pitch]


@pytest.mark.parametrize("cell", CELLS, ids=lambda c: c.name)
def test_pins_on_li1_tracks(results, cell):
    _, out = results[cell.name]
    assert not pins_off_track(magfile.read(out / f"{cell.name}.mag"))


def test_planted_pin_off_track_is_caught(results, planted):
    _, out = results["dorow_inv_1"]
    mag = magfile.read(out / "dorow_inv_1.mag")
    lb = next(lb for lb in mag.labels if lb.text == "A")
    lb.rect = lb.rect.moved(lb.rect.x1 + 50, lb.rect.y1, lb.rect.x2 + 50, lb.rect.y2)
    assert planted("hs333 inverter: pin A label moved 50 nm", "li1 track check", bool(pins_off_track(mag)))


@pytest.mark.parametrize("cell", CELLS, ids=lambda c: c.name)
def test_same_answer_every_run(results, cell, run_dir):
    res, out = results[cell.name]
    again = retarget(cell.source_mag, "hd272", "hs333", run_dir, kind=cell.kind)
    assert (run_dir / f"{cell.name}.mag").read_bytes() == (out / f"{cell.name}.mag").read_bytes()
    assert again.sites == res.sites


def test_input_never_edited(run_dir):
    before = {c.name: hashlib.sha256(c.source_mag.read_bytes()).hexdigest() for c in CELLS}
    for c in CELLS:
        retarget(c.source_mag, "hd272", "hs333", run_dir, kind=c.kind)
    assert before == {c.name: hashlib.sha256(c.source_mag.read_bytes()).hexdigest() for c in CELLS}


def test_infeasible_rule_set_names_its_lines(run_dir):
    # a width rule for contacts wider than the exact contact size (licon.1) cannot be met
    bad = case_from(REPO / "templates" / "hs333.yaml", [("  - {rule: licon.2,",
                    "  - {rule: licon.1, kind: width, group: licon, value: 0.2}\n  - {rule: licon.2,")], run_dir / "hs333.yaml")
    line = next(i for i, t in enumerate(bad.read_text().splitlines(), 1) if "value: 0.2}" in t)
    with pytest.raises(InputError, match=rf"hs333.yaml:{line}: infeasible rule set .*case_pad.mag:\d+"):
        retarget(CASE, "hd272", bad, run_dir / "out")
    assert not (run_dir / "out").exists()


def test_exact_rule_against_the_drawing_is_named(run_dir):
    bad = case_from(REPO / "templates" / "hs333.yaml", [("{rule: licon.1, kind: exact, group: licon, value: 0.17}",
                                                         "{rule: licon.1, kind: exact, group: licon, value: 0.18}")],
                    run_dir / "hs333.yaml")
    line = next(i for i, t in enumerate(bad.read_text().splitlines(), 1) if "value: 0.18}" in t)
    with pytest.raises(InputError, match=rf"hs333.yaml:{line}: licon.1: exact 0.18 um, but polycont at case_pad.mag:\d+"):
        retarget(CASE, "hd272", bad, run_dir / "out")


def test_forced_change_is_logged(run_dir):
    # a stricter poly width in the target table forces the gate length up; it must be logged
    inv = next(c for c in CELLS if c.name == "dorow_inv_1")
    strict = case_from(REPO / "templates" / "hs333.yaml", [("{rule: poly.1a, kind: width, group: poly, value: 0.15}",
                                                            "{rule: poly.1a, kind: width, group: poly, value: 0.18}")],
                       run_dir / "hs333.yaml")
    res = retarget(inv.source_mag, "hd272", strict, run_dir / "out")
    assert res.forced and {(f[1], f[2], f[3], f[4]) for f in res.forced} == {("L", 150, 180, "poly.1a")}


def test_pgate_groups_reach_the_constraints(results):
    """The constraint builder takes the p-gate groups from the table (R2.2): every hvt gate gets the
    hvtp.4 half space from both cell edges (and any non-hvt gate the pgate one), and the retargeted
    hvt gates keep it."""
    tpl = template.load("hs333")
    for c in CELLS:
        src = magfile.read(c.source_mag)
        gate_layers = {r.layer for r in src.rects if r.layer in ("scpmos", "scpmoshvt")}
        if not gate_layers:
            continue
        ctx = retarget(c.source_mag, "hd272", tpl, None, kind=c.kind, stages=("read", "constrain"))
        problem = ctx["problem"]
        for s in problem.shapes:
            if s.layer not in gate_layers:
                continue
            group = "pgate_hvt" if s.layer == "scpmoshvt" else "pgate"
            whys = {d["why"] for u, v, d in problem.graph.edges(data=True) if s.L in (u, v) or s.R in (u, v)}
            assert any(w.startswith("hvtp.4 half space at the cell edge") for w in whys), (c.name, s.layer, group)
        _, out = results[c.name]
        dst = magfile.read(out / f"{c.name}.mag")
        width = int(dst.prop("FIXED_BBOX").split()[2]) * 5
        for r in dst.rects:
            if r.layer in gate_layers:
                group = "pgate_hvt" if r.layer == "scpmoshvt" else "pgate"
                half = round(tpl.data["abutment"][group]["half_space"] * 1000)
                assert r.x1 >= half and width - r.x2 >= half, (c.name, r)
