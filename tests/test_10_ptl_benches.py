"""Rung 10: the PTL XOR2 benches (R5.1, R5.2, R11.1, R11.2).

Our own ngspice benches (dorow.bench: no measurement code shared with the characterizer) on the
built libraries: the sizing sweep, the cell beside the kit's xor2_1 / xnor2_1, our bench against
our Liberty, and a path inv_1 -> xor2 -> xor2 -> inv_1 timed by OpenSTA on our Liberty against
ngspice on the extracted netlists; and every Liberty entry type of every logic cell of the cell
table (both templates, the CI corners) against our own simulation between table indices
(dorow.bench.libcheck, R11.2). The reports they write must equal the committed ones
(lib/reports/). Every gate has its planted cases just past its limit on each side and one just
inside; damaged Liberty copies must be caught.
"""
import math
from pathlib import Path

import pytest

import dorow.bench as bench
from dorow import build, cells
from dorow.bench import common, entries, kitcompare, libcheck, pathcheck, plant
from dorow.paths import LIB

import entrygates

TEMPLATES = ("hd272", "hs333")
PLAN = common.load_plan()
PATH_CORNERS = PLAN["path"]["corners"]
CELL = PLAN["kit_compare"]["cell"]


@pytest.fixture(scope="module")
def figures(stages):
    """The benches as the main job runs them (build.benches), once per session."""
    return stages.bench()


# ---- part 1: sizing ------------------------------------------------------------------------------

def test_sizing_chosen_size_is_the_cdl(figures):
    """The size the report calls chosen is the one the hand CDL carries."""
    ch = PLAN["sizing"]["chosen"]
    text = cells.by_name(CELL).cdl.read_text()
    import re
    sizes = {(m.group(1), float(m.group(2)), float(m.group(3)))
             for m in re.finditer(r"(sky130_fd_pr__\S+)\s+w=([\d.]+)\s+l=([\d.]+)", text)}
    assert sizes == {("sky130_fd_pr__nfet_01v8", ch["pass_w_um"], 0.15),
                     ("sky130_fd_pr__pfet_01v8_hvt", ch["pullup_w_um"], ch["pullup_l_um"])}, sizes


@pytest.mark.parametrize("corner", PLAN["sizing"]["corners"])
def test_sizing_levels(figures, corner):
    """R8 on every size of the sweep: each static output within the limit of its rail."""
    limit_mv = PLAN["sizing"]["max_level_loss_v"] * 1e3
    rows = figures["sizing"][corner]
    ch = PLAN["sizing"]["chosen"]
    for f in rows:
        s = f.size
        tag = " (chosen)" if (s.pass_w, s.pullup_w, s.pullup_l) == (ch["pass_w_um"], ch["pullup_w_um"], ch["pullup_l_um"]) else ""
        print(f"sizing {corner} pass W {s.pass_w} pull-up {s.pullup_w}/{s.pullup_l}{tag}: tpd {f.tpd_ps:.1f} ps, "
              f"E {f.energy_fj:.1f} fJ, level loss {f.level_loss_mv:.3f} mV, C_A {f.cin_a_ff:.2f} fF, C_B {f.cin_b_ff:.2f} fF")
    bad = [f for f in rows if not common.level_ok(f.level_loss_mv / 1e3, 0.0, limit_mv / 1e3)]
    assert not bad, [(f.size, f.level_loss_mv) for f in bad]


# ---- part 2: beside the kit ----------------------------------------------------------------------

@pytest.mark.parametrize("tpl", TEMPLATES)
def test_kit_compare_figures(figures, tpl):
    b = figures["kit"][tpl]
    for line in kitcompare.table(b):
        print(f"{tpl} {line}")
    ours = b["rows"][0]
    assert "extracted" in ours.label, "the bench must run on our extracted cell, not a hand netlist"
    # every simulated row has all its figures
    for r in b["rows"]:
        assert all(math.isfinite(v) for v in r.tpd_ps.values()) and math.isfinite(r.energy_fj), r
        assert math.isfinite(r.area_um2) and r.area_um2 > 0, r


@pytest.mark.parametrize("tpl", TEMPLATES)
def test_leakage_is_not_gmin(figures, tpl):
    """Each simulated leakage is the cell's, not ngspice's gmin floor: lowering gmin by the plan's
    step moves it by less than the plan's fraction."""
    lk = PLAN["leakage"]
    for r in figures["kit"][tpl]["rows"]:
        if r.leakage_check_pw is None:
            continue
        print(f"{tpl} {r.label}: leakage {r.leakage_pw:.3f} pW at gmin {lk['gmin']:g}, "
              f"{r.leakage_check_pw:.3f} pW at {lk['gmin_check']:g}")
        assert common.within(r.leakage_check_pw, r.leakage_pw, lk["gmin_max_relative"]), r


@pytest.mark.parametrize("tpl", TEMPLATES)
def test_bench_matches_liberty(figures, tpl):
    """R11.2: every delay table of our cell's tt Liberty at 50 ps / 5 fF against this bench."""
    checks = figures["liberty_check"][tpl]
    for line in kitcompare.liberty_check_lines(checks):
        print(f"{tpl} {line}")
    for c in checks:
        print(f"{tpl} {c.related}->{c.pin} {c.sense} {c.when or ''} {c.quantity}: Liberty {c.liberty_ps:.1f} ps, "
              f"bench {c.bench_ps:.1f} ps {'ok' if c.passed else 'MISS'}")
    assert checks, f"no timing group of {CELL} in the {tpl} Liberty"
    assert all(c.passed for c in checks)


def _liberty_copy(tpl, edit, run_dir, name):
    src = build.lib_dir(tpl) / f"dorow_{tpl}__{PLAN['kit_compare']['corner']}.lib"
    out = run_dir / name
    out.write_text(edit(src.read_text()))
    return out


def _first_group(tpl):
    lib = common.read_cell(build.lib_dir(tpl) / f"dorow_{tpl}__{PLAN['kit_compare']['corner']}.lib", CELL)
    g = next(g for g in lib.timing if g.related == "A" and g.pin == "X" and g.sense in ("positive_unate", "negative_unate"))
    return g


@pytest.mark.parametrize("fault", ["halved", "swapped edge", "swapped sense"])
@pytest.mark.plant("bench_liberty", "fault kind", "past")
def test_planted_liberty_fault_caught_by_bench(figures, planted, run_dir, fault):
    """A Liberty copy with one arc of A -> X halved, its rise and fall tables swapped, or its
    sense swapped must fail the bench-vs-Liberty check."""
    tpl = TEMPLATES[0]
    g = _first_group(tpl)
    edits = {"halved": lambda t: plant.scale_arc(t, CELL, "X", "A", 0.5, sense=g.sense),
             "swapped edge": lambda t: plant.swap_edges(t, CELL, "X", "A", sense=g.sense),
             "swapped sense": lambda t: plant.swap_sense(t, CELL, "X", "A", g.sense)}
    lib = _liberty_copy(tpl, edits[fault], run_dir, f"planted_{fault.replace(' ', '_')}.lib")
    checks = kitcompare.liberty_check(figures["kit"][tpl], lib)
    misses = [c for c in checks if not c.passed]
    for c in misses:
        print(f"planted {fault}: {c.related}->{c.pin} {c.sense} {c.quantity}: Liberty {c.liberty_ps:.1f} ps, bench {c.bench_ps:.1f} ps")
    assert planted(f"{tpl} Liberty A->X {g.sense} {fault}", "bench vs Liberty (R11.2)", bool(misses))


# ---- R11.2: every Liberty entry type of every logic cell against our own bench ------------------

ENTRY_JOBS = libcheck.jobs(TEMPLATES)
ENTRY_GROUPS = {"timing": libcheck.TIMING, "power": libcheck.POWER, "capacitance": libcheck.CAPS,
                "leakage": libcheck.LEAKAGE, "limits": libcheck.LIMITS}
LOGIC_CELLS = [c.name for c in libcheck.logic_cells()]


def _entries(figures, cell, tpl, corner):
    return figures["liberty_entries"][(cell, tpl, corner)]


@pytest.mark.parametrize("group", ENTRY_GROUPS)
@pytest.mark.parametrize("cell,tpl,corner", ENTRY_JOBS)
def test_liberty_entries(figures, cell, tpl, corner, group):
    """Each entry of the group's types (cell_rise ... max_capacitance) of the cell's Liberty at this
    template and corner agrees with our own simulation of the extracted netlist (R11.2); the timing
    group also covers every arc the bench sees (no group missing, none twice)."""
    c = _entries(figures, cell, tpl, corner)
    mine, missing = c.select(ENTRY_GROUPS[group], ("timing group",) if group == "timing" else ())
    assert not missing, f"{cell}: no entry of {missing} compared"
    assert all(e.passed for e in mine), [e.text() for e in mine if not e.passed]


@pytest.mark.parametrize("cell,tpl,corner", ENTRY_JOBS)
def test_liberty_entries_point_between_indices(figures, cell, tpl, corner):
    """The tables are compared at a point strictly between index values (no grid point), inside
    the grid, and the bench saw an edge for every timing table (the run is not vacuous)."""
    c = _entries(figures, cell, tpl, corner)
    lib = common.read_cell(c.liberty, cell)
    slew, load = c.figures.point
    i1, i2, _ = next(iter(lib.timing[0].tables.values()))
    print(f"{tpl} {corner} {cell}: point {slew * 1e3:.2f} ps, {load * 1e3:.3f} fF; slew index {i1}, load index {i2}; "
          f"bench run {c.figures.seconds:.1f} s")
    match = PLAN["liberty_entries"]["tolerance"]["index_match_relative"]
    for v, idx in ((slew, i1), (load, i2)):
        assert min(idx) < v < max(idx)
        assert not any(libcheck.index_equal(v, x, match) for x in idx), (v, idx)
    assert c.figures.edges and all(math.isfinite(e.delay_ns) and math.isfinite(e.transition_ns) for e in c.figures.edges)


@pytest.mark.parametrize("cell,tpl,corner", ENTRY_JOBS)
def test_liberty_entries_leakage_gmin_independent(figures, cell, tpl, corner):
    """The bench's leakage is the cell's, not gmin's: every state's VPWR leakage moves by less than
    the plan's fraction when gmin is lowered by the plan's step."""
    lk = PLAN["leakage"]
    for pins, vp, vi, vp2, vi2 in _entries(figures, cell, tpl, corner).figures.leakage:
        print(f"{tpl} {corner} {cell} {libcheck.state_text(pins)}: VPWR {vp * 1e3:.4f} pW at gmin {lk['gmin']:g}, "
              f"{vp2 * 1e3:.4f} pW at {lk['gmin_check']:g}; inputs {vi * 1e3:.4f} / {vi2 * 1e3:.4f} pW")
        assert common.within(vp2, vp, lk["gmin_max_relative"]), (pins, vp, vp2)


def _tolerance_of(kind):
    t = PLAN["liberty_entries"]["tolerance"][libcheck.TOLERANCE_OF[kind]]
    return entries.with_floor(t)


def _limit_caught(lib, fault):
    """Whether the limits gate must catch a limit fault (an input max_transition or an output
    max_capacitance moved), from the Liberty's own tables at the planted value (the bench then
    decides by simulation): past the top index, or a worst transition there above the output
    max_transition or (below the top index) short of it."""
    kind, pin, value = fault.predict
    top_slew, top_load = libcheck.top_indices(lib, pin if kind == "output" else None)
    top = top_load if kind == "output" else top_slew
    tol = PLAN["liberty_entries"]["tolerance"]
    t_max = libcheck.charz_output_max_transition()
    over = value > top * (1 + tol["index_match_relative"])
    below = value < top * (1 - tol["index_match_relative"])
    if over or not libcheck.limit_agrees(fault.planted, t_max, below, tol["limits"]):
        return True
    if kind == "input" and below:     # a bound input: an output it reaches must show C_fast (libcheck.fast_point)
        bottom = libcheck.bottom_slew(lib)
        fraction = libcheck.charz_limits()["min_capacitance_fraction"]
        reached = {g.pin for g in lib.timing if g.related == pin}
        return not any(lib.max_capacitance[o] / fraction <= libcheck.top_indices(lib, o)[1] * (1 + tol["index_match_relative"])
                       and libcheck.limit_agrees(max(common.lookup(t, bottom, lib.max_capacitance[o] / fraction)
                                                     for g in lib.timing if g.pin == o
                                                     for q, t in g.tables.items() if q.endswith("_transition")),
                                                 t_max, True, tol["limits"]) for o in reached)
    return False


_FAULTS = {}


def _faults(figures, cell):
    """Every applicable fault of the cell over every template and corner: [(check, fault)]."""
    if cell not in _FAULTS:
        out = []
        for (name, tpl, corner), c in figures["liberty_entries"].items():
            if name != cell:
                continue
            lib = common.read_cell(c.liberty, cell)
            for f in plant.entry_faults(cells.by_name(cell), c.entries, lib, _tolerance_of):
                if f.predict:
                    f.planted = plant.predicted_transition(lib, *f.predict)
                    f.caught_if = _limit_caught(lib, f)
                out.append((c, f))
        _FAULTS[cell] = out
    return _FAULTS[cell]


@pytest.mark.parametrize("entry_type", libcheck.ENTRY_TYPES)
@pytest.mark.parametrize("cell", LOGIC_CELLS)
@pytest.mark.plant("bench_liberty", "fault kind", "past")
def test_planted_liberty_entry_faults(figures, planted, run_dir, cell, entry_type):
    """On a copy of the Liberty, each fault of plant.FAULT_KINDS that applies to this entry type
    (factor 2, rise taken for fall, flipped sense, min taken for max), planted on an entry that
    agrees with the bench, must make the check report a new miss wherever the damaged value lies
    outside the tolerance; where every candidate stays inside it (two confusable values too close
    to tell apart), the figures are printed. Factor 2 must always be caught. Of each kind the
    candidate farthest outside the tolerance is planted (over both templates and corners)."""
    faults = [(c, f) for c, f in _faults(figures, cell) if f.entry_type == entry_type]
    assert faults, f"{cell}: no {entry_type} entry agrees with the bench anywhere, so no fault can be shown caught"
    cell_row = cells.by_name(cell)
    # max_transition: the input rule and the output rule are separate checks, each gets its plants
    classes = sorted({f.target.split()[0] for _, f in faults}) if entry_type == "max_transition" else [None]
    for kind, where in ((k, w) for k in plant.FAULT_KINDS for w in classes):
        mine = [(c, f) for c, f in faults if f.kind == kind and (where is None or f.target.split()[0] == where)]
        kind_text = kind if where is None else f"{kind} ({where} pins)"
        best = plant.farthest(mine, f"{cell} {entry_type} {kind_text}")
        assert best or kind != "factor 2", f"{cell} {entry_type}: a factor of 2 lies inside the tolerance"
        if not best:
            continue
        c, f = best
        src = Path(c.liberty)
        lib = run_dir / f"planted_{cell}_{c.template}_{c.corner}_{entry_type}_{kind_text.replace(' ', '_')}.lib"
        lib.write_text(f.edit(src.read_text()))
        assert lib.read_text() != src.read_text(), f"the planted edit changed nothing: {f.text()}"
        limits = None
        if f.limits:
            limits = libcheck.resimulate_limits(c.figures, cell_row, src.parent, run_dir / "limits", lib)
        base = {(e.kind, e.where) for e in c.misses()}
        got = libcheck.compare(c.figures, cell_row, lib, PLAN, limits)
        new = [e for e in got if not e.passed and (e.kind, e.where) not in base]
        for e in new:
            print(f"planted {f.text()} -> {e.text()}")
        caught = planted(f"{c.template} {c.corner} {cell} Liberty {f.entry_type} {kind}: {f.target}",
                         f"Liberty {f.entry_type} vs bench (R11.2)", bool(new))
        assert caught, f"not caught: {f.text()}"


@pytest.mark.plant("bench_liberty", "entry", "past above", "past below", "inside")
@pytest.mark.plant("bench_liberty", "limits", "past", "inside")
def test_gate_liberty_entries_tolerances(planted):
    """R11.1 for every tolerance of the Liberty-entry check: just past the relative limit on each
    side and just past the absolute floor on each side must fail, just inside must pass."""
    tols = PLAN["liberty_entries"]["tolerance"]
    for name in ("delay", "transition", "power", "capacitance", "leakage"):
        entrygates.plant_tolerance(planted, name, entries.with_floor(tols[name]))
    entrygates.plant_limits(planted, tols["limits"], tols["index_match_relative"], "load")


# ---- part 3: the path check ----------------------------------------------------------------------

@pytest.mark.gap("G1")
@pytest.mark.parametrize("corner", PATH_CORNERS)
@pytest.mark.parametrize("tpl", TEMPLATES)
def test_path_check(figures, tpl, corner):
    r = figures["path"][(tpl, corner)]
    print(f"path {tpl} {corner}: {r.text()}")
    for edge, pts in r.sta_points.items():
        print(f"  STA path to OUT {edge}: " + ", ".join(f"{pin} {e} {arr:.1f} ps" for net, e, pin, slew, arr in pts))
    print(f"  ngspice arrivals: " + ", ".join(f"{n} {e} {v:.1f}" for (n, e), v in sorted(r.spice_arrivals_ps.items(), key=lambda x: x[1])))
    assert r.passed, r.text()


@pytest.mark.gap("G1")
@pytest.mark.parametrize("tpl", TEMPLATES)
@pytest.mark.plant("path_check", "halved arc", "past")
def test_planted_halved_xor_arc_fails_path_check(figures, planted, run_dir, tpl):
    """A Liberty copy with one XOR arc's delays halved must fail the path check at tt on an edge
    the unplanted Liberty passes: a fault is caught only where the check's verdict flips (a check
    that already fails shows nothing). The arc: the XOR arc with the largest delay on the worst
    STA paths, halved for both pins of its complementary pair (STA takes the later of a pair, so
    halving one pin's tables alone is masked by its partner's; the bench-vs-Liberty check above
    catches a single pin's table)."""
    corner = PATH_CORNERS[0]
    r = figures["path"][(tpl, corner)]
    arcs = []
    for edge in ("rise", "fall"):
        rep = r.sta_report.split(f"-- OUT {edge}")[1].split("-- OUT ")[0]
        pts = {pin: arr for net, e, pin, slew, arr in pathcheck.sta_points(rep)}
        for inst, frm, to in pathcheck.sta_path_arcs(rep):
            if pathcheck.MAIN.instances[inst][0] == CELL:
                arcs.append((pts.get(f"{inst}/{to}", 0) - _arrival_before(pts, inst, rep), frm, to))
    delay, related, pin = max(arcs)
    pair = [related] + ([cells.by_name(CELL).partner(related)] if cells.by_name(CELL).partner(related) else [])
    src = build.lib_dir(tpl) / f"dorow_{tpl}__{corner}.lib"
    text = src.read_text()
    for rel in pair:
        text = plant.scale_arc(text, CELL, pin, rel, 0.5)
    lib = run_dir / f"planted_{tpl}_{related}_{pin}_halved.lib"
    lib.write_text(text)
    sta_ps, _ = pathcheck.sta(lib, run_dir / "sta")
    ok = {e: pathcheck.path_agrees(sta_ps[e], r.spice_ps[e], PLAN["path"]["max_relative"]) for e in ("rise", "fall")}
    print(f"planted {tpl} {'/'.join(pair)}->{pin} halved ({delay:.1f} ps on the path): STA rise {sta_ps['rise']:.1f} "
          f"fall {sta_ps['fall']:.1f} ps against ngspice {r.spice_ps['rise']:.1f} / {r.spice_ps['fall']:.1f} ps "
          f"(unplanted STA {r.sta_ps['rise']:.1f} / {r.sta_ps['fall']:.1f}, verdicts {r.passed_edge('rise')} / "
          f"{r.passed_edge('fall')}; planted {ok['rise']} / {ok['fall']})")
    flipped = any(r.passed_edge(e) and not ok[e] for e in ("rise", "fall"))
    assert planted(f"{tpl} Liberty {CELL} {'/'.join(pair)}->{pin} delays halved", "path check STA vs ngspice", flipped), \
        ("the unplanted Liberty already fails the path check on both edges" if not any(map(r.passed_edge, ("rise", "fall")))
         else "the halved arc moves STA by less than the tolerance")


def _arrival_before(points, inst, report):
    """Arrival at the input pin of `inst` on the reported path (ps)."""
    import re
    for line in report.splitlines():
        m = re.match(r"^\s*([-\d.]+)\s+([-\d.]+)\s+([-\d.]+)\s+[v^]\s+%s/\w+\s+\(" % inst, line)
        if m:
            return float(m.group(3)) * 1e3
    return 0.0


# ---- reports -------------------------------------------------------------------------------------

@pytest.mark.parametrize("name", bench.REPORTS)
def test_committed_report_matches(figures, name):
    committed = LIB / "reports" / name
    regenerated = figures["reports"][name]
    assert committed.is_file(), f"{committed} missing: make library UPDATE=1"
    diffs = common.report_differences(committed.read_text(), regenerated.read_text(), PLAN["reports"]["max_relative"])
    print(f"{name}: {len(diffs)} differences from {committed}")
    assert not diffs, diffs[:10]


def test_datasheet_section(figures):
    for t in TEMPLATES:
        text = bench.datasheet_section(figures, t)
        print(text)
        assert text.startswith("## Beside the kit") and CELL in text


# ---- R11.1: every gate just past its limit on each side, and just inside -------------------------

@pytest.mark.plant("path_check", "tolerance", "past above", "past below", "inside")
def test_gate_path_tolerance(planted):
    tol = PLAN["path"]["max_relative"]
    spice = 200.0
    over = pathcheck.path_agrees(spice * (1 + tol + 0.001), spice, tol)
    under = pathcheck.path_agrees(spice * (1 - tol - 0.001), spice, tol)
    assert planted(f"STA {100 * (tol + 0.001):.1f} % over ngspice", "path check", not over)
    assert planted(f"STA {100 * (tol + 0.001):.1f} % under ngspice", "path check", not under)
    assert pathcheck.path_agrees(spice * (1 + tol - 0.001), spice, tol)
    assert pathcheck.path_agrees(spice * (1 - tol + 0.001), spice, tol)


@pytest.mark.plant("bench_liberty", "entry", "past above", "past below", "inside")
def test_gate_liberty_check_tolerance(planted):
    lc = PLAN["liberty_check"]
    rel, ab = lc["max_relative"], lc["max_abs_ns"] * 1e3
    big = 100.0                     # relative limit rules (5 ps > 2 ps)
    assert planted("Liberty 5.1 % over the bench", "bench vs Liberty", not common.within(big * (1 + rel + 0.001), big, rel, ab))
    assert planted("Liberty 5.1 % under the bench", "bench vs Liberty", not common.within(big * (1 - rel - 0.001), big, rel, ab))
    assert common.within(big * (1 + rel - 0.001), big, rel, ab)
    small = 20.0                    # absolute limit rules (2 ps > 1 ps)
    assert planted("Liberty 2.1 ps over a 20 ps bench delay", "bench vs Liberty", not common.within(small + ab + 0.1, small, rel, ab))
    assert planted("Liberty 2.1 ps under a 20 ps bench delay", "bench vs Liberty", not common.within(small - ab - 0.1, small, rel, ab))
    assert common.within(small + ab - 0.1, small, rel, ab)


@pytest.mark.plant("bench_gates", "gmin", "past above", "past below", "inside")
def test_gate_gmin(planted):
    m = PLAN["leakage"]["gmin_max_relative"]
    ref = 4.0
    assert planted(f"leakage {100 * (m + 0.001):.1f} % up at lower gmin", "gmin independence",
                   not common.within(ref * (1 + m + 0.001), ref, m))
    assert planted(f"leakage {100 * (m + 0.001):.1f} % down at lower gmin", "gmin independence",
                   not common.within(ref * (1 - m - 0.001), ref, m))
    assert common.within(ref * (1 + m - 0.001), ref, m)


@pytest.mark.plant("bench_gates", "settled", "past", "inside")
def test_gate_settled(planted):
    f, vdd = PLAN["stimulus"]["settled_fraction"], 1.8
    d = f * vdd
    assert planted("output 1 mV short of the settle band below VDD", "bench settle check", not common.settled(vdd - d - 0.001, vdd, vdd, f))
    assert planted("output 1 mV past the settle band above 0 V", "bench settle check", not common.settled(d + 0.001, 0.0, vdd, f))
    assert common.settled(vdd - d + 0.001, vdd, vdd, f)


@pytest.mark.plant("bench_gates", "level", "past", "inside")
def test_gate_level(planted):
    lim = PLAN["sizing"]["max_level_loss_v"]
    assert planted("static high 101 mV below VDD", "R8 level", not common.level_ok(1.8 - lim - 0.001, 1.8, lim))
    assert planted("static low 101 mV above 0 V", "R8 level", not common.level_ok(lim + 0.001, 0.0, lim))
    assert planted("static high 101 mV above VDD", "R8 level", not common.level_ok(1.8 + lim + 0.001, 1.8, lim))
    assert common.level_ok(1.8 - lim + 0.001, 1.8, lim)


@pytest.mark.plant("report_equality", "number", "past above", "past below", "inside")
@pytest.mark.plant("report_equality", "text", "past")
def test_gate_report_equality(figures, planted):
    m = PLAN["reports"]["max_relative"]
    text = figures["reports"][bench.REPORTS[1]].read_text()
    import re
    # a number with enough digits that one unit of its last digit is well under the limit
    k = next(i for i, n in enumerate(re.findall(r"(?<![\w.])-?\d+\.\d+", text)) if abs(float(n)) >= 100)
    for sign, word in ((1, "high"), (-1, "low")):
        bad = plant.scale_number(text, k, 1 + sign * (m + 0.001))
        assert planted(f"report number {100 * (m + 0.001):.1f} % {word}", "committed report equality",
                       bool(common.report_differences(text, bad, m)))
    assert not common.report_differences(text, plant.scale_number(text, k, 1 + m - 0.001), m)
    assert planted("report word changed", "committed report equality",
                   bool(common.report_differences(text, text.replace("worst", "best", 1), m)))


# ---- the goals: width and delay beside the kit's hs cell ----------------------------------------

GOALS = PLAN["goals"]


@pytest.mark.parametrize("tpl", sorted(GOALS["max_sites"]))
def test_width_goal(stages, tpl):
    r = stages.prepare(tpl)[GOALS["cell"]]
    print(f"{GOALS['cell']} {tpl}: {r.sites} sites (goal <= {GOALS['max_sites'][tpl]})")
    assert bench.width_ok(r.sites, GOALS["max_sites"][tpl])


def test_tpd_goal_beside_kit_hs(stages):
    from dorow.kitref import kit_cell
    from dorow.views import datasheet, liberty
    stages.views("hs333")
    ours = liberty.read_liberty(build.lib_dir("hs333") / liberty.liberty_filename("hs333", "tt_025C_1v80"))
    load = GOALS["compare_load_pf"]
    mine = datasheet.figures(ours["cells"][GOALS["cell"]], GOALS["compare_slew_ns"], (load,))["tpd"][load]
    kit = datasheet.figures(kit_cell("hs", GOALS["tpd_at_most_kit_hs"]), GOALS["compare_slew_ns"], (load,))["tpd"][load]
    print(f"worst tpd at {GOALS['compare_slew_ns'] * 1e3:g} ps / {load * 1e3:g} fF, tt: {GOALS['cell']} hs333 "
          f"{mine * 1e3:.1f} ps, kit {GOALS['tpd_at_most_kit_hs']} {kit * 1e3:.1f} ps")
    assert bench.tpd_ok(mine, kit)


@pytest.mark.plant("goals", "width", "past", "inside")
@pytest.mark.plant("goals", "delay", "past", "inside")
def test_gate_goals(planted):
    limit = GOALS["max_sites"]["hs333"]
    assert planted(f"xor2 {limit + 1} sites on hs333", "width goal", not bench.width_ok(limit + 1, limit))
    assert bench.width_ok(limit, limit)
    kit = 1.0  # any delay: the gate compares ours with the kit's
    assert planted("xor2 tpd 0.1 % above the kit's hs xor2_1", "delay goal", not bench.tpd_ok(kit * 1.001, kit))
    assert bench.tpd_ok(kit * 0.999, kit)
