"""Rung 10b: every Liberty entry type of every sequential cell against our own bench (R11.1, R11.2).

dorow.bench.seqcheck simulates each sequential cell of the cell table (both templates, the CI
corners) on its extracted netlist with its own stimulus, measurements and bisection (no code shared
with the characterizer) and compares every entry of the cell's Liberty: delay groups (clock edge,
clear, preset), output and input internal_power, pin capacitance, leakage per state and
cell_leakage_power, setup / hold, recovery / removal, min_pulse_width, max_transition and
max_capacitance. Damaged Liberty copies (a factor of 2, a swapped edge, a swapped side, a flipped
sense, min taken for max) must be caught; every tolerance and the bench's own constraint criterion
have their planted cases just past each side and just inside.
"""
import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np
import pytest

from dorow import cells
from dorow.bench import common, plant, seqcheck

import entrygates

TEMPLATES = ("hd272", "hs333")
PLAN = common.load_plan()
SEQ = seqcheck.plan_section(PLAN)
SEQ_JOBS = seqcheck.jobs(TEMPLATES)
SEQ_CELLS = [c.name for c in seqcheck.sequential_cells()]
GROUPS = {"timing": seqcheck.TIMING, "power": seqcheck.POWER, "capacitance": seqcheck.CAPS,
          "leakage": seqcheck.LEAKAGE, "constraints": seqcheck.CONSTRAINTS, "limits": seqcheck.LIMITS}
COVERAGE = ("timing group", "constraint group")


@pytest.fixture(scope="module")
def figures(stages):
    """The benches as the main job runs them (build.benches), once per session."""
    return stages.bench()


def _check(figures, cell, tpl, corner):
    return figures["sequential_entries"][(cell, tpl, corner)]


@pytest.mark.parametrize("group", GROUPS)
@pytest.mark.parametrize("cell,tpl,corner", SEQ_JOBS)
def test_sequential_entries(figures, cell, tpl, corner, group):
    """Each entry of the group's types in the cell's Liberty at this template and corner agrees
    with our own simulation of the extracted netlist (R11.2); the timing and constraint groups also
    cover every arc and every constraint the bench sees (none missing)."""
    c = _check(figures, cell, tpl, corner)
    mine, missing = c.select(GROUPS[group], COVERAGE if group in ("timing", "constraints") else ())
    assert not missing, f"{cell}: no entry of {missing} compared"
    assert all(e.passed for e in mine), [e.text() for e in mine if not e.passed]


@pytest.mark.parametrize("cell,tpl,corner", SEQ_JOBS)
def test_sequential_point_between_indices(figures, cell, tpl, corner):
    """Tables are read strictly between index values, inside the grid; the bench saw every edge,
    every reachable state and closed every bisection (the run is not vacuous)."""
    c = _check(figures, cell, tpl, corner)
    lib = seqcheck.read_lib(c.liberty, cell)
    (i1, i2), ci = seqcheck._indices(lib)
    f = c.figures
    print(f"{tpl} {corner} {cell}: point {f.point[0] * 1e3:.2f} ps, {f.point[1] * 1e3:.3f} fF; constraints at "
          f"{f.constraint_point[0] * 1e3:.2f} ps; {len(f.steps)} walk steps, {f.rounds} rounds, {f.seconds:.1f} s")
    match = SEQ["tolerance"]["index_match_relative"]
    for v, idx in ((f.point[0], i1), (f.point[1], i2), (f.constraint_point[0], ci)):
        assert min(idx) < v < max(idx)
        assert not any(seqcheck.index_equal(v, x, match) for x in idx), (v, idx)
    assert f.edges and all(math.isfinite(e.delay_ns) and math.isfinite(e.transition_ns) for e in f.edges)
    model = seqcheck.Model(cells.by_name(cell))
    assert len(f.leakage) == len(model.reachable())
    # the input-power walk measured each input's edge out of every state its internal power names
    for p in model.inputs:
        for rising in (True, False):
            want = {s for s in model.reachable() if s[0][model.inputs.index(p)] == (0 if rising else 1)
                    and seqcheck.input_power_state(model, p, s) and model.outputs(model.toggle(s, p)) == model.outputs(s)}
            got = [sf.state for sf in f.power_steps if sf.pin == p and sf.rising == rising]
            print(f"{p} {'rise' if rising else 'fall'}: {len(got)} measured edges, {len(want)} states")
            assert want and sorted(got) == sorted(want), (p, rising)
    resolution = max(abs(pr.hi - pr.lo) for pr in f.constraints if not pr.at_floor)
    print(f"bisection resolution {resolution * 1e3:.2f} ps")
    assert resolution < min(SEQ["tolerance"][k]["max_abs_ns"] for k in seqcheck.CONSTRAINTS)


@pytest.mark.parametrize("cell,tpl,corner", SEQ_JOBS)
def test_sequential_leakage_gmin_independent(figures, cell, tpl, corner):
    """The bench's leakage is the cell's, not gmin's: every state within the plan's fraction when
    gmin is lowered by the plan's step."""
    lk = PLAN["leakage"]
    for vals, vp, vp2 in _check(figures, cell, tpl, corner).figures.leakage:
        print(f"{tpl} {corner} {cell} {seqcheck.state_text(vals)}: {vp * 1e3:.4f} pW, {vp2 * 1e3:.4f} pW at {lk['gmin_check']:g}")
        assert common.within(vp2, vp, lk["gmin_max_relative"]), (vals, vp, vp2)


# ---- planted faults on Liberty copies --------------------------------------------------------

FAULT_KINDS = ("factor 2", "rise for fall", "swapped side", "flipped sense", "min for max")
PARTNER = {"cell_rise": "cell_fall", "cell_fall": "cell_rise", "rise_transition": "fall_transition",
           "fall_transition": "rise_transition", "rise_power": "fall_power", "fall_power": "rise_power",
           "rise_constraint": "fall_constraint", "fall_constraint": "rise_constraint",
           "rise_capacitance": "fall_capacitance", "fall_capacitance": "rise_capacitance"}
SIDE = {"setup": "hold", "hold": "setup", "recovery": "removal", "removal": "recovery", "clear": "preset",
        "preset": "clear"}
OTHER_SENSE = {"positive_unate": "negative_unate", "negative_unate": "positive_unate"}


@dataclass
class Fault:
    entry_type: str
    kind: str
    target: str
    edit: object          # Liberty text -> damaged text
    planted: float        # the damaged entry's value where the check reads it (nan: decided by simulation)
    bench: float
    tolerance: dict
    limits: bool = False  # the limits move: the limits walk runs again at the damaged limits

    @property
    def distinguishable(self):
        return self.limits or not math.isfinite(self.planted) or not seqcheck.agrees(self.planted, self.bench, self.tolerance)

    @property
    def margin(self):
        if not math.isfinite(self.planted):
            return math.inf
        return abs(self.planted - self.bench) - max(self.tolerance["max_relative"] * abs(self.bench),
                                                     self.tolerance.get("max_abs", 0.0))

    def text(self):
        return (f"{self.entry_type} {self.kind} on {self.target}: Liberty {self.planted:.5g} against bench "
                f"{self.bench:.5g}" if math.isfinite(self.planted) else f"{self.entry_type} {self.kind} on {self.target}")


def edit_nth(text, cell, pin, group, j, edit):
    """The Liberty text with the j-th `group` block (timing | internal_power) of pin replaced."""
    def in_pin(body):
        spans = plant._sub_blocks(body, group)
        a, b = spans[j]
        return body[:a] + edit(body[a:b]) + body[b:]
    return plant.edit_pin(text, cell, pin, in_pin)


def _group(lib, pin, group, j):
    return lib["pins"][pin]["timing" if group == "timing" else "internal_power"][j]


def _read(g, q, fig, constraint=False):
    t = g[q]
    slew, load = fig.point
    c = fig.constraint_point[0]
    if constraint:
        return seqcheck.lookup(t, c, c) if t["index_2"] else seqcheck.lookup(t, c)
    return seqcheck.lookup(t, slew, load) if t["index_2"] else seqcheck.lookup(t, slew)


def entry_faults(check, cell_row):
    """Every fault of FAULT_KINDS that applies to an entry agreeing with the bench: [Fault]."""
    fig = check.figures
    lib = seqcheck.read_lib(check.liberty, cell_row.name)
    out = []
    for e in check.entries:
        if not e.passed or e.kind in COVERAGE:
            continue
        tol = seqcheck.tolerance(PLAN, e.kind) if e.kind not in seqcheck.LIMITS else None
        add = lambda kind, target, edit, planted, limits=False, e=e, tol=tol: out.append(
            Fault(e.kind, kind, target, edit, planted, e.bench, tol or {"max_relative": 0.0}, limits))
        if e.key[0] in ("timing", "power"):
            _, pin, j, q = e.key
            group = "timing" if e.key[0] == "timing" else "internal_power"
            g = _group(lib, pin, e.key[0], j)
            is_cons = e.kind in seqcheck.CONSTRAINTS
            where = f"{e.where} {q}"
            add("factor 2", where, lambda t, pin=pin, j=j, q=q, group=group: edit_nth(
                t, cell_row.name, pin, group, j, lambda b: plant.scale_table(b, q, 2.0)), 2 * e.liberty)
            other = PARTNER[q]
            if other in g:
                add("rise for fall", where, lambda t, pin=pin, j=j, q=q, o=other, group=group: edit_nth(
                    t, cell_row.name, pin, group, j, lambda b: plant.set_table(b, q, plant.group_table(b, o))),
                    _read(g, other, fig, is_cons))
            tt = (g.get("timing_type") or "")
            side = next((SIDE[k] + tt[len(k):] for k in SIDE if tt.startswith(k)), None)
            if group == "timing" and side:
                # the same pin's (or output's) group of the other side: its table taken for this one
                k = next((k for k, h in enumerate(lib["pins"][pin]["timing"]) if h["timing_type"] == side
                          and q in h and (is_cons or h["related_pin"] != g["related_pin"])), None)
                if k is not None:
                    src = lib["pins"][pin]["timing"][k]
                    add("swapped side", f"{where} from {side}", lambda t, pin=pin, j=j, k=k, q=q: _copy_table(
                        t, cell_row.name, pin, j, k, q), _read(src, q, fig, is_cons))
            if group == "timing" and g.get("sense") in OTHER_SENSE:
                add("flipped sense", where, lambda t, pin=pin, j=j, s=g["sense"]: edit_nth(
                    t, cell_row.name, pin, "timing", j, lambda b: plant.set_attr(b, "timing_sense", OTHER_SENSE[s])),
                    math.nan)
            if len(e.values) > 1 and min(e.values) != e.bench and e.bench != 0:
                f = min(e.values) / e.bench
                add("min for max", where, lambda t, pin=pin, j=j, q=q, f=f, group=group: edit_nth(
                    t, cell_row.name, pin, group, j, lambda b: plant.scale_table(b, q, f)), e.liberty * f)
        elif e.key[0] == "pin" and e.kind in seqcheck.CAPS:
            _, pin, q = e.key
            add("factor 2", e.where, lambda t, pin=pin, q=q, v=2 * e.liberty: plant.edit_pin(
                t, cell_row.name, pin, lambda b: plant.set_attr(b, q, v)), 2 * e.liberty)
            if q in PARTNER:
                v = lib["pins"][pin][PARTNER[q]]
                add("rise for fall", e.where, lambda t, pin=pin, q=q, v=v: plant.edit_pin(
                    t, cell_row.name, pin, lambda b: plant.set_attr(b, q, v)), v)
            if len(e.values) > 1 and min(e.values) < e.bench:
                v = e.liberty * min(e.values) / e.bench
                add("min for max", e.where, lambda t, pin=pin, q=q, v=v: plant.edit_pin(
                    t, cell_row.name, pin, lambda b: plant.set_attr(b, q, v)), v)
        elif e.kind == "leakage_power":
            when = e.key[1]
            add("factor 2", e.where, lambda t, w=when, v=2 * e.liberty: plant.edit_leakage(
                t, cell_row.name, w, lambda b: plant.set_attr(b, "value", v)), 2 * e.liberty)
            # the same inputs with the other stored value: that state's figure taken for this one
            flip = {"Q": "!Q", "!Q": "Q", "Q_N": "!Q_N", "!Q_N": "Q_N"}
            other = "&".join(flip.get(x, x) for x in when.split("&"))
            if other in lib["leakage"]:
                v = lib["leakage"][other]
                add("swapped side", f"{e.where} from {other}", lambda t, w=when, v=v: plant.edit_leakage(
                    t, cell_row.name, w, lambda b: plant.set_attr(b, "value", v)), v)
        elif e.kind == "cell_leakage_power":
            for kind, v in (("factor 2", 2 * e.liberty), ("min for max", min(e.values))):
                add(kind, e.where, lambda t, v=v: plant.edit_cell(
                    t, cell_row.name, lambda b: plant.set_attr(b, "cell_leakage_power", v)), v)
        elif e.kind in seqcheck.LIMITS:
            pin = e.key[1]
            attr = e.kind
            simulate = not (attr == "max_transition" and pin in cell_row.outputs)
            add("factor 2", e.where, lambda t, pin=pin, a=attr, v=2 * e.liberty: plant.edit_pin(
                t, cell_row.name, pin, lambda b: plant.set_attr(b, a, v)),
                math.nan if simulate else 2 * e.liberty, limits=simulate)
    return out


def _copy_table(text, cell, pin, j, k, q):
    """Pin's j-th timing group with its q table replaced by the k-th group's q table."""
    src = {}

    def grab(b):
        src["t"] = plant.group_table(b, q)
        return b
    text_same = edit_nth(text, cell, pin, "timing", k, grab)
    return edit_nth(text_same, cell, pin, "timing", j, lambda b: plant.set_table(b, q, src["t"]))


_FAULTS = {}


def _faults(figures, cell):
    if cell not in _FAULTS:
        row = cells.by_name(cell)
        _FAULTS[cell] = [(c, f) for (name, _, _), c in figures["sequential_entries"].items() if name == cell
                         for f in entry_faults(c, row)]
    return _FAULTS[cell]


def caught(check, cell_row, fault, run_dir, plan=PLAN):
    """The damaged Liberty copy through the check: the new misses it makes."""
    src = Path(check.liberty)
    lib = run_dir / f"planted_{cell_row.name}_{check.template}_{check.corner}.lib"
    lib.write_text(fault.edit(src.read_text()))
    assert lib.read_text() != src.read_text(), f"the planted edit changed nothing: {fault.text()}"
    fig = check.figures
    if fault.limits:
        import copy
        fig = copy.copy(fig)
        fig.limits = seqcheck.resimulate_limits(fig, cell_row, Path(fig.netlist), run_dir / "limits", lib, plan)
    base = {(e.kind, e.where) for e in check.misses()}
    return [e for e in seqcheck.compare(fig, cell_row, lib, plan) if not e.passed and (e.kind, e.where) not in base]


@pytest.mark.parametrize("entry_type", seqcheck.ENTRY_TYPES)
@pytest.mark.parametrize("cell", SEQ_CELLS)
@pytest.mark.plant("bench_sequential", "fault kind", "past")
def test_planted_sequential_entry_faults(figures, planted, run_dir, cell, entry_type):
    """On a copy of the Liberty, each fault kind that applies to this entry type (a factor of 2,
    rise taken for fall, the other side's table (setup for hold, recovery for removal, preset for
    clear, the other stored value's leakage), a flipped sense, the minimum over the bench's states or
    cases taken for the worst), planted on an entry that agrees with the bench, must make the check
    report a new miss wherever the damaged value lies outside the tolerance; candidates inside it
    (two confusable values too close to tell apart) are printed. A factor of 2 must always be
    caught. Of each kind the candidate farthest outside the tolerance is planted."""
    faults = [(c, f) for c, f in _faults(figures, cell) if f.entry_type == entry_type]
    assert faults, f"{cell}: no {entry_type} entry agrees with the bench anywhere, so no fault can be shown caught"
    row = cells.by_name(cell)
    for kind in FAULT_KINDS:
        best = plant.farthest([(c, f) for c, f in faults if f.kind == kind], f"{cell} {entry_type} {kind}")
        assert best or kind != "factor 2", f"{cell} {entry_type}: a factor of 2 lies inside the tolerance"
        if not best:
            continue
        c, f = best
        new = caught(c, row, f, run_dir)
        for e in new:
            print(f"planted {f.text()} -> {e.text()}")
        assert planted(f"{c.template} {c.corner} {cell} Liberty {f.entry_type} {kind}: {f.target}",
                       f"Liberty {f.entry_type} vs bench (R11.2)", bool(new)), f"not caught: {f.text()}"


# ---- the gates ----------------------------------------------------------------------------------

@pytest.mark.plant("bench_sequential", "entry", "past above", "past below", "inside")
@pytest.mark.plant("bench_sequential", "limits", "past", "inside")
def test_gate_sequential_tolerances(planted):
    """R11.1 for every tolerance of the sequential check: just past the relative limit on each side
    and just past the absolute floor on each side must fail, just inside must pass; the limits gate
    and the limit-equals-its-rule gate likewise."""
    tols = SEQ["tolerance"]
    for name in [k for k in tols if k not in ("limits", "index_match_relative")]:
        kind = next(q for q, t in seqcheck.TOLERANCE_OF.items() if t == name)
        entrygates.plant_tolerance(planted, name, seqcheck.tolerance(PLAN, kind), negative=True)
    entrygates.plant_limits(planted, tols["limits"], tols["index_match_relative"], "index")


@pytest.mark.plant("bench_sequential", "push-out", "past", "inside")
@pytest.mark.plant("bench_sequential", "glitch", "past", "inside")
def test_gate_constraint_criterion(planted):
    """The bench's own failure criterion (R11.1): a clock-to-output delay just past the push-out
    fraction above the reference fails the probe, just inside passes (an unmeasured delay fails);
    a removal output just past the glitch fraction of VDD off its forced rail fails, just inside
    passes, on either rail."""
    cons = SEQ["constraints"]
    p, step, ref = cons["push_out_fraction"], 0.001, 0.3
    assert planted(f"delay {100 * (p + step):.1f} % over the reference", "constraint push-out",
                   not seqcheck._not_pushed(ref * (1 + p + step), ref, p))
    assert not planted(f"delay {100 * (p - step):.1f} % over the reference", "constraint push-out",
                       not seqcheck._not_pushed(ref * (1 + p - step), ref, p), must_catch=False)
    assert planted("delay not measured (no output edge)", "constraint push-out", not seqcheck._not_pushed(math.nan, ref, p))
    g, vdd = cons["removal_glitch_fraction"], 1.8
    for rail in (0.0, vdd):
        sign = 1 if rail == 0 else -1
        wave = np.full(50, rail)
        past, inside = wave.copy(), wave.copy()
        past[25] = rail + sign * (g + step) * vdd
        inside[25] = rail + sign * (g - step) * vdd
        assert planted(f"removal output {100 * (g + step):.1f} % of VDD off its rail {rail:g} V", "removal glitch",
                       not seqcheck.stays_near(past, rail, vdd, g))
        assert not planted(f"removal output {100 * (g - step):.1f} % of VDD off its rail {rail:g} V", "removal glitch",
                           not seqcheck.stays_near(inside, rail, vdd, g), must_catch=False)
