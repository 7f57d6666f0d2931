"""Rung 4: the compactor (R2). Every cell of the table retargets hd272 -> hs333: CP-SAT finds
the minimum width in sites, z3 proves one site less impossible, devices keep W and L,
pins land on li1 tracks, the result is the same on every run, the input is never edited."""
import hashlib

import pytest

from cellchecks import pins_unlandable, split_first_contact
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


@pytest.mark.parametrize("cell", CELLS, ids=lambda c: c.name)
def test_pins_on_li1_tracks(results, cell):
    _, out = results[cell.name]
    assert not pins_unlandable(magfile.read(out / f"{cell.name}.mag"), template.load("hs333"))


@pytest.mark.plant("pin_tracks", "on a track", "past", "inside")
@pytest.mark.parametrize("cell", [c for c in CELLS if len(c.inputs) + len(c.outputs) > 1], ids=lambda c: c.name)
def test_planted_pin_off_track_is_caught(results, cell, planted):
    """R11.1 for the track check, one pin of a retargeted cell alone changed while the others stay
    as written: its li1 shape cut down to one mcon-wide column centred on a track where it has a
    landing spot passes; the column one grid step (5 nm) left or right of the track is caught,
    naming that pin only."""
    import klayout.db as kdb
    from dorow import pins
    tpl = template.load("hs333")
    _, out = results[cell.name]
    pin = cell.inputs[0]
    written = magfile.read(out / f"{cell.name}.mag")
    assert not pins_unlandable(written, tpl)
    x, lo, hi = pins.cell_pin_spots(written, tpl)[pin][0]
    h = pins.spot_rules(tpl).size // 2
    li_layers = {n for n, spec in tpl.layers.items() if "li" in spec.get("groups", ())}
    labels = [lb for lb in written.labels if lb.text == pin]
    mine = pins.pin_li([(r.x1, r.y1, r.x2, r.y2) for r in written.rects if r.layer in li_layers],
                       (labels[0].rect.x1, labels[0].rect.y1, labels[0].rect.x2, labels[0].rect.y2))
    for dx, must_catch in ((-5, True), (5, True), (0, False)):
        mag = magfile.read(out / f"{cell.name}.mag")
        # every li1 shape of the pin's polygon (contacts too) replaced by one column x +- h, its label on it
        mag.rects = [r for r in mag.rects if not (r.layer in li_layers and
                                                  mine.interacting(kdb.Region(kdb.Box(r.x1, r.y1, r.x2, r.y2))).count())]
        column = magfile.Rect("locali", x - h + dx, lo - h, x + h + dx, hi + h)
        mag.rects.append(column)
        first = next(lb for lb in mag.labels if lb.text == pin)
        first.rect = column
        mag.labels = [lb for lb in mag.labels if lb.text != pin or lb is first]
        off = pins_unlandable(mag, tpl)
        what = f"hs333 {cell.name}: pin {pin} on one mcon-wide li1 column {dx:+d} nm from an li1 track"
        if must_catch:
            assert planted(what, "li1 track check", off == [pin]), off
        else:
            assert not planted(what, "li1 track check", bool(off), must_catch=False), off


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
        ctx = retarget(c.source_mag, "hd272", tpl, None, kind=c.kind, stages=("read", "stretch", "constrain"))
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


# -- dense cells (R2): tile merging, the y stage, no necking ---------------------------

NECK = REPO / "tests" / "cases" / "mag" / "case_neck.mag"
LI_WIDTH_NM = 170    # li.1 (templates/hs333.yaml)


def li1_width_faults(mag_path):
    """Euclidean li.1 width faults of a .mag's li1 (locali and the contacts that carry li1),
    measured by KLayout on the merged region, independent of the retargeter."""
    import klayout.db as kdb
    from cellchecks import LI_PLANE
    region = kdb.Region()
    for r in magfile.read(mag_path).rects:
        if r.layer in LI_PLANE:
            region.insert(kdb.Box(r.x1, r.y1, r.x2, r.y2))
    return region.merged().width_check(LI_WIDTH_NM, False, kdb.Metrics.Euclidian).count()


@pytest.mark.plant("no_neck", "li.1 width", "past", "inside")
def test_polygon_tiles_do_not_neck(monkeypatch, planted, run_dir):
    """tests/cases/mag/case_neck.mag: an li1 polygon of two tiles, the upper one stepping right by
    0.20 um over the lower, with a wire 0.17 um above the lower tile pushing the upper one right.
    Compacted with the no-neck constraint the step keeps 0.17 um of overlap (li.1); without it (the
    constraint taken out on purpose) the tiles meet at a corner and KLayout finds the li.1 fault."""
    from dorow.retarget import constrain
    retarget(NECK, "hd272", "hs333", run_dir / "good")
    faults = li1_width_faults(run_dir / "good" / "case_neck.mag")
    assert not planted("case_neck retargeted with the no-neck constraint", "li.1 width (KLayout)", faults > 0,
                       must_catch=False)
    monkeypatch.setattr(constrain, "no_neck", lambda *args: None)
    retarget(NECK, "hd272", "hs333", run_dir / "necked")
    assert planted("case_neck retargeted without the no-neck constraint", "li.1 width (KLayout)",
                   li1_width_faults(run_dir / "necked" / "case_neck.mag") > 0)


def test_fixed_height_across_two_anchors_names_the_line(run_dir):
    """A diffusion from the VGND rail edge into the n-well cannot keep its height (device W) while
    the nwell edge moves up more than the rail edge: the y stage names the line."""
    bad = case_from(CASE, [("<< locali >>", "<< ndiff >>\nrect 100 40 140 300\n<< locali >>")], run_dir / "case_pad.mag")
    line = next(i for i, t in enumerate(bad.read_text().splitlines(), 1) if t == "rect 100 40 140 300")
    with pytest.raises(InputError, match=rf"case_pad.mag:{line}: no y stretch keeps every y distance"):
        retarget(bad, "hd272", "hs333", run_dir / "out")
    assert not (run_dir / "out").exists()


@pytest.mark.parametrize("cell", [c for c in CELLS if c.kind == "logic"], ids=lambda c: c.name)
@pytest.mark.plant("retarget_equality", "same cell", "past", "inside")
def test_split_contact_gives_the_same_cell(results, cell, run_dir, planted):
    """Planted (R11.1): a copy with the first poly contact split into two strips retargets to the
    very same .mag and LEF as the drawing."""
    res, out = results[cell.name]
    for shift, must_catch in ((0, False), (1, True)):
        folder = run_dir / f"shift{shift}"
        folder.mkdir(exist_ok=True)
        split = split_first_contact(cell.source_mag, folder / f"{cell.name}.mag", "polycont", shift)
        again = retarget(split, "hd272", "hs333", folder / "out", kind=cell.kind, prove=False)   # the drawing is compared; z3 adds nothing
        same = all((folder / "out" / f"{cell.name}{s}").read_bytes() == (out / f"{cell.name}{s}").read_bytes()
                   for s in (".mag", ".lef"))
        what = f"{cell.name}: first poly contact split into strips" + (", moved up 5 nm" if shift else "")
        if must_catch:    # the equality is not blind: 5 nm off is a different cell
            assert planted(what, "retarget gives a different cell", not same)
        else:
            assert not planted(what, "retarget gives a different cell", not same, must_catch=False)
            assert again.sites == res.sites


def least_definite_rlimit(check, limit, steps=40):
    """The least rlimit at which `check(rlimit)` gives a definite verdict (sat or unsat), found by
    bisection between 1 and `limit` (at most `steps` steps): None if even `limit` gives none."""
    if check(limit) == "unknown":
        return None
    lo, hi = 0, limit            # check(lo) unknown (or lo = 0), check(hi) definite
    for _ in range(steps):
        if hi - lo <= 1:
            return hi
        mid = (lo + hi) // 2
        if check(mid) == "unknown":
            lo = mid
        else:
            hi = mid
    raise AssertionError(f"bisection did not close within {steps} steps ({lo}..{hi})")


@pytest.mark.parametrize("which", ["width-1", "width"])
@pytest.mark.parametrize("cell", [c for c in CELLS if c.kind == "logic"], ids=lambda c: c.name)
@pytest.mark.plant("z3_limit", "rlimit count", "past", "inside")
def test_z3_count_limit_is_a_gate(results, cell, which, planted):
    """R11.1 for z3's count limit (rlimit, never seconds), on each of the proof's two checks: the
    least count at which the check gives its verdict (bisection) is within Z3_RLIMIT; one count
    less ends "unknown" (no verdict, which test_minimum_width_proved rejects), and at that count
    the verdict is the proof's again. The count of each check is its own (a fresh z3 context)."""
    from dorow.retarget import solve
    res, _ = results[cell.name]
    problem, x = res.stages["problem"], res.stages["solution"].x
    if which == "width-1":
        edges = solve.projection(problem)
        def check(rlimit):
            return solve.z3_check(problem, res.sites - 1, rlimit=rlimit, edges=edges)[0]
        want = "unsat"
    else:
        def check(rlimit):
            return solve.z3_check_full(problem, res.sites, rlimit=rlimit, fixed=x)[0]
        want = "sat"
    least = least_definite_rlimit(check, solve.Z3_RLIMIT)
    assert least is not None, f"{which}: no verdict within rlimit {solve.Z3_RLIMIT}"
    below, at = check(least - 1), check(least)
    print(f"{cell.name} {which}: least rlimit for a verdict {least} of {solve.Z3_RLIMIT}; at {least - 1}: {below}, "
          f"at {least}: {at}")
    assert planted(f"{cell.name} z3 {which}: rlimit one count below the least that decides", "z3 definite verdict",
                   below != want)
    assert not planted(f"{cell.name} z3 {which}: rlimit at the least count that decides", "z3 definite verdict",
                       at != want, must_catch=False)


@pytest.mark.parametrize("cell", [c for c in CELLS if c.kind == "logic"], ids=lambda c: c.name)
def test_projection_gives_the_whole_graphs_verdict(results, cell):
    """R2.4: z3 proves width - 1 on the constraint graph projected onto the origin, the width and
    the landing spots (solve.projection); on the whole graph, every node a variable, z3 gives the
    same verdict at width - 1 and at the width."""
    from dorow.retarget import solve
    res, _ = results[cell.name]
    problem = res.stages["problem"]
    for sites in (res.sites - 1, res.sites):
        projected, whole = solve.z3_check(problem, sites)[0], solve.z3_check_full(problem, sites)[0]
        print(f"{cell.name} at {sites} sites: projected {projected}, whole graph {whole}")
        assert projected == whole != "unknown"


@pytest.mark.plant("z3_projection", "same verdict", "past", "inside")
@pytest.mark.parametrize("cell", [c for c in CELLS if c.kind == "logic"], ids=lambda c: c.name)
def test_planted_weakened_projection_is_caught(results, cell, planted):
    """R11.1 for the projection check: the projected constraints with every edge into the width
    node one site weaker (a projection that lost what sets the width) give "sat" at width - 1
    where the whole graph gives "unsat"; the projection as computed gives the same verdict."""
    from dorow.retarget import solve
    res, _ = results[cell.name]
    problem = res.stages["problem"]
    edges = solve.projection(problem)
    weak = {(u, v): d - problem.site if v == solve.WIDTH else d for (u, v), d in edges.items()}
    whole = solve.z3_check_full(problem, res.sites - 1)[0]
    for name, projected, must_catch in (("as computed", edges, False), ("every edge into WIDTH one site weaker", weak, True)):
        verdict = solve.z3_check(problem, res.sites - 1, edges=projected)[0]
        what = f"{cell.name}: projection {name}, at {res.sites - 1} sites"
        if must_catch:
            assert planted(what, "same verdict as the whole graph", verdict != whole), (verdict, whole)
        else:
            assert not planted(what, "same verdict as the whole graph", verdict != whole, must_catch=False), (verdict, whole)


@pytest.mark.parametrize("off_grid_steps", [1, 0])
def test_pin_that_cannot_reach_a_track_is_named(off_grid_steps):
    """R2.5: the track constraint stays a real constraint. case_pad's one pin with its landing
    spot held (two added edges) one grid step right of an li1 track: no layout, and the error
    names pin A and its label's .mag line; held on the track, CP-SAT finds the layout."""
    from dorow.retarget import solve
    ctx = retarget(CASE, "hd272", "hs333", None, stages=("read", "stretch", "constrain"))
    problem = ctx["problem"]
    pin, spots, pitch, offset = problem.pin_tracks[0]
    spot = spots[0]
    held = offset + pitch - (spot.x2 - spot.x1) // 2 + off_grid_steps
    problem.graph.add_edge(solve.ORIGIN, spot.L, weight=held, why="held for this test")
    problem.graph.add_edge(spot.L, solve.ORIGIN, weight=-held, why="held for this test")
    line = next(i for i, t in enumerate(CASE.read_text().splitlines(), 1) if t.startswith("flabel locali") and t.endswith(" A"))
    if off_grid_steps:
        with pytest.raises(InputError, match=rf"case_pad.mag:{line}: no layout within \d+ sites: no landing spot of "
                                             rf"pin A \(label line {line}\) can reach an li1 track"):
            solve.minimise(problem)
    else:
        assert solve.minimise(problem).sites >= 1
