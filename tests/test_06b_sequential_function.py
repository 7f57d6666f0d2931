"""R3.3/R8/R9 rung for sequential cells: the Verilog model's specify block against the Liberty,
and the sequence check (dorow.sequences) on the Magic-extracted netlist against the Verilog model
at the CI corners: clear and preset priority, releases near a clock edge at the Liberty's
recovery / removal + margin, data at setup / hold + margin, pulses at min_pulse_width + margin,
edges that load 0 and 1, data moving with no edge.

Recomputed here apart from the writer (R11.2): every specify figure from the Liberty tables at the
plan's nominal point, and the near-edge times the check applied. Planted (R11.1): a Liberty setup
figure and a clock-to-Q figure 1 % high and low (the Verilog no longer matches); SET_B and RESET_B
swapped at the netlist instance, and the master-to-slave node cut in a copy of the layout (the
check must report mismatches). The planted one-sample cases of the logic threshold and the swing
limit run in tests/test_06_characterize.py over every timed cell.
"""
import copy
import math
import re

import pytest

from dorow import build, cells, sequences
from dorow.errors import NoKitError
from dorow.functional import load_plan
from dorow.paths import CI_CORNERS, tool
from dorow.tools import magic
from dorow.views import liberty

TEMPLATES = ("hd272", "hs333")
SEQ = [c for c in cells.load() if c.is_sequential]
TT = "tt_025C_1v80"
PLAN = load_plan()
PLANT_FACTOR = 0.01  # a planted Liberty figure: 1 % high or low


@pytest.fixture(params=TEMPLATES)
def tpl(request, stages):
    for t in ("ngspice", "iverilog", "vvp", "magic"):
        try:
            tool(t)
        except NoKitError as e:
            pytest.fail(str(e), pytrace=False)
    return request.param


def _paths(stages, tpl, cell, corner):
    """(Liberty of the corner, Verilog, extracted netlist) of the library build."""
    stages.views(tpl)
    return (build.lib_dir(tpl) / liberty.liberty_filename(tpl, corner),
            build.lib_dir(tpl) / f"{build.library_name(tpl)}.v",
            build.lib_dir(tpl) / "spice" / f"{cell.name}.pex.spice")


# ---- the Liberty read here, apart from dorow.views.verilog --------------------------------

def _linear(xs, ys, x):
    """Piecewise linear through (xs, ys), extended linearly past both ends."""
    k = 0
    while k < len(xs) - 2 and x > xs[k + 1]:
        k += 1
    return ys[k] + (ys[k + 1] - ys[k]) * (x - xs[k]) / (xs[k + 1] - xs[k])


def _table_at(table, x, y=None):
    """A Liberty table at x (index_1) and y (index_2): along index_2 in every row, then along
    index_1; a 1-D table along index_1."""
    if table["index_2"] is None:
        return _linear(table["index_1"], table["values"][0], x)
    return _linear(table["index_1"], [_linear(table["index_2"], row, y) for row in table["values"]], x)


def _figure(v):
    return f"{round(v, 3):.3f}"


def expected_specify(cell, lib_cell):
    """Every specify line the Liberty cell asks for, as text: paths at (nominal transition,
    nominal load), timing checks at the nominal transition on both pins, each rounded to 1 ps."""
    nom = PLAN["nominal"]
    s, c = nom["input_transition_ns"], nom["output_load_pf"]
    first, second = cell.ff["state"]
    lines = []
    for pin in cell.outputs:
        pol = {first: "+", second: "-"}[cell.outputs[pin]]
        for g in lib_cell["pins"][pin]["timing"]:
            edges = [_figure(_table_at(g[q], s, c)) for q in ("cell_rise", "cell_fall") if q in g]
            value = f"({edges[0]}, {edges[1]})" if len(edges) == 2 else edges[0]
            if g["timing_type"] == "rising_edge":
                lines.append(f"(posedge {g['related_pin']} => ({pin} {pol}: {cell.ff['next_state']})) = {value};")
            else:
                assert g["timing_type"] in ("clear", "preset"), g["timing_type"]
                sign = {"positive_unate": "+", "negative_unate": "-"}[g["sense"]]
                lines.append(f"({g['related_pin']} {sign}=> {pin}) = {value};")
    pairs = {}
    for pin, d in lib_cell["pins"].items():
        for g in d["timing"]:
            for q, edge in (("rise_constraint", "posedge"), ("fall_constraint", "negedge")):
                if q not in g:
                    continue
                if g["timing_type"] == "min_pulse_width":
                    lines.append(f"$width({edge} {pin}, {_figure(_table_at(g[q], s))}, 0, notifier);")
                    continue
                kind, clock_edge = g["timing_type"].split("_")
                assert clock_edge == "rising", g["timing_type"]
                v = _figure(_table_at(g[q], s, s))
                if kind in ("setup", "hold"):
                    pairs.setdefault(("setuphold", f"posedge {g['related_pin']}", f"{edge} {pin}"), {})[kind] = v
                else:
                    pairs.setdefault(("recrem", f"{edge} {pin}", f"posedge {g['related_pin']}"), {})[kind] = v
    for (check, a, b), v in pairs.items():
        first_v, second_v = (v["setup"], v["hold"]) if check == "setuphold" else (v["recovery"], v["removal"])
        lines.append(f"${check}({a}, {b}, {first_v}, {second_v}, notifier);")
    return sorted(lines)


def module_specify(v_path, cell):
    """The specify lines of the cell's module in the Verilog file, comments left out."""
    text = v_path.read_text()
    module = text[text.index(f"module {cell.name} ("):]
    module = module[:module.index("endmodule")]
    body = module[module.index("  specify\n") + len("  specify\n"):module.index("endspecify")]
    return sorted(line.strip() for line in body.splitlines() if line.strip() and not line.strip().startswith("//"))


@pytest.mark.parametrize("cell", SEQ, ids=lambda c: c.name)
def test_verilog_specify_from_liberty(cell, tpl, stages):
    """Every path and timing check of the sequential model is the tt Liberty's figure at the plan's
    nominal point, recomputed here; nothing more, nothing less."""
    lib_path, v_path, _ = _paths(stages, tpl, cell, TT)
    lib_cell = liberty.read_liberty(lib_path)["cells"][cell.name]
    want, got = expected_specify(cell, lib_cell), module_specify(v_path, cell)
    print("\n".join(got))
    assert got == want
    kinds = {re.match(r"\$?\(?(\w+)", line).group(1) for line in got}
    assert {"posedge", "setuphold", "recrem", "width"} <= kinds, kinds


def _scaled(lib_cell, pin, timing_type, table, factor):
    """A copy of the Liberty cell with one table of one timing group times factor."""
    out = copy.deepcopy(lib_cell)
    g = next(g for g in out["pins"][pin]["timing"] if g["timing_type"] == timing_type and table in g)
    g[table]["values"] = [[v * factor for v in row] for row in g[table]["values"]]
    return out


def _plants(term, pin_of, timing_type):
    return pytest.param(pin_of, timing_type, id=term.replace(" ", "-"),
                        marks=pytest.mark.plant("verilog_regeneration", term, "past above", "past below", "inside"))


@pytest.mark.parametrize("pin_of,timing_type", [
    _plants("timing check", lambda cell: cell.ff["next_state"], "setup_rising"),
    _plants("specify delay", lambda cell: next(p for p, f in cell.outputs.items() if f == cell.ff["state"][0]),
            "rising_edge")])
@pytest.mark.parametrize("cell", SEQ, ids=lambda c: c.name)
def test_planted_liberty_figure_off_verilog(cell, pin_of, timing_type, tpl, stages, planted):
    """R11.1 on the specify check: the Liberty's setup figure (the larger at the nominal point of
    D rising / falling), or its clock-to-Q cell_rise, 1 % high or low while the Verilog stays as
    written: the lines recomputed from the changed Liberty differ from the module's in exactly that
    line; unchanged, they agree."""
    lib_path, v_path, _ = _paths(stages, tpl, cell, TT)
    lib_cell = liberty.read_liberty(lib_path)["cells"][cell.name]
    got = module_specify(v_path, cell)
    pin = pin_of(cell)
    s, c = PLAN["nominal"]["input_transition_ns"], PLAN["nominal"]["output_load_pf"]
    group = [g for g in lib_cell["pins"][pin]["timing"] if g["timing_type"] == timing_type]
    assert len(group) == 1, group
    tables = ("rise_constraint", "fall_constraint") if timing_type == "setup_rising" else ("cell_rise",)
    table = max(tables, key=lambda q: abs(_table_at(group[0][q], s, s if timing_type == "setup_rising" else c)))
    value = _table_at(group[0][table], s, s if timing_type == "setup_rising" else c)
    # the plant must move the figure by more than the 1 ps the writer rounds to
    assert abs(value) * PLANT_FACTOR > 0.001, f"{pin} {timing_type} {table} {value} ns: 1 % is below 1 ps"
    assert expected_specify(cell, lib_cell) == got
    caught = []
    for factor in (1 + PLANT_FACTOR, 1 - PLANT_FACTOR):
        changed = expected_specify(cell, _scaled(lib_cell, pin, timing_type, table, factor))
        off = sorted(set(changed) ^ set(got))
        print(f"{tpl} {cell.name}: {pin} {timing_type} {table} x {factor}: {off}")
        caught.append(len(off) == 2)
    what = f"{tpl} {cell.name}: Liberty {pin} {timing_type} {table} ({value:.4f} ns) 1 % high and low"
    assert planted(what, "Verilog specify from Liberty", all(caught)), caught
    assert not planted(f"{tpl} {cell.name}: Liberty as written", "Verilog specify from Liberty",
                       expected_specify(cell, lib_cell) != got, must_catch=False)


# ---- the sequence check ------------------------------------------------------------------------

def _roles(cell):
    """(clock, data, clear pin, clear active level, preset pin, preset active level), read here."""
    ff = cell.ff

    def pin_level(expr):
        return (expr[1:], 0) if expr.startswith("!") else (expr, 1)
    return (ff["clocked_on"], ff["next_state"], *pin_level(ff["clear"]), *pin_level(ff["preset"]))


def coverage(cell, rows):
    """Which situations the rows show, read from consecutive samples (inputs, expected outputs)."""
    C, D, R, r_on, S, s_on = _roles(cell)
    q = next(p for p, f in cell.outputs.items() if f == cell.ff["state"][0])
    both = {"L": 0, "H": 1}[cell.ff["clear_preset_var1"]]
    seen = set()
    for a, b in zip(rows, rows[1:]):
        i0, i1, q0, q1 = a["inputs"], b["inputs"], a["expected"][q], b["expected"][q]
        changed = {p for p in i1 if i1[p] != i0[p]}
        active = (i1[R] == r_on, i1[S] == s_on)
        if active == (True, True):
            seen.add(f"both active, clock {i1[C]}")
            assert q1 == both
        if changed == {R} and active == (False, True) and i0[R] == r_on:
            seen.add(f"clear released under preset, clock {i1[C]}")
            assert q1 == 1
        if changed == {S} and active == (True, False) and i0[S] == s_on:
            seen.add(f"preset released under clear, clock {i1[C]}")
        if changed == {R} and active == (True, False) and q0 == 1:
            seen.add("clear alone")
            assert q1 == 0
        if changed == {S} and active == (False, True) and q0 == 0:
            seen.add("preset alone")
            assert q1 == 1
        if changed == {C} and i1[C] == 1 and active == (False, False) and q0 != i1[D]:
            seen.add(f"edge loads {i1[D]}")
            assert q1 == i1[D]
        if changed == {D} and active == (False, False) and q1 == q0 != i1[D]:
            seen.add(f"data moves, clock {i1[C]}, no load")
    return seen


REQUIRED = {"both active, clock 0", "both active, clock 1", "clear released under preset, clock 0",
            "clear released under preset, clock 1", "preset released under clear, clock 0",
            "preset released under clear, clock 1", "clear alone", "preset alone", "edge loads 0", "edge loads 1",
            "data moves, clock 0, no load", "data moves, clock 1, no load"}


def near_edge_expected(cell, lib_cell):
    """{name: applied ns} of the near-edge steps, from the Liberty read here: the figure at the
    nominal transition on both pins (negative read as 0) + the plan's margin, up to the ps."""
    sc, s = PLAN["sequence_check"], PLAN["nominal"]["input_transition_ns"]
    C, D, R, _, S, _ = _roles(cell)
    out = {}

    def put(name, table, margin):
        out[name] = math.ceil((max(_table_at(table, s, s), 0.0) + margin) * 1000 - 1e-6) / 1000
    for g in lib_cell["pins"][D]["timing"]:
        for q, word in (("rise_constraint", "rise"), ("fall_constraint", "fall")):
            put(f"{g['timing_type'].split('_')[0]} {D} {word}", g[q], sc["margin_ns"])
    for pin in (R, S):
        for g in lib_cell["pins"][pin]["timing"]:
            kind = g["timing_type"].split("_")[0]
            if kind in ("recovery", "removal"):
                put(f"{kind} {pin}", g["rise_constraint"], sc["margin_ns"])
            elif g["timing_type"] == "min_pulse_width":
                put(f"pulse {pin}", g["fall_constraint"], sc["pulse_margin_ns"])
    g = next(g for g in lib_cell["pins"][C]["timing"] if g["timing_type"] == "min_pulse_width")
    put(f"pulse {C} high", g["rise_constraint"], sc["pulse_margin_ns"])
    put(f"pulse {C} low", g["fall_constraint"], sc["pulse_margin_ns"])
    return out


@pytest.mark.parametrize("corner", CI_CORNERS)
@pytest.mark.parametrize("cell", SEQ, ids=lambda c: c.name)
def test_function_matches_verilog(cell, corner, tpl, stages):
    """R8/R9: ngspice on the extracted netlist equals the Verilog model at every sample of the
    sequence; the sequence shows every required situation; the Verilog model gives the ff group's
    own answer; the near-edge steps sat at the Liberty's figures + margin."""
    res = stages.functions(tpl)[(cell.name, corner)]
    for row in res.rows:
        print(f"{tpl} {cell.name} {corner} {row['t_ns']:7.2f} ns {row['step']}: {row['inputs']} -> "
              f"{ {p: round(v, 3) for p, v in row['volts'].items()} } V; Verilog {row['verilog']}")
    print(res.timing_text())
    assert isinstance(res, sequences.SequenceResult)
    missing = REQUIRED - coverage(cell, res.rows)
    assert not missing, missing
    assert all(row["verilog"] == {p: str(v) for p, v in row["expected"].items()} for row in res.rows)
    lib_cell = liberty.read_liberty(_paths(stages, tpl, cell, corner)[0])["cells"][cell.name]
    want = near_edge_expected(cell, lib_cell)
    assert set(want) == set(res.timings)
    for name, applied in want.items():
        assert res.timings[name][1] == pytest.approx(applied, abs=1e-9), (name, res.timings[name], applied)
    assert not res.mismatches, "\n".join(res.mismatches)


# R11.1 on the sequential results one sample at a time: tests/test_06_characterize.py runs its
# planted one-sample cases over every timed cell, this one included.


def _both_terms(res):
    """(a logic-1 sample failed, a logic-0 sample failed) in a result."""
    kinds = {r["verilog"][p] for r in res.rows for p in r["volts"] if r["spice"][p] != r["verilog"][p]}
    return "1" in kinds, "0" in kinds


@pytest.mark.plant("function", "logic 1", "past")
@pytest.mark.plant("function", "logic 0", "past")
@pytest.mark.parametrize("corner", CI_CORNERS)
@pytest.mark.parametrize("cell", SEQ, ids=lambda c: c.name)
def test_planted_set_reset_swapped_fails_function(cell, corner, tpl, stages, run_dir, planted):
    """R8: SET_B and RESET_B swapped at the instance of the extracted netlist (each port on the
    other's source): the sequence check reports mismatches of both logic levels."""
    lib_path, v_path, pex = _paths(stages, tpl, cell, corner)
    _, _, R, _, S, _ = _roles(cell)
    res = sequences.check_sequence(cell, pex, corner, v_path, lib_path, run_dir,
                                   pin_nodes={R: f"in_{S}", S: f"in_{R}"})
    print("\n".join(res.mismatches))
    assert planted(f"{tpl} {cell.name} {corner}: {S} and {R} swapped at the instance", "sequence check",
                   all(_both_terms(res))), res.mismatches


@pytest.mark.plant("function", "logic 1", "past")
@pytest.mark.parametrize("corner", CI_CORNERS)
@pytest.mark.parametrize("cell", SEQ, ids=lambda c: c.name)
def test_planted_master_slave_cut_fails_function(cell, corner, tpl, stages, run_dir, planted):
    """R8: the sequence check on the extracted netlist of a copy of the layout with the
    master-to-slave node cut (tests/cellchecks.py cut_master_to_slave): an edge can no longer load
    the slave, so a sample the Verilog model has at 1 is not 1."""
    from cellchecks import cut_master_to_slave
    lib_path, v_path, _ = _paths(stages, tpl, cell, corner)
    stages.physical(tpl)
    text, description = cut_master_to_slave((build.mag_dir(tpl) / f"{cell.name}.mag").read_text())
    cut_dir = run_dir / "cut"
    cut_dir.mkdir(exist_ok=True)
    (cut_dir / f"{cell.name}.mag").write_text(text)
    # the copy's folder first, and Magic runs in it: the cut copy is the one read
    pex = magic.extract_pex([cut_dir, build.mag_dir(tpl)], cell.name, cut_dir)
    res = sequences.check_sequence(cell, pex, corner, v_path, lib_path, run_dir)
    print(description)
    print("\n".join(res.mismatches))
    assert planted(f"{tpl} {cell.name} {corner}: {description}", "sequence check", _both_terms(res)[0]), res.mismatches
