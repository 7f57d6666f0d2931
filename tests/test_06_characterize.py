"""R7/R8/R9 characterization rung: every cell of the table x the CI corners.

From the Magic-extracted netlist with parasitics: NLDM tables (one ngspice process per cell
per corner), Liberty and Verilog views, every valid input state (each complement pair
complementary) in ngspice against the Verilog model in Icarus, the output swing against the
plan's limit, the tap's DC test, arcs re-simulated between table points, leakage free of
ngspice's gmin floor (the same with gmin lowered), pin limits from each corner's own tables.
Planted faults on copies: a Liberty delay halved (re-simulation must catch it), tables at 1.055x
and 0.945x the re-simulated value (caught; 1.045x passes), the tap's n-well or p-well tie cut (DC
test must catch it), a PTL cell's pull-up deleted (swing must catch it), leakage read the old way
at one gmin (must move), each limit 0.1 % past / inside its value (rectangle check) and off its
rule, the other corner's limits. Planted one item at a time on the real results (R11.1): one
output sample in one state 1 % past / inside the swing limit of its rail, or the function check's
logic-1 / logic-0 threshold (exactly that sample named); one term of the tap's DC verdict 1 % past
/ inside its limit.
"""
import copy
import dataclasses
import itertools
import math
import re

import pytest

from dorow import build, cells, charz, functional, template
from dorow.errors import NoKitError
from dorow.paths import BUILD, CI_CORNERS, LIB, tool
from dorow.views import liberty, verilog

TEMPLATES = ("hd272", "hs333")
CELL_TABLE = cells.load()
LOGIC = [c for c in CELL_TABLE if c.is_combinational]
SEQ = [c for c in CELL_TABLE if c.is_sequential]   # flip-flops: own benches (charz.sequential)
TIMED = LOGIC + SEQ                                # cells with Liberty timing groups
NO_LOGIC = [c for c in CELL_TABLE if not c.has_logic]
PTL = [c for c in LOGIC if c.diffusion_inputs]   # pass-transistor cells: restored by pull-ups
DELAY_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
TT = "tt_025C_1v80"
SENSES = ("positive_unate", "negative_unate")


def expected_states(cell):
    """The valid states, enumerated here from the cell table (not by functional.valid_states)."""
    free = [p for p in cell.inputs if p not in cell.complements]
    out = []
    for bits in itertools.product((0, 1), repeat=len(free)):
        st = dict(zip(free, bits))
        st.update({p: 1 - st[q] for p, q in cell.complements.items()})
        out.append({p: st[p] for p in cell.inputs})
    return out


def _state_when(held):
    return "&".join(p if v else f"!{p}" for p, v in held.items())


def _state_cond(held):
    return " && ".join(f"{p}==1'b{v}" for p, v in held.items())


def expected_arcs(cell):
    """{(related, output, sense, held state as a when text)}, by brute force over the functions:
    from every valid state, an input (with its partner the opposite way) flipped; the output must
    change, and flipping the input alone (partner held) from either end must change it too."""
    trees = {pin: functional.parse_function(f) for pin, f in cell.outputs.items()}
    out = set()
    for st in expected_states(cell):
        for rel in cell.inputs:
            if st[rel]:
                continue
            partner = cell.partner(rel)
            hi = {**st, rel: 1}
            if partner:
                hi[partner] = 0
            held = {p: v for p, v in st.items() if p not in (rel, partner)}
            for pin, tree in trees.items():
                lo_v, hi_v = functional.evaluate(tree, st), functional.evaluate(tree, hi)
                if lo_v == hi_v:
                    continue
                alone = [functional.evaluate(tree, {**s, rel: 1 - s[rel]}) != functional.evaluate(tree, s)
                         for s in (st, hi)]
                if partner is None or any(alone):
                    out.add((rel, pin, SENSES[0] if hi_v else SENSES[1], _state_when(held)))
    return out


def expected_groups(cell):
    """{(related, output, sense, when)}: one group without `when` (None) where the arc has that
    sense in every held state of the other inputs, else one per held state."""
    arcs = expected_arcs(cell)
    held_count = {}
    for st in expected_states(cell):
        for rel in cell.inputs:
            held = {p: v for p, v in st.items() if p not in (rel, cell.partner(rel))}
            held_count.setdefault(rel, set()).add(_state_when(held))
    out = set()
    for rel, pin, sense, when in arcs:
        states = {w for r, p, s, w in arcs if (r, p, s) == (rel, pin, sense)}
        out.add((rel, pin, sense, None if states == held_count[rel] else when))
    return out


def _run(name):
    d = BUILD / "run" / f"test06-{name}"
    d.mkdir(parents=True, exist_ok=True)
    return d


@pytest.fixture(params=TEMPLATES)
def tpl(request, stages):
    for t in ("ngspice", "iverilog", "vvp"):
        try:
            tool(t)
        except NoKitError as e:
            pytest.fail(str(e), pytrace=False)
    return request.param


@pytest.fixture
def pex(tpl, stages):
    stages.physical(tpl)
    return {c.name: build.lib_dir(tpl) / "spice" / f"{c.name}.pex.spice" for c in CELL_TABLE}


@pytest.fixture
def views(tpl, stages):
    """corner -> (CellTiming per cell, Liberty path, Verilog path) of the library build."""
    def get(corner):
        timing = stages.timing(tpl)
        stages.views(tpl)
        results = {c.name: (timing[(c.name, corner)].get("timing") or _empty(c, corner)) for c in CELL_TABLE}
        return (results, build.lib_dir(tpl) / liberty.liberty_filename(tpl, corner),
                build.lib_dir(tpl) / f"{build.library_name(tpl)}.v")
    return get


def _empty(cell, corner):
    return charz.CellTiming(cell=cell.name, corner=corner, vdd=0, temperature=0, functions={}, inputs=[])


@pytest.mark.parametrize("cell", CELL_TABLE, ids=lambda c: c.name)
def test_valid_states(cell):
    """Every state applied has each complement pair complementary: 2^(independent inputs) states."""
    states = functional.valid_states(cell)
    print(f"{cell.name}: {len(states)} valid states of {len(cell.inputs)} inputs: "
          + ", ".join(functional.state_text(s) for s in states))
    assert states == expected_states(cell)
    assert len(states) == 2 ** len(cell.independent_inputs)
    for st in states:
        assert all(st[p] != st[q] for p, q in cell.complements.items()), st


@pytest.mark.parametrize("cell", LOGIC, ids=lambda c: c.name)
def test_events_switch_pairs_together(cell):
    """In every bench event the related pin and its partner switch the opposite ways with the same
    ramp at the same times; the other inputs are held in a valid state; the deck says so."""
    events = charz.events_of(cell)
    assert {(p, out, ev.sense(p, out), ev.when) for ev in events for p, out in ev.arcs} == expected_arcs(cell)
    bench = charz.Bench(cell, cell.cdl, TT, functional.load_plan())
    for k, ev in enumerate(events):
        assert ev.partner == cell.partner(ev.related_pin)
        held = {p: ev.others[p] for p in ev.others}
        assert all(held[p] != held[q] for p, q in cell.complements.items() if p in held), held
        bench.ctrl = []
        bench.transient(f"u{k}", ev, 0.05, 0.005)
        pwl = {m.group(1): [float(x) for x in m.group(2).split()]
               for m in (re.match(r"alter @V(\S+)\[pwl\] = \[ (.*) \]", line) for line in bench.ctrl) if m}
        assert set(pwl) == set(cell.inputs)
        rel = pwl[ev.related_pin]
        assert rel[1] == 0 and rel[5] > 0, rel           # rises first
        if ev.partner:
            mirror = pwl[ev.partner]
            assert mirror[0::2] == rel[0::2], "the partner's ramps are not at the same times"
            assert [a + b for a, b in zip(mirror[1::2], rel[1::2])] == [rel[5]] * 5, "not complementary"


@pytest.mark.parametrize("corner", CI_CORNERS)
@pytest.mark.parametrize("cell", CELL_TABLE, ids=lambda c: c.name)
def test_measured_figures(cell, corner, views):
    results, lib_path, _ = views(corner)
    r = results[cell.name]
    if not cell.has_logic:
        assert r.arcs == [] and r.leakage == [], f"{cell.name} has no outputs: it gets no timing"
        return
    if cell.is_sequential:
        return check_sequential_figures(cell, corner, r, lib_path)
    groups = {(a.related_pin, a.pin, a.sense, a.when) for a in r.arcs}
    assert groups == expected_groups(cell)
    assert len(groups) == len(r.arcs), "two timing groups of one related pin, sense and state"
    for a in r.arcs:
        held = a.vectors[0] if a.when else None
        assert a.sdf_cond == (_state_cond(held) if held else None), (a.when, a.sdf_cond)
    if cell.complements:      # arcs from every input pin to every output
        assert {(a.related_pin, a.pin) for a in r.arcs} == {(i, o) for i in cell.inputs for o in cell.outputs}
    assert {(g.related_pin, g.pin, g.when) for g in r.power} == {(a.related_pin, a.pin, a.when) for a in r.arcs}
    for a in r.arcs:
        for q in DELAY_TABLES:
            for i, row in enumerate(a.tables[q]):
                where = f"{cell.name} {corner} {a.related_pin}->{a.pin} {a.sense} {q} slew {a.index_1[i]} ns"
                assert all(math.isfinite(v) and v > 0 for v in row), f"{where}: {row}"
                if q.endswith("transition") and a.related_pin in cell.diffusion_inputs:
                    # an output passed from a diffusion input follows the input's ramp: at a slow
                    # slew a larger load delays it until the input is further on, and it falls
                    # steeper (measured: 664 -> 473 ps at 1.5 ns, 0.5 -> 9.5 fF, XOR tt). Only
                    # the top of the load range is load-dominated.
                    if any(b < x for x, b in zip(row, row[1:])):
                        print(f"{where}: not monotone in load (pass arc): {row}")
                    assert row[-1] == max(row), f"{where}: largest load not the slowest: {row}"
                    continue
                assert all(b >= x for x, b in zip(row, row[1:])), f"{where}: not monotone in load: {row}"
    for g in r.power:
        for q in ("rise_energy", "fall_energy"):
            assert all(math.isfinite(v) for row in g.tables[q] for v in row), f"{cell.name} {q}"
    for pin, (rise, fall) in r.pin_capacitance.items():
        print(f"{cell.name} {corner} {pin}: capacitance rise {rise * 1e3:.3f} fF, fall {fall * 1e3:.3f} fF")
        assert 0 < rise < 0.1 and 0 < fall < 0.1, f"{cell.name} {pin} capacitance {rise}, {fall} pF"
    for when, nw in r.leakage:
        print(f"{cell.name} {corner} leakage {when}: {nw:.5f} nW")
    assert [w for w, _ in r.leakage] == [functional.state_text(s) for s in expected_states(cell)]
    assert all(math.isfinite(v) and v >= 0 for _, v in r.leakage), r.leakage
    # the Liberty file holds what was measured, every group of it
    lib = liberty.read_liberty(lib_path)
    c = lib["cells"][cell.name]
    assert set(c["pg_pins"]) == {"VPWR", "VGND", "VPB", "VNB"}
    assert c["leakage"] == pytest.approx(dict(r.leakage), rel=1e-5, abs=1e-9)
    for pin, func in cell.outputs.items():
        assert c["pins"][pin]["function"] == f"({func})"
        got = {(g["related_pin"], g["sense"], g["when"]): g for g in c["pins"][pin]["timing"]}
        assert len(got) == len(c["pins"][pin]["timing"])
        assert set(got) == {(a.related_pin, a.sense, a.when) for a in r.arcs if a.pin == pin}
        for a in (a for a in r.arcs if a.pin == pin):
            g = got[(a.related_pin, a.sense, a.when)]
            assert g["timing_type"] == "combinational" and g["sdf_cond"] == a.sdf_cond
            for q in DELAY_TABLES:
                flat = [v for row in a.tables[q] for v in row]
                assert [v for row in g[q]["values"] for v in row] == pytest.approx(flat, rel=1e-5, abs=1e-7), q
        power = {(g["related_pin"], g["when"]): g for g in c["pins"][pin]["internal_power"]}
        assert len(power) == len(c["pins"][pin]["internal_power"])
        for pg in (g for g in r.power if g.pin == pin):
            for q, tab in (("rise_power", "rise_energy"), ("fall_power", "fall_energy")):
                flat = [v for row in pg.tables[tab] for v in row]
                assert [v for row in power[(pg.related_pin, pg.when)][q]["values"] for v in row] == \
                    pytest.approx(flat, rel=1e-5, abs=1e-7), (pg.related_pin, pg.when, q)


# ---- sequential cells: what the Liberty must hold, from the ff group alone ---------------------

CONSTRAINTS = ("rise_constraint", "fall_constraint")


def _ff_pins(cell):
    """(clock, data, clear pin, preset pin, Q, Q_N, clear wins) read from the ff group here (active-low
    clear and preset, `!PIN`, as the project's flops have them)."""
    ff = cell.ff
    assert ff["clear"].startswith("!") and ff["preset"].startswith("!"), ff
    by_var = {v: o for o, v in cell.outputs.items()}
    return (ff["clocked_on"], ff["next_state"], ff["clear"][1:], ff["preset"][1:], by_var[ff["state"][0]],
            by_var[ff["state"][1]], ff["clear_preset_var1"] == "L")


def expected_seq_groups(cell):
    """{(related, output): (timing_type, sense, tables)}: rising_edge from the clock, non_unate, every
    table; from the clear / preset pin, the group named by the value it forces on that output (0:
    clear, falling with the active-low pin: positive_unate; 1: preset, negative_unate), the forced
    edge's tables, and the other edge's where the pin wins (released while the other is asserted)."""
    clock, _, clear, preset, q, qn, clear_wins = _ff_pins(cell)
    out = {(clock, o): ("rising_edge", "non_unate", set(DELAY_TABLES)) for o in (q, qn)}
    for pin, forces_q in ((clear, 0), (preset, 1)):
        wins = clear_wins == (pin == clear)
        for o, forced in ((q, forces_q), (qn, 1 - forces_q)):
            edge, other = ("rise", "fall") if forced else ("fall", "rise")
            tabs = {f"cell_{edge}", f"{edge}_transition"}
            if wins:
                tabs |= {f"cell_{other}", f"{other}_transition"}
            out[(pin, o)] = ("preset" if forced else "clear", "negative_unate" if forced else "positive_unate", tabs)
    return out


def expected_seq_checks(cell):
    """{(pin, timing_type, related_pin): (related_output_pin, tables, 2-D?)}."""
    clock, data, clear, preset, q, _, _ = _ff_pins(cell)
    out = {(data, t, clock): (None, set(CONSTRAINTS), True) for t in ("setup_rising", "hold_rising")}
    for pin in (clear, preset):       # the release edge of an active-low pin rises
        out.update({(pin, t, clock): (None, {"rise_constraint"}, True) for t in ("recovery_rising", "removal_rising")})
        out[(pin, "min_pulse_width", pin)] = (q, {"fall_constraint"}, False)
    out[(clock, "min_pulse_width", clock)] = (q, set(CONSTRAINTS), False)
    return out


def expected_seq_states(cell):
    """[when] of the reachable states, enumerated here: every input combination and Q both ways,
    kept where no asynchronous pin contradicts Q (both asserted: the winner's value)."""
    _, _, clear, preset, q, qn, clear_wins = _ff_pins(cell)
    out = []
    for st in expected_states(cell):
        for qv in (0, 1):
            on_clear, on_preset = st[clear] == 0, st[preset] == 0
            forced = (0 if clear_wins else 1) if on_clear and on_preset else 0 if on_clear else 1 if on_preset else None
            if forced is None or forced == qv:
                out.append(_state_when({**st, q: qv, qn: 1 - qv}))
    return out


def _edges(tables):
    """The output edges a group's tables are of: {"rise", "fall"}."""
    return {"rise" if "rise" in q else "fall" for q in tables}


def _monotone_in_load(table, where):
    for i, row in enumerate(table):
        assert all(b >= x for x, b in zip(row, row[1:])), f"{where} slew index {i}: not monotone in load: {row}"


def check_sequential_figures(cell, corner, r, lib_path):
    """test_measured_figures for a flip-flop: its groups are the ff group's, every table finite
    (delays and transitions positive, growing with load), the timing checks consistent with each
    other (setup + hold >= 0 for each data edge, recovery + removal >= 0, a pulse at least its ramp),
    leakage per reachable state, and the Liberty holds exactly what was measured."""
    slews = PLAN["grid"]["input_transition_ns"]
    span = PLAN["thresholds"]["slew_upper_threshold_pct"] - PLAN["thresholds"]["slew_lower_threshold_pct"]
    groups = expected_seq_groups(cell)
    assert {(a.related_pin, a.pin): (a.timing_type, a.sense, set(a.tables)) for a in r.arcs} == groups
    assert len(r.arcs) == len(groups)
    for a in r.arcs:
        for q, tab in a.tables.items():
            where = f"{cell.name} {corner} {a.related_pin}->{a.pin} {a.timing_type} {q}"
            assert all(math.isfinite(v) and v > 0 for row in tab for v in row), f"{where}: {tab}"
            _monotone_in_load(tab, where)
        print(f"{cell.name} {corner} {a.related_pin}->{a.pin} {a.timing_type} at {slews[0]} ns / 0.5 fF: "
              + ", ".join(f"{q} {tab[0][0] * 1e3:.1f} ps" for q, tab in a.tables.items()))
    assert {(g.related_pin, g.pin): _edges(g.tables) for g in r.power} == \
        {k: _edges(tabs) for k, (_, _, tabs) in groups.items()}, "power groups do not follow the timing groups' edges"
    for g in r.power:
        assert all(math.isfinite(v) for tab in g.tables.values() for row in tab for v in row), (g.related_pin, g.pin)
    checks = expected_seq_checks(cell)
    got = {(c.pin, c.timing_type, c.related_pin): (c.related_output_pin, set(c.tables), c.index_2 is not None)
           for c in r.constraints}
    assert got == checks and len(r.constraints) == len(checks)
    index = PLAN["sequential"]["constraint_index_ns"]
    for c in r.constraints:
        assert c.index_1 == index and c.index_2 in (index, None)
        for q, tab in c.tables.items():
            print(f"{cell.name} {corner} {c.timing_type} {c.pin} / {c.related_pin} {q} (ps): "
                  f"{[[round(v * 1e3, 1) for v in row] for row in tab]}")
            assert all(math.isfinite(v) for row in tab for v in row), (c.pin, c.timing_type, q, tab)
            if c.timing_type == "min_pulse_width":
                ramps = [s / (span / 100) for s in c.index_1]
                assert all(v >= ramp * (1 - 1e-6) for v, ramp in zip(tab[0], ramps)), (c.pin, q, tab, ramps)
    clock, data, clear, preset, _, _, _ = _ff_pins(cell)
    con = {(c.pin, c.timing_type): c for c in r.constraints}
    for first, second, pins in (("setup_rising", "hold_rising", [data]), ("recovery_rising", "removal_rising", [clear, preset])):
        for pin in pins:
            for q in con[(pin, first)].tables:
                a, b = con[(pin, first)].tables[q], con[(pin, second)].tables[q]
                window = [[x + y for x, y in zip(ra, rb)] for ra, rb in zip(a, b)]
                assert all(w >= 0 for row in window for w in row), f"{pin} {first} + {second} {q} < 0: {window}"
    assert {p.pin: set(p.tables) for p in r.input_power} == {p: {"rise_energy", "fall_energy"} for p in cell.inputs}
    for p in r.input_power:
        assert p.index_1 == slews and all(math.isfinite(v) and len(tab[0]) == len(slews) for tab in p.tables.values()
                                          for v in tab[0]), p
    for pin, (rise, fall) in r.pin_capacitance.items():
        print(f"{cell.name} {corner} {pin}: capacitance rise {rise * 1e3:.3f} fF, fall {fall * 1e3:.3f} fF")
        assert 0 < rise < 0.1 and 0 < fall < 0.1, f"{cell.name} {pin} capacitance {rise}, {fall} pF"
    assert [w for w, _ in r.leakage] == expected_seq_states(cell)
    assert all(math.isfinite(v) and v >= 0 for _, v in r.leakage), r.leakage
    print(f"{cell.name} {corner}: leakage mean {r.cell_leakage_nw:.4f} nW over {len(r.leakage)} states")
    # the Liberty holds what was measured, every group of it
    c = liberty.read_liberty(lib_path)["cells"][cell.name]
    assert c["ff"] == dict(cell.ff)
    assert c["leakage"] == pytest.approx(dict(r.leakage), rel=1e-5, abs=1e-9)
    assert {p for p, d in c["pins"].items() if d.get("clock") == "true"} == {clock}
    for pin, var in cell.outputs.items():
        assert c["pins"][pin]["function"] == var
        lib_groups = {(g["related_pin"], pin): g for g in c["pins"][pin]["timing"]}
        assert len(lib_groups) == len(c["pins"][pin]["timing"])
        for a in (a for a in r.arcs if a.pin == pin):
            g = lib_groups.pop((a.related_pin, pin))
            assert (g["timing_type"], g["sense"]) == (a.timing_type, a.sense)
            assert {q for q in DELAY_TABLES if q in g} == set(a.tables)
            for q, tab in a.tables.items():
                assert [v for row in g[q]["values"] for v in row] == pytest.approx([v for row in tab for v in row],
                                                                                    rel=1e-5, abs=1e-7), q
        assert not lib_groups, f"{pin}: groups the results do not have: {list(lib_groups)}"
        power = {ip["related_pin"]: ip for ip in c["pins"][pin]["internal_power"]}
        for pg in (g for g in r.power if g.pin == pin):
            for q, tab in (("rise_power", "rise_energy"), ("fall_power", "fall_energy")):
                assert (q in power[pg.related_pin]) == (tab in pg.tables), (pin, pg.related_pin, q)
                if tab in pg.tables:
                    assert [v for row in power[pg.related_pin][q]["values"] for v in row] == \
                        pytest.approx([v for row in pg.tables[tab] for v in row], rel=1e-5, abs=1e-7)
    for pin in cell.inputs:
        d = c["pins"][pin]
        ip = next(p for p in r.input_power if p.pin == pin)
        (lib_ip,) = d["internal_power"]
        for q, tab in (("rise_power", "rise_energy"), ("fall_power", "fall_energy")):
            assert lib_ip[q]["index_2"] is None and lib_ip[q]["index_1"] == pytest.approx(slews)
            assert lib_ip[q]["values"][0] == pytest.approx(ip.tables[tab][0], rel=1e-5, abs=1e-7)
        lib_checks = {(g["timing_type"], g["related_pin"]): g for g in d["timing"]}
        assert len(lib_checks) == len(d["timing"])
        assert set(lib_checks) == {(cc.timing_type, cc.related_pin) for cc in r.constraints if cc.pin == pin}
        for cc in (cc for cc in r.constraints if cc.pin == pin):
            g = lib_checks[(cc.timing_type, cc.related_pin)]
            assert g["related_output_pin"] == cc.related_output_pin
            assert {q for q in CONSTRAINTS if q in g} == set(cc.tables)
            for q, tab in cc.tables.items():
                assert g[q]["index_2"] == cc.index_2
                assert g[q]["values"] == [pytest.approx(row, rel=1e-5, abs=1e-7) for row in tab]


PLAN = functional.load_plan()
LEAK = PLAN["leakage"]


@pytest.mark.plant("leakage_gmin", "relative", "past below", "inside")
@pytest.mark.parametrize("corner", CI_CORNERS)
@pytest.mark.parametrize("cell", LOGIC, ids=lambda c: c.name)
def test_leakage_does_not_move_with_gmin(cell, corner, views, pex, tpl, planted):
    """R4, R11.2: leakage per valid state, extrapolated to gmin = 0 from the plan's gmin pair,
    is the Liberty's figure and stays within the plan's tolerance when both gmin values are lowered
    by each factor of leakage.lowered_by (one ngspice session, every gmin). Planted: the old method
    (one op at the default gmin) read the same way must be caught: it moves down when gmin is lowered
    (the gmin current goes), past the tolerance below."""
    results, _, _ = views(corner)
    r = results[cell.name]
    g1, g2 = LEAK["gmin_s"]
    pairs = [(g1 * f, g2 * f) for f in LEAK["lowered_by"]]
    raw = charz.leakage_at(cell, pex[cell.name], corner, _run(f"leak-{tpl}-{cell.name}-{corner}"),
                           [g1, g2] + [g for pair in pairs for g in pair])
    liberty_figures = dict(r.leakage)
    assert list(raw) == list(liberty_figures)
    moved_new, moved_old = [], []
    for when, by_gmin in raw.items():
        base = charz.extrapolated(by_gmin[g1], by_gmin[g2], g1, g2)
        print(f"{tpl} {cell.name} {corner} {when}: op at gmin {g1:g} {by_gmin[g1] * 1e3:.4f} pW, {g2:g} "
              f"{by_gmin[g2] * 1e3:.4f} pW -> gmin 0: {base * 1e3:.4f} pW (Liberty {liberty_figures[when] * 1e3:.4f} pW)")
        assert charz.leakage_agrees(base, liberty_figures[when]), "the Liberty leakage is not the gmin-free figure"
        for (a, b), f in zip(pairs, LEAK["lowered_by"]):
            lowered = charz.extrapolated(by_gmin[a], by_gmin[b], a, b)
            print(f"   gmin x{f:g}: op {by_gmin[a] * 1e3:.4f} pW -> gmin 0: {lowered * 1e3:.4f} pW "
                  f"({(lowered / base - 1) * 100:+.3f} %); one op: {(by_gmin[a] / by_gmin[g1] - 1) * 100:+.1f} %")
            if not charz.leakage_agrees(base, lowered):
                moved_new.append((when, f, base, lowered))
            if not charz.leakage_agrees(by_gmin[g1], by_gmin[a]):
                moved_old.append((when, f, by_gmin[g1], by_gmin[a]))
    assert not planted(f"{tpl} {cell.name} {corner}: leakage extrapolated to gmin 0, gmin lowered "
                       f"{'/'.join(f'{f:g}' for f in LEAK['lowered_by'])}x", "leakage gmin check",
                       bool(moved_new), must_catch=False), moved_new
    assert planted(f"{tpl} {cell.name} {corner}: leakage as one op at gmin {g1:g} (the old method)",
                   "leakage gmin check", bool(moved_old)), "the old method is not caught"
    assert all(lowered < first for _, _, first, lowered in moved_old), f"the old method moved up: {moved_old}"


@pytest.mark.plant("leakage_gmin", "relative", "past above", "past below", "inside")
def test_leakage_gate_limits(planted):
    """R11.1 on the leakage agreement gate, on a measured figure (the largest per-state leakage of the
    committed hd272 tt Liberty): 1.1x its tolerance off either way fails, 0.9x passes."""
    lib = liberty.read_liberty(LIB / "hd272" / liberty.liberty_filename("hd272", TT))
    figure = max(v for c in lib["cells"].values() for v in c["leakage"].values())
    tol = LEAK["max_relative"]
    assert figure * tol > LEAK["max_abs_nw"], "the figure is too small to show the relative part"
    caught = [not charz.leakage_agrees(figure, figure * (1 + s * 1.1 * tol)) for s in (1, -1)]
    assert planted(f"leakage {figure:.4f} nW vs {1.1 * tol:.1%} above / below", "leakage gmin gate", all(caught)), caught
    inside = [not charz.leakage_agrees(figure, figure * (1 + s * 0.9 * tol)) for s in (1, -1)]
    assert not planted(f"leakage {figure:.4f} nW vs {0.9 * tol:.1%} above / below", "leakage gmin gate", any(inside),
                       must_catch=False), inside


# ---- pin limits from each corner's own tables (R6.3, R11.2) ------------------------------------
# Everything here is computed apart from dorow.charz.limits (numpy, bisection), from the Liberty as
# written: the rule of charz_plan.yaml `limits` and the rectangle it promises.

TRANSITIONS = ("rise_transition", "fall_transition")
LIM = PLAN["limits"]


def _surface(tab, slew, load):
    """A table read as STA reads it inside its indices: linear between indices along each axis."""
    import numpy as np
    column = [float(np.interp(load, tab["index_2"], row)) for row in tab["values"]]
    return float(np.interp(slew, tab["index_1"], column))


def _upto(index, x):
    """The index values below x, and x: where a piecewise-linear function on [index[0], x] peaks."""
    return [v for v in index if v < x] + [x]


def limit_violations(cell_data):
    """The rectangle check: each output's transitions on the whole rectangle of its limits (input
    slew up to the related pin's max_transition, load up to the output's max_capacitance), read
    linear between indices, at or below the output's max_transition; a limit past the tables'
    largest index is one too (the tables do not describe that point), as is, for a flop's timing
    check, a related or constrained pin's max_transition past the check table's indices. A bilinear
    surface peaks at a corner of a grid cell, so the points checked are the indices inside the
    rectangle and its edges at the limits."""
    out = []
    for name, pin in cell_data["pins"].items():
        for g in pin["timing"]:
            slew_max = cell_data["pins"][g["related_pin"]]["max_transition"]
            for q in (q for q in TRANSITIONS if q in g):    # a flop's preset arc: one edge; checks: none
                tab = g[q]
                if slew_max > max(tab["index_1"]) or pin["max_capacitance"] > max(tab["index_2"]):
                    out.append((name, g["related_pin"], g["when"], q, "limit past the table", slew_max,
                                pin["max_capacitance"]))
                    continue
                for s in _upto(tab["index_1"], slew_max):
                    for c in _upto(tab["index_2"], pin["max_capacitance"]):
                        v = _surface(tab, s, c)
                        if v > pin["max_transition"]:
                            out.append((name, g["related_pin"], g["sense"], g["when"], q, s, c, v))
            # a timing check (a flop's input): both pins' limits inside its table's indices
            for q in (q for q in CONSTRAINTS if q in g):
                tab = g[q]
                if slew_max > max(tab["index_1"]) or (tab["index_2"] and pin["max_transition"] > max(tab["index_2"])):
                    out.append((name, g["related_pin"], g["timing_type"], q, "limit past the check table", slew_max,
                                pin["max_transition"]))
    return out


def largest_within(cell_data, name):
    """The largest transition of output `name` on the rectangle of its limits."""
    pin = cell_data["pins"][name]
    return max(_surface(g[q], s, c) for g in pin["timing"] for q in TRANSITIONS if q in g
               for s in _upto(g[q]["index_1"], cell_data["pins"][g["related_pin"]]["max_transition"])
               for c in _upto(g[q]["index_2"], pin["max_capacitance"]))


def _bisect(admissible, lo, hi, tolerance):
    """The largest x in [lo, hi] with admissible(x) holding on all of [lo, x]; None if not even at lo."""
    if admissible(hi):
        return hi
    if not admissible(lo):
        return None
    while hi - lo > tolerance / 10:
        mid = (lo + hi) / 2
        lo, hi = (mid, hi) if admissible(mid) else (lo, mid)
    return lo


def derived_target_capacitance(cell_data, name):
    """C_target of an output: the plan's fraction of C_fast, the largest load at which no arc into
    it exceeds the output max_transition at the smallest slew index; at least the smallest load."""
    tabs = [g[q] for g in cell_data["pins"][name]["timing"] for q in TRANSITIONS if q in g]
    loads = tabs[0]["index_2"]
    t_max = LIM["output_max_transition_ns"]
    fast = _bisect(lambda c: all(_surface(t, t["index_1"][0], x) <= t_max for t in tabs for x in _upto(t["index_2"], c)),
                   loads[0], loads[-1], LIM["derived_tolerance_pf"])
    return None if fast is None else max(LIM["min_capacitance_fraction"] * fast, loads[0])


def derived_input_max_transition(cell_data, name):
    """An input's max_transition by the rule: the largest slew, up to the top index, at which no
    arc from the pin exceeds the output max_transition at its output's C_target, by bisection."""
    arcs = [(g[q], derived_target_capacitance(cell_data, out)) for out, pin in cell_data["pins"].items()
            for g in pin["timing"] if g["related_pin"] == name for q in TRANSITIONS if q in g]
    slews = PLAN["grid"]["input_transition_ns"]
    if not arcs:
        return max(slews)
    if any(c is None for _, c in arcs):
        return None
    t_max = LIM["output_max_transition_ns"]
    return _bisect(lambda s: all(_surface(t, x, c) <= t_max for t, c in arcs for x in _upto(t["index_1"], s)),
                   min(slews), max(slews), LIM["derived_tolerance_ns"])


def derived_max_capacitance(cell_data, name):
    """An output's max_capacitance by the rule: bisection for the largest load C with every arc into
    it at or below the output max_transition on every load up to C at every slew up to its related
    pin's max_transition (as the Liberty holds it)."""
    pin = cell_data["pins"][name]
    tabs = [(g[q], cell_data["pins"][g["related_pin"]]["max_transition"]) for g in pin["timing"] for q in TRANSITIONS
            if q in g]
    loads = tabs[0][0]["index_2"]
    t_max = LIM["output_max_transition_ns"]
    return _bisect(lambda c: all(_surface(t, s, x) <= t_max for t, slew_max in tabs for s in _upto(t["index_1"], slew_max)
                                 for x in _upto(t["index_2"], c)),
                   loads[0], loads[-1], LIM["derived_tolerance_pf"])


def derivation_problems(cell_data, name):
    """One pin's limits against the rule recomputed from this Liberty's own tables."""
    pin = cell_data["pins"][name]
    if pin["direction"] == "input":
        derived = derived_input_max_transition(cell_data, name)
        if derived is None or abs(pin["max_transition"] - derived) > LIM["derived_tolerance_ns"]:
            return [f"{name} max_transition {pin['max_transition']} ns, from its own tables {derived} ns"]
        return []
    out = []
    if pin["max_transition"] != LIM["output_max_transition_ns"]:
        out.append(f"{name} max_transition {pin['max_transition']} != the plan's output max_transition")
    derived = derived_max_capacitance(cell_data, name)
    if derived is None or abs(pin["max_capacitance"] - derived) > LIM["derived_tolerance_pf"]:
        out.append(f"{name} max_capacitance {pin['max_capacitance']} pF, from its own tables {derived} pF")
    return out


def limit_problems(cell_data):
    """Every pin's limits against the rule (derivation_problems), and every violation."""
    return ([p for name in cell_data["pins"] for p in derivation_problems(cell_data, name)]
            + [f"violation {v}" for v in limit_violations(cell_data)])


def largest_input_load(lib):
    """The largest input pin capacitance (rise, fall or mean) of any cell in the library."""
    return max(pin.get(k, 0.0) for c in lib["cells"].values() for pin in c["pins"].values()
               if pin["direction"] == "input" for k in ("capacitance", "rise_capacitance", "fall_capacitance"))


def drives_one_input(pin, lib):
    """The usability gate: an output's max_capacitance holds at least one input of the library (the
    old rule gave the PTL XOR2 less than its own diffusion input, and the block broke its limits)."""
    return pin["max_capacitance"] >= largest_input_load(lib)


@pytest.mark.parametrize("corner", CI_CORNERS)
@pytest.mark.parametrize("cell", TIMED, ids=lambda c: c.name)
def test_limits_from_own_tables(cell, corner, views, tpl):
    """Each pin's max_transition / max_capacitance follow the plan's rule from this corner's own
    tables (recomputed apart), no transition on the rectangle of the limits exceeds the output's
    max_transition, each output keeps at least C_target and drives at least one input of the library."""
    _, lib_path, _ = views(corner)
    lib = liberty.read_liberty(lib_path)
    c = lib["cells"][cell.name]
    assert lib["attributes"]["default_max_transition"] == LIM["output_max_transition_ns"]
    small = []
    for name, pin in c["pins"].items():
        if pin["direction"] == "input":
            print(f"{tpl} {cell.name} {corner} {name} (input): max_transition {pin['max_transition']:.6f} ns "
                  f"(derived {derived_input_max_transition(c, name)} ns)")
            continue
        target = derived_target_capacitance(c, name)
        print(f"{tpl} {cell.name} {corner} {name} (output): max_transition {pin['max_transition']} ns, max_capacitance "
              f"{pin['max_capacitance'] * 1e3:.4f} fF (derived {derived_max_capacitance(c, name) * 1e3:.4f} fF; C_target "
              f"{target * 1e3:.4f} fF; the library's largest input {largest_input_load(lib) * 1e3:.4f} fF); largest "
              f"transition on the rectangle {largest_within(c, name):.4f} ns")
        if pin["max_capacitance"] < target - LIM["derived_tolerance_pf"] or not drives_one_input(pin, lib):
            small.append((name, pin["max_capacitance"], target))
    problems = limit_problems(c)
    assert not problems, problems
    assert not small, f"max_capacitance below C_target or below one input of the library: {small}"


def _with_limit(text, cell_name, pin, attr, value):
    """Liberty text with one pin's `attr` set to value."""
    start = text.index(f'cell ("{cell_name}")')
    p = text.index(f'pin ("{pin}")', start)
    m = re.compile(rf"{attr} : [^;]*;").search(text, p)
    return text[:m.start()] + f"{attr} : {value:.12g};" + text[m.end():]


@pytest.mark.plant("pin_limits", "max_transition", "past", "inside")
@pytest.mark.plant("pin_limits", "max_capacitance", "past", "inside")
@pytest.mark.parametrize("corner", CI_CORNERS)
@pytest.mark.parametrize("cell", TIMED, ids=lambda c: c.name)
def test_planted_limits_are_caught(cell, corner, views, tpl, run_dir, planted):
    """R11.1 on the limit checks. Rectangle check: each limit 0.1 % past its value is caught (where
    it binds the transition at the rectangle's corner passes max_transition; where it sits at the
    top index the limit leaves the tables), 0.1 % inside passes; an output's max_transition 0.1 %
    below / above the largest transition on the rectangle caught / passes. Limits from the own
    tables: each limit 2x its tolerance off either way is caught, 0.5x passes. Usability: a
    max_capacitance 0.1 % under / over the library's largest input caught / passes. The other
    corner's limits copied in (the old bug: ss with tt's) are caught."""
    _, lib_path, _ = views(corner)
    text = lib_path.read_text()
    lib = liberty.read_liberty(lib_path)
    c = lib["cells"][cell.name]
    bad = run_dir / lib_path.name

    def problems(planted_text, pin=None):
        """Violations; with pin: that pin's limits against its own tables."""
        bad.write_text(planted_text)
        d = liberty.read_liberty(bad)["cells"][cell.name]
        return limit_violations(d) if pin is None else derivation_problems(d, pin)

    gates = {}          # (gate, check) -> {"past": [caught?], "inside": [caught?], "cases": [text]}

    def gate(kind, what, attr, name, values_past, values_inside, derived=False):
        """Each value of attr on pin `name` through the check; past ones must be caught, inside ones not."""
        g = gates.setdefault((kind, "limits from own tables" if derived else "limit rectangle"),
                             {"past": [], "inside": [], "cases": []})
        for key, values in (("past", values_past), ("inside", values_inside)):
            for v in values:
                g[key].append(bool(problems(_with_limit(text, cell.name, name, attr, v), name if derived else None)))
        g["cases"].append(f"{name}: {what}")
    step = 1e-3          # "just": 0.1 % of the limit
    for name, pin in c["pins"].items():
        attrs = [("max_transition", LIM["derived_tolerance_ns"], "ns")] if pin["direction"] == "input" else \
            [("max_capacitance", LIM["derived_tolerance_pf"], "pF")]
        for attr, tol, unit in attrs:
            v = pin[attr]
            gate(f"{pin['direction']} {attr} 0.1 % past / inside", f"{v:.7g} {unit}", attr, name,
                 [v * (1 + step)], [v * (1 - step)])
            gate(f"{pin['direction']} {attr} 2x / 0.5x its tolerance {tol} {unit} off, either way", f"{v:.7g} {unit}",
                 attr, name, [v + s * 2 * tol for s in (1, -1)], [v + s * 0.5 * tol for s in (1, -1)], derived=True)
        if pin["direction"] == "input":
            continue
        within = largest_within(c, name)
        gate("output max_transition 0.1 % below / above the largest transition on the rectangle", f"{within:.4f} ns",
             "max_transition", name, [within * (1 - step)], [within * (1 + step)])
        least = largest_input_load(lib)
        usable = {"past": [], "inside": []}
        for key, f in (("past", 1 - step), ("inside", 1 + step)):
            usable[key].append(not drives_one_input({**pin, "max_capacitance": least * f}, lib))
        print(f"{tpl} {cell.name} {corner} {name}: usability gate at the library's largest input {least * 1e3:.4f} fF: "
              f"0.1 % under caught {usable['past']}, 0.1 % over caught {usable['inside']}")
        assert planted(f"{tpl} {cell.name} {corner} {name}: max_capacitance 0.1 % under the largest input",
                       "output drives one input", all(usable["past"]))
        assert not planted(f"{tpl} {cell.name} {corner} {name}: max_capacitance 0.1 % over the largest input",
                           "output drives one input", any(usable["inside"]), must_catch=False)
    for (kind, check), g in gates.items():
        print(f"{tpl} {cell.name} {corner} {kind}: {'; '.join(g['cases'])}: past caught {g['past']}, "
              f"inside caught {g['inside']}")
        assert planted(f"{tpl} {cell.name} {corner}: {kind} (past)", check, all(g["past"])), g
        assert not planted(f"{tpl} {cell.name} {corner}: {kind} (inside)", check, any(g["inside"]), must_catch=False), g
    other = next(k for k in CI_CORNERS if k != corner)
    theirs = liberty.read_liberty(views(other)[1])["cells"][cell.name]["pins"]
    copied = text
    for name, pin in theirs.items():
        for attr in ("max_transition", "max_capacitance"):
            if attr in pin:
                copied = _with_limit(copied, cell.name, name, attr, pin[attr])
    differ = any(theirs[n].get("max_capacitance") != p.get("max_capacitance") for n, p in c["pins"].items())
    assert differ, f"{cell.name}: {corner} and {other} have the same limits; the planted copy would show nothing"
    bad.write_text(copied)
    assert planted(f"{tpl} {cell.name} {corner}: limits copied from {other}", "limits from own tables",
                   bool(limit_problems(liberty.read_liberty(bad)["cells"][cell.name])))


@pytest.mark.parametrize("corner", CI_CORNERS)
@pytest.mark.parametrize("cell", CELL_TABLE, ids=lambda c: c.name)
def test_area_from_template_site(cell, corner, views, tpl):
    _, lib_path, _ = views(corner)
    t = template.load(tpl)
    width = liberty.mag_width_um(build.mag_dir(tpl) / f"{cell.name}.mag")
    assert width > 0 and abs(width / t.site_w - round(width / t.site_w)) < 1e-6, f"{cell.name}: width {width} um off the site"
    assert liberty.read_liberty(lib_path)["cells"][cell.name]["area"] == pytest.approx(width * t.row_h)


@pytest.mark.parametrize("cell", LOGIC, ids=lambda c: c.name)
def test_verilog_delays_come_from_liberty(cell, views):
    """One specify path per Liberty (related pin, output, when); conditional (`if (sdf_cond)`) where
    the group has a `when`; each edge the worse of the groups sharing the path."""
    _, lib_path, v_path = views(TT)
    lib = liberty.read_liberty(lib_path)
    delays = verilog.specify_delays(lib, cell.name)
    text = v_path.read_text()
    module = text[text.index(f"module {cell.name} "):]
    module = module[:module.index("endmodule")]
    groups = [(g, pin) for pin in cell.outputs for g in lib["cells"][cell.name]["pins"][pin]["timing"]]
    assert set(delays) == {(g["related_pin"], pin, g["sdf_cond"] if g["when"] else None) for g, pin in groups}
    assert all(bool(g["when"]) == bool(g["sdf_cond"]) for g, _ in groups)
    if cell.complements:      # a path from every input to every output
        assert {(r, p) for r, p, _ in delays} == {(i, o) for i in cell.inputs for o in cell.outputs}
    nom = PLAN["nominal"]
    lines = re.findall(r"^\s*((?:if \(.*?\) )?\(\w+ => \w+\) = \([\d.]+, [\d.]+\);)", module, re.M)
    assert len(lines) == len(delays), lines
    for (rel, pin, cond), (rise, fall) in delays.items():
        path = f"({rel} => {pin}) = ({rise:.3f}, {fall:.3f});"
        assert (f"if ({cond}) {path}" if cond else path) in lines
        assert rise > 0 and fall > 0
        for q, d in (("cell_rise", rise), ("cell_fall", fall)):
            worst = max(charz.interpolate(g[q]["index_1"], g[q]["index_2"], g[q]["values"],
                                          nom["input_transition_ns"], nom["output_load_pf"])
                        for g, p in groups if (g["related_pin"], p) == (rel, pin)
                        and (g["sdf_cond"] if g["when"] else None) == cond)
            assert d == round(worst, 3), (rel, pin, cond, q)


@pytest.mark.parametrize("cell", [c for c in LOGIC if c.complements], ids=lambda c: c.name)
def test_verilog_x_when_pair_not_complementary(cell, views, run_dir):
    """The model drives every output to x while a pair is equal (the circuit then shorts it)."""
    _, _, v_path = views(TT)
    valid = functional.valid_states(cell)[0]
    bad = []
    for p, q in cell.complements.items():
        for level in (0, 1):
            bad.append({**valid, p: level, q: level})
    got = functional.run_verilog(cell, v_path, bad + [valid], 3.0, run_dir)
    for state, out in zip(bad, got):
        print(f"{cell.name} {state}: {out}")
        assert set(out.values()) == {"X"}, (state, out)
    assert "X" not in got[-1].values()


@pytest.mark.parametrize("corner", CI_CORNERS)
@pytest.mark.parametrize("cell", LOGIC, ids=lambda c: c.name)
def test_function_matches_verilog(cell, corner, tpl, stages):
    res = stages.functions(tpl)[(cell.name, corner)]
    for row in res.rows:
        print(f"{tpl} {cell.name} {corner} {row['inputs']} -> {row['volts']} V; Verilog {row['verilog']}")
    assert [row["inputs"] for row in res.rows] == expected_states(cell)
    assert not res.mismatches, "\n".join(res.mismatches)


# R11.1 on the function and swing checks, one sample at a time: the real result of a built cell
# (stages.functions) with ONE output sample in one state moved just past, or just inside, a limit
# while every other sample stays as measured, judged as check_function judges its rows
# (FunctionResult.judged). "Just": JUST of the limit's own distance.
JUST = 0.01


def _samples(res, level, by):
    """(state index, output) of every sample of `res` whose value in row[by] is `level` (0 or 1):
    by "verilog" (Icarus, what the function check compares) or "expected" (the cell's function,
    whose rail the swing check measures from)."""
    return [(k, pin) for k, row in enumerate(res.rows) for pin in row["volts"] if str(row[by][pin]) == str(level)]


def _with_sample(res, k, pin, volts):
    """res judged again with the sample of output `pin` in state k set to `volts`, the rest as measured."""
    rows = copy.deepcopy(res.rows)
    rows[k]["volts"][pin] = volts
    return res.judged(rows)


def _names_only(problems, res, k, pin):
    """The verdict's problems are exactly one, and it names row k (its state; a sequence check's
    row also its step) and output pin."""
    return len(problems) == 1 and f"{functional.row_text(res.rows[k])}: {pin} = " in problems[0]


def _levels(check, terms):
    return [pytest.param(level, id=term.replace(" ", "-"), marks=pytest.mark.plant(check, term, "past", "inside"))
            for level, term in zip((1, 0), terms)]


@pytest.mark.parametrize("level", _levels("function", ("logic 1", "logic 0")))
@pytest.mark.parametrize("corner", CI_CORNERS)
@pytest.mark.parametrize("cell", TIMED, ids=lambda c: c.name)
def test_planted_one_sample_fails_function(cell, corner, level, tpl, stages, planted):
    """R11.1 on the function check: in the real result, one sample whose Verilog value is `level`,
    moved just past its threshold (logic 1: JUST below high_min_v; logic 0: JUST above low_max_v),
    gives exactly one mismatch naming that state and output; just inside it gives none. Every such
    sample in turn, the others as measured."""
    res = stages.functions(tpl)[(cell.name, corner)]
    fc = PLAN["function_check"]
    assert (res.high_min_v, res.low_max_v) == (fc["high_fraction"] * res.vdd, fc["low_fraction"] * res.vdd)
    assert res.judged().mismatches == res.mismatches == [], res.mismatches
    limit = res.high_min_v if level else res.low_max_v
    outward = -1 if level else 1          # past: below high_min_v, above low_max_v
    past, inside = limit * (1 + outward * JUST), limit * (1 - outward * JUST)
    samples = _samples(res, level, "verilog")
    assert samples
    caught, wrongly = [], []
    for k, pin in samples:
        v = res.rows[k]["volts"][pin]
        bad = _with_sample(res, k, pin, past).mismatches
        good = _with_sample(res, k, pin, inside).mismatches
        print(f"{tpl} {cell.name} {corner} {res.rows[k]['inputs']} {pin}: measured {v:.4f} V; at {past:.4f} V: {bad}; "
              f"at {inside:.4f} V: {good}")
        caught.append(_names_only(bad, res, k, pin))
        wrongly.append(bool(good))
    what = f"{tpl} {cell.name} {corner}: one of {len(samples)} logic-{level} samples"
    assert planted(f"{what} at {past:.4f} V ({'below' if level else 'above'} {limit:.3f} V)", "function check",
                   all(caught)), caught
    assert not planted(f"{what} at {inside:.4f} V", "function check", any(wrongly), must_catch=False), wrongly


@pytest.mark.parametrize("corner", CI_CORNERS)
@pytest.mark.parametrize("cell", TIMED, ids=lambda c: c.name)
def test_output_swing_within_limit(cell, corner, tpl, stages):
    """R8: every output within swing.max_offset_v of its rail in every valid state (a flip-flop:
    every sample of its sequence)."""
    res = stages.functions(tpl)[(cell.name, corner)]
    print(f"{tpl} {cell.name} {corner}: {res.swing_text()}")
    assert res.swing_limit_v == PLAN["swing"]["max_offset_v"]
    if cell.is_combinational:
        assert len(res.rows) == len(expected_states(cell))
    assert res.swing_passed, "\n".join(res.swing_failures)


@pytest.mark.parametrize("rail", [pytest.param(r, marks=pytest.mark.plant("swing", f"{r} level", "past", "inside")) for r in ("high", "low")])
@pytest.mark.parametrize("vdd", (1.8, 1.6))
def test_swing_gate_limits(rail, vdd, planted):
    """R11.1: 0.101 V off the rail (either side of it) fails, 0.099 V passes."""
    limit = PLAN["swing"]["max_offset_v"]
    assert limit == 0.1
    level, rail_v = (1, vdd) if rail == "high" else (0, 0.0)

    def fails(v):
        row = {"inputs": {"A": 1 - level}, "volts": {"Y": v}, "expected": {"Y": level}}
        return bool(functional.swing_failures([row], vdd, limit))
    caught = [fails(rail_v + off) for off in (0.101, -0.101)]
    assert planted(f"output 0.101 V above and below the {rail} rail at VDD {vdd}", "swing gate", all(caught)), caught
    for off in (0.099, -0.099, 0.0):
        assert not fails(rail_v + off), off
    assert fails(math.nan)


def without_pullup(netlist, output, out_path):
    """A copy of an extracted netlist without the pfet_01v8_hvt pull-up(s) whose drain is `output`."""
    text = re.sub(r"\n\+", " ", netlist.read_text())
    lines = text.splitlines()

    def is_pullup(line):
        f = line.split()
        return (len(f) > 5 and f[0][0] in "Xx" and any(w.endswith("pfet_01v8_hvt") for w in f[5:6])
                and output in (f[1], f[3]) and "VPWR" in (f[1], f[3]))
    cut = [line for line in lines if is_pullup(line)]
    assert cut, f"{netlist}: no pfet_01v8_hvt between {output} and VPWR"
    out_path.write_text("\n".join(line for line in lines if not is_pullup(line)) + "\n")
    return out_path, cut


@pytest.mark.plant("swing", "high level", "past")
@pytest.mark.parametrize("corner", CI_CORNERS)
@pytest.mark.parametrize("cell", PTL, ids=lambda c: c.name)
def test_planted_missing_pullup_fails_swing(cell, corner, views, pex, run_dir, planted, tpl):
    """R8: a copy of the PTL cell with the pull-up of its first output deleted must fail the swing
    check (its high level is then a threshold below VDD)."""
    _, _, v_path = views(TT)
    out = next(iter(cell.outputs))
    broken, cut = without_pullup(pex[cell.name], out, run_dir / f"{cell.name}_no_pullup.spice")
    res = functional.check_function(cell, broken, corner, v_path, _run(f"nopullup-{tpl}-{cell.name}-{corner}"))
    print(f"{tpl} {cell.name} {corner} without {cut}: {res.swing_text()}")
    assert planted(f"{tpl} {cell.name}: pull-up of {out} deleted", f"swing check {corner}",
                   not res.swing_passed), res.swing_text()


@pytest.mark.parametrize("level", _levels("swing", ("high level", "low level")))
@pytest.mark.parametrize("corner", CI_CORNERS)
@pytest.mark.parametrize("cell", TIMED, ids=lambda c: c.name)
def test_planted_one_sample_fails_swing(cell, corner, level, tpl, stages, planted):
    """R11.1 on the swing check (R8): in the real result, one sample that should sit at the rail
    of `level` (VDD for 1, 0 V for 0), set (1 + JUST) x the limit off that rail (inward: below VDD
    or above 0 V; and outward, past the rail), fails the swing verdict naming exactly that state and
    output; (1 - JUST) x the limit off either way passes. Every such sample in turn, the others as
    measured."""
    res = stages.functions(tpl)[(cell.name, corner)]
    limit = res.swing_limit_v
    assert limit == PLAN["swing"]["max_offset_v"]
    assert res.judged().swing_failures == res.swing_failures == [] and res.swing_passed, res.swing_failures
    rail = res.vdd if level else 0.0
    inward = -1 if level else 1
    samples = _samples(res, level, "expected")
    assert samples
    caught, wrongly = [], []
    for k, pin in samples:
        for side in (inward, -inward):
            bad = _with_sample(res, k, pin, rail + side * (1 + JUST) * limit)
            good = _with_sample(res, k, pin, rail + side * (1 - JUST) * limit)
            caught.append(not bad.swing_passed and _names_only(bad.swing_failures, res, k, pin))
            wrongly.append(not good.swing_passed)
            print(f"{tpl} {cell.name} {corner} {res.rows[k]['inputs']} {pin}: measured {res.rows[k]['volts'][pin]:.4f} V; "
                  f"{side * (1 + JUST) * limit * 1e3:+.0f} mV from {rail} V: {bad.swing_failures}; "
                  f"{side * (1 - JUST) * limit * 1e3:+.0f} mV: {good.swing_failures}")
    what = f"{tpl} {cell.name} {corner}: one of {len(samples)} samples at the {rail:g} V rail"
    assert planted(f"{what} {(1 + JUST) * limit * 1e3:.0f} mV inside / outside it", "swing check", all(caught)), caught
    assert not planted(f"{what} {(1 - JUST) * limit * 1e3:.0f} mV inside / outside it", "swing check", any(wrongly),
                       must_catch=False), wrongly


@pytest.mark.parametrize("corner", CI_CORNERS)
@pytest.mark.parametrize("cell", NO_LOGIC, ids=lambda c: c.name)
def test_tap_dc(cell, corner, tpl, stages):
    r = stages.timing(tpl)[(cell.name, corner)]["tap_dc"]
    print(f"{tpl} {cell.name} {corner}: V(VPB) {r.v_vpb:.4f} V, V(VNB) {r.v_vnb:.4f} V, "
          f"offsets {r.vpb_offset_mv:.3f} / {r.vnb_offset_mv:.3f} mV, supply {r.supply_current_na:.3f} nA")
    assert r.passed, r


TAP_TERMS = ("VPB", "VNB", "supply current")       # TapResult.failures names these


def _tap_with(r, term, value):
    """The tap result r with one term of its verdict set to value (mV off the rail, or nA), the
    well's voltage with it."""
    if term == "VPB":
        return dataclasses.replace(r, vpb_offset_mv=value, v_vpb=r.vdd - value * 1e-3)
    if term == "VNB":
        return dataclasses.replace(r, vnb_offset_mv=value, v_vnb=value * 1e-3)
    return dataclasses.replace(r, supply_current_na=value)


@pytest.mark.parametrize("term", [pytest.param(t, marks=pytest.mark.plant("tap_dc", t, "past", "inside"))
                                  for t in TAP_TERMS])
@pytest.mark.parametrize("corner", CI_CORNERS)
@pytest.mark.parametrize("cell", NO_LOGIC, ids=lambda c: c.name)
def test_planted_tap_dc_term(cell, corner, term, tpl, stages, planted):
    """R11.1 on the tap DC verdict: on the real result, one term alone (1 + JUST) x its limit off
    either way fails naming that term, the others as measured; (1 - JUST) x passes."""
    r = stages.timing(tpl)[(cell.name, corner)]["tap_dc"]
    tp = PLAN["tap_dc"]
    assert (r.max_offset_mv, r.max_supply_current_na) == (tp["max_offset_mv"], tp["max_supply_current_na"])
    assert r.passed and r.failures == [], r
    limit, unit = (r.max_supply_current_na, "nA") if term == "supply current" else (r.max_offset_mv, "mV")
    measured = {"VPB": r.vpb_offset_mv, "VNB": r.vnb_offset_mv, "supply current": r.supply_current_na}[term]
    past = [_tap_with(r, term, s * (1 + JUST) * limit) for s in (1, -1)]
    inside = [_tap_with(r, term, s * (1 - JUST) * limit) for s in (1, -1)]
    print(f"{tpl} {cell.name} {corner} {term}: measured {measured:.4f} {unit}, limit {limit} {unit}; "
          f"past: {[p.failures for p in past]}, inside: {[p.failures for p in inside]}")
    assert planted(f"{tpl} {cell.name} {corner}: {term} {(1 + JUST) * limit:g} {unit} off, either way", "tap DC test",
                   all(p.failures == [term] and not p.passed for p in past)), [p.failures for p in past]
    assert not planted(f"{tpl} {cell.name} {corner}: {term} {(1 - JUST) * limit:g} {unit} off, either way", "tap DC test",
                       any(not p.passed for p in inside), must_catch=False), [p.failures for p in inside]


@pytest.mark.parametrize("well", [pytest.param(w, marks=pytest.mark.plant("tap_dc", w, "past")) for w in ("VPB", "VNB")])
@pytest.mark.parametrize("corner", CI_CORNERS)
@pytest.mark.parametrize("cell", NO_LOGIC, ids=lambda c: c.name)
def test_planted_untied_well_fails_tap_dc(cell, corner, well, pex, run_dir, planted, tpl):
    """A copy of the tap whose `well` port reaches nothing inside must fail the DC test on that well."""
    text = pex[cell.name].read_text()
    lines = text.splitlines()
    k = next(i for i, line in enumerate(lines) if line.lower().startswith(".subckt"))
    cut = [lines[k]] + [re.sub(rf"\b{well}\b", f"{well.lower()}_cut", line) for line in lines[k + 1:]]
    assert cut[1:] != lines[k + 1:], f"{pex[cell.name]}: nothing inside reaches {well}"
    broken = run_dir / f"{cell.name}_untied_{well}.spice"
    broken.write_text("\n".join(lines[:k] + cut) + "\n")
    r = functional.tap_dc_test(broken, corner, _run(f"tapcut-{tpl}-{cell.name}-{corner}-{well}"))
    print(f"{tpl} {cell.name} {corner} {well} untied: V(VPB) {r.v_vpb:.4g} V, V(VNB) {r.v_vnb:.4g} V, "
          f"supply {r.supply_current_na:.4g} nA: fails {r.failures}")
    assert planted(f"{tpl} tap: {well} untied in the netlist", f"tap DC test {corner}",
                   not r.passed and well in r.failures), f"untied {well} not caught: {r}"


def _resim_point():
    return charz.resimulation_point()


def _resim_arcs(cell, lib_path):
    """(related, pin, sense, when): the first input and the first diffusion input to the first output,
    every group (sense, state) the Liberty has for them."""
    pin = next(iter(cell.outputs))
    rels = [cell.inputs[0]] + [p for p in cell.diffusion_inputs[:1] if p != cell.inputs[0]]
    groups = liberty.read_liberty(lib_path)["cells"][cell.name]["pins"][pin]["timing"]
    return [(g["related_pin"], pin, g["sense"], g["when"]) for g in groups if g["related_pin"] in rels]


RESIM = PLAN["resimulate"]


@pytest.mark.plant("resim", "5 % part", "past above", "past below", "inside")
@pytest.mark.parametrize("corner", CI_CORNERS)
@pytest.mark.parametrize("cell", TIMED, ids=lambda c: c.name)
def test_resimulated_arc_within_tolerance(cell, corner, views, pex, tpl, run_dir, planted):
    """R9: arcs re-simulated between table points agree with the table within 5 % or 2 ps. R11.1 on
    that gate, on the Liberty itself: a copy whose table of the slowest re-simulated arc is scaled so
    that it reads 1.055 or 0.945 times the re-simulated value fails; 1.045 or 0.955 times passes
    (5 % of that delay is above 2 ps, so the relative part decides)."""
    _, lib_path, _ = views(corner)
    slew, load = _resim_point()
    arcs = _resim_arcs(cell, lib_path)
    assert arcs
    measured = []
    for rel, pin, sense, when in arcs:
        for q in ("cell_rise", "cell_fall"):
            sim, tab = charz.resimulate_arc(cell, pex[cell.name], corner, lib_path, (rel, pin, q, sense, when), slew,
                                            load, _run(f"resim-{tpl}-{cell.name}-{corner}"))
            print(f"{cell.name} {corner} {rel}->{pin} {sense} when {when or '-'} {q} at {slew:.4f} ns, {load:.5f} pF: "
                  f"simulated {sim * 1e3:.2f} ps, table {tab * 1e3:.2f} ps ({(tab / sim - 1) * 100:+.2f} %)")
            assert charz.resim_agrees(sim, tab), f"{rel}->{pin} {sense} {when} {q}: simulated {sim} ns vs table {tab} ns"
            measured.append((sim, tab, (rel, pin, q, sense, when)))
    sim, tab, arc = max(measured, key=lambda m: m[0])
    assert RESIM["max_relative"] * sim > RESIM["max_abs_ns"], f"{sim} ns: the relative part does not decide"

    def table_reads(factor):
        """The arc's table in a Liberty copy scaled to read factor x the re-simulated value there."""
        rel, pin, q, sense, when = arc
        bad = run_dir / lib_path.name
        bad.write_text(_scale_table(lib_path.read_text(), cell.name, pin, rel, q, sense, when, factor * sim / tab))
        return charz.table_value(bad, cell.name, arc, slew, load)[1]
    what = f"{tpl} {cell.name} {corner}: table of {arc[0]}->{arc[1]} {arc[2]} {arc[3]} when {arc[4] or '-'}"
    caught = [not charz.resim_agrees(sim, table_reads(f)) for f in (1.055, 0.945)]
    assert planted(f"{what} at 1.055x / 0.945x the re-simulated {sim * 1e3:.1f} ps", "re-simulation 5 % gate",
                   all(caught)), caught
    wrongly = [not charz.resim_agrees(sim, table_reads(f)) for f in (1.045, 0.955)]
    assert not planted(f"{what} at 1.045x / 0.955x the re-simulated {sim * 1e3:.1f} ps", "re-simulation 5 % gate",
                       any(wrongly), must_catch=False), wrongly


@pytest.mark.plant("resim", "5 % part", "past above", "past below", "inside")
@pytest.mark.plant("resim", "2 ps part", "past above", "past below", "inside")
def test_resim_gate_both_parts(planted):
    """R11.1 on `5 % or 2 ps`, on measured figures of the committed hd272 tt Liberty: a delay whose
    5 % is above 2 ps (the XOR's slowest cell_rise entry) fails at 1.055x and 0.945x and passes at
    1.045x; one whose 5 % is below 2 ps (the inverter's fastest cell_fall entry) fails 2.1 ps off
    either way and passes 1.9 ps off."""
    lib = liberty.read_liberty(LIB / "hd272" / liberty.liberty_filename("hd272", TT))
    entries = [v for c in lib["cells"].values() for p in c["pins"].values() for g in p["timing"]
               for q in ("cell_rise", "cell_fall") if q in g for row in g[q]["values"] for v in row]
    large, small = max(entries), min(entries)
    tol_abs, tol_rel = RESIM["max_abs_ns"], RESIM["max_relative"]
    print(f"largest delay entry {large * 1e3:.2f} ps (5 % = {large * tol_rel * 1e3:.2f} ps), smallest "
          f"{small * 1e3:.2f} ps (5 % = {small * tol_rel * 1e3:.2f} ps), 2 ps = {tol_abs * 1e3:.1f} ps")
    assert large * tol_rel > tol_abs > small * tol_rel
    caught = [not charz.resim_agrees(large, large * f) for f in (1.055, 0.945)]
    assert planted(f"table at 1.055x / 0.945x a measured {large * 1e3:.0f} ps", "re-simulation gate (5 % part)", all(caught))
    assert not planted(f"table at 1.045x a measured {large * 1e3:.0f} ps", "re-simulation gate (5 % part)",
                       not charz.resim_agrees(large, large * 1.045), must_catch=False)
    caught = [not charz.resim_agrees(small, small + d) for d in (1.05 * tol_abs, -1.05 * tol_abs)]
    assert planted(f"table 2.1 ps above / below a measured {small * 1e3:.1f} ps", "re-simulation gate (2 ps part)",
                   all(caught))
    assert not planted(f"table 1.9 ps above a measured {small * 1e3:.1f} ps", "re-simulation gate (2 ps part)",
                       not charz.resim_agrees(small, small + 0.95 * tol_abs), must_catch=False)


# ---- the sequential timing checks' criterion and bisection, on synthetic trials ------------------
# (no simulation: the verdict and the search are plain functions of what a trial measured)

class _Scenes:
    """What charz.sequential.searches.verdict reads of a Scenes: the plan section, VDD, the rail band."""
    def __init__(self, vdd=1.8):
        self.sq, self.vdd = PLAN["sequential"], vdd
        self.settled = PLAN["stimulus"]["settled_fraction"] * vdd

    def at_rail(self, volts, level):
        return abs(volts - level * self.vdd) <= self.settled


@pytest.mark.plant("timing_checks", "push-out", "past", "inside")
@pytest.mark.plant("timing_checks", "end level", "past", "inside")
@pytest.mark.plant("timing_checks", "glitch", "past", "inside")
def test_sequential_check_criterion_limits(planted):
    """The failure criterion of every timing check (charz_plan.yaml sequential): a delay 1 % of the
    allowed push-out past (1 + degrade_pct / 100) x the reference fails, 1 % inside passes; Q 1 %
    past / inside the settled band of its rail at the end fails / passes; a removal trial whose Q
    leaves its forced rail by 1 % more / less than glitch_fraction x VDD fails / passes."""
    from dorow.charz.sequential.searches import verdict
    sc, sq = _Scenes(), PLAN["sequential"]
    ref = 0.2
    limit = (1 + sq["degrade_pct"] / 100) * ref
    trial = {"value": 1, "end": sc.vdd, "delay": ref, "excursion": math.nan}
    assert verdict(sc, trial, ref)
    check = "timing check criterion"
    assert planted("delay 1 % past the push-out limit", check, not verdict(sc, {**trial, "delay": limit * 1.01}, ref))
    assert not planted("delay 1 % inside the push-out limit", check,
                       not verdict(sc, {**trial, "delay": limit * 0.99}, ref), must_catch=False)
    assert planted("Q never got there", check, not verdict(sc, {**trial, "delay": math.nan}, ref))
    for level in (0, 1):
        inward = -1 if level else 1
        at = {**trial, "value": level}
        assert planted(f"Q 1 % past the settled band of {level}", check,
                       not verdict(sc, {**at, "end": level * sc.vdd + inward * sc.settled * 1.01}, ref))
        assert not planted(f"Q 1 % inside the settled band of {level}", check,
                           not verdict(sc, {**at, "end": level * sc.vdd + inward * sc.settled * 0.99}, ref),
                           must_catch=False)
    glitch = sq["glitch_fraction"] * sc.vdd
    removal = {"value": 0, "end": 0.0, "delay": math.nan}
    assert planted("removal Q 1 % past the glitch limit", check, not verdict(sc, {**removal, "excursion": glitch * 1.01}, None))
    assert not planted("removal Q 1 % inside the glitch limit", check,
                       not verdict(sc, {**removal, "excursion": glitch * 0.99}, None), must_catch=False)
    assert planted("removal: the clock loaded D", check, not verdict(sc, {**removal, "excursion": 0.0, "end": sc.vdd}, None))


@pytest.mark.plant("timing_checks", "bracket", "past", "inside")
def test_sequential_bisection_resolution_and_bracket(planted):
    """charz.sequential.searches.smallest_passing: a boundary inside the bracket is found within one
    resolution, on its passing side; a boundary outside the bracket (or within one resolution of
    an end) stops the characterization; a pulse's floor that passes is the answer."""
    from dorow.charz.sequential.searches import smallest_passing
    steps = PLAN["sequential"]["bisection_steps"]
    low, high = PLAN["sequential"]["brackets_ns"]["setup"]
    resolution = (high - low) / 2 ** steps
    for boundary in (-0.4321, 0.0, 0.2468):
        x, runs = smallest_passing(lambda v: v >= boundary, low, high, steps, "synthetic")
        assert boundary <= x < boundary + resolution and runs == steps + 1, (boundary, x, runs)

    def stops(boundary):
        try:
            smallest_passing(lambda v: v >= boundary, low, high, steps, "synthetic")
        except RuntimeError as e:
            return "bracket" in str(e)
        return False
    for boundary, where in ((low - 0.1, "below the bracket"), (low + 0.5 * resolution, "within a resolution of its low end"),
                            (high - 0.5 * resolution, "within a resolution of its high end"), (high + 0.1, "above it")):
        assert planted(f"boundary {where}", "timing check bracket", stops(boundary))
    for boundary, where in ((low + 1.5 * resolution, "1.5 resolutions above the low end"),
                            (high - 1.5 * resolution, "1.5 resolutions below the high end")):
        assert not planted(f"boundary {where}", "timing check bracket", stops(boundary), must_catch=False)
    assert smallest_passing(lambda v: True, 0.5, 1.5, steps, "synthetic", floor=True) == (0.5, 2)
    x, _ = smallest_passing(lambda v: v >= 0.7, 0.5, 1.5, steps, "synthetic", floor=True)
    assert 0.7 <= x < 0.7 + 1.0 / 2 ** steps


def _scale_table(text, cell_name, pin, related, quantity, sense, when, factor):
    """A Liberty text with one timing table of one group (related pin, sense, when) times factor."""
    start = text.index(f'cell ("{cell_name}")')
    p = text.index(f'pin ("{pin}")', start)
    while True:
        t = text.index("timing ()", p)
        head = text[t:text.index(f"{quantity} (", t)]
        if (re.match(rf'timing \(\) \{{\s*related_pin : "{related}";\s*timing_sense : "{sense}";', head)
                and (re.search(r'when : "(.*?)";', head) or [None, None])[1] == when):
            break
        p = t + 1
    q = text.index(f"{quantity} (", t)
    v0 = text.index("values(", q)
    v1 = text.index(");", v0)
    scaled = re.sub(r"-?\d+\.\d+(?:[eE][-+]?\d+)?", lambda m: f"{float(m.group(0)) * factor:.12g}", text[v0:v1])
    return text[:v0] + scaled + text[v1:]


@pytest.mark.plant("resim", "5 % part", "past below")
@pytest.mark.parametrize("corner", CI_CORNERS)
@pytest.mark.parametrize("cell", TIMED, ids=lambda c: c.name)
def test_planted_halved_delay_is_caught(cell, corner, views, pex, run_dir, planted, tpl):
    _, lib_path, _ = views(corner)
    slew, load = _resim_point()
    rel, pin, sense, when = _resim_arcs(cell, lib_path)[-1]
    bad = run_dir / lib_path.name
    bad.write_text(_scale_table(lib_path.read_text(), cell.name, pin, rel, "cell_fall", sense, when, 0.5))
    sim, tab = charz.resimulate_arc(cell, pex[cell.name], corner, bad, (rel, pin, "cell_fall", sense, when), slew, load,
                                    _run(f"resim-halved-{tpl}-{cell.name}-{corner}"))
    assert planted(f"{tpl} {cell.name}: Liberty cell_fall {rel}->{pin} {sense} when {when or '-'} halved",
                   f"re-simulation {corner}", not charz.resim_agrees(sim, tab)), \
        f"halved cell_fall not caught: simulated {sim} ns, table {tab} ns"


def test_missing_kit_reports_nokit(monkeypatch, run_dir):
    from dorow.tools import ngspice
    monkeypatch.setenv("PDK_ROOT", str(run_dir))
    with pytest.raises(NoKitError, match="^nokit"):
        ngspice.model_lib("tt")


# ---- OpenSTA reads the state-dependent arcs (R9: OpenSTA reads the Liberty) ------------------------

STA_CELL_TCL = """read_liberty {lib}
read_verilog {v}
link_design top
{constants}
puts "DOROW_DISABLED_BEGIN"
report_disabled_edges
puts "DOROW_DISABLED_END"
exit
"""


def sta_enabled_arcs(lib_path, cell, constants, run_dir):
    """{(from pin, to pin, when)} of the cell's timing groups OpenSTA keeps with `constants`
    ({pin: 0/1} by set_case_analysis) on one instance whose pins are all ports."""
    import subprocess
    pins = [*cell.inputs, *cell.outputs]
    v = run_dir / "sta_top.v"
    v.write_text(f"module top ({', '.join(pins)});\n  input {', '.join(cell.inputs)};\n  output {', '.join(cell.outputs)};\n"
                 f"  {cell.name} U ({', '.join(f'.{p}({p})' for p in pins)});\nendmodule\n")
    tcl = run_dir / "sta_cell.tcl"
    tcl.write_text(STA_CELL_TCL.format(lib=lib_path, v=v, constants="\n".join(
        f"set_case_analysis {val} [get_ports {p}]" for p, val in constants.items())))
    proc = subprocess.run([tool("sta"), "-no_init", "-no_splash", "-exit", str(tcl)], capture_output=True, text=True,
                          cwd=run_dir, timeout=120)
    log = proc.stdout + proc.stderr
    assert proc.returncode == 0 and "DOROW_DISABLED_END" in log, log[-2000:]
    assert "Warning" not in log and "Error" not in log, log[-2000:]
    disabled = set()
    for line in log.split("DOROW_DISABLED_BEGIN")[1].split("DOROW_DISABLED_END")[0].splitlines():
        f = line.split()
        if len(f) >= 3 and f[0] == "U":
            when = f[4].replace("*", "&") if len(f) > 4 and f[3] == "when:" else None
            disabled.add((f[1], f[2], when))
    groups = {(g["related_pin"], pin, g["when"]) for pin in cell.outputs
              for g in liberty.read_liberty(lib_path)["cells"][cell.name]["pins"][pin]["timing"]}
    return groups - disabled, groups


def expected_enabled(cell, constants):
    """Groups whose related pin is not constant and whose `when` can still be true (brute force over
    the valid states agreeing with the constants)."""
    out = set()
    for rel, pin, sense, when in expected_groups(cell):
        if rel in constants:
            continue
        held_states = [st for st in expected_states(cell) if all(st[p] == v for p, v in constants.items())]
        if when is None or any(functional.evaluate(functional.parse_function(when), st) for st in held_states):
            out.add((rel, pin, when))
    return out


def _pair_constants(cell):
    """Every complement pair held in each of its two states: [{pin: v, partner: 1 - v}]."""
    return [{q: v, p: 1 - v} for p, q in cell.complements.items() for v in (0, 1)]


@pytest.mark.parametrize("cell", [c for c in LOGIC if c.complements], ids=lambda c: c.name)
def test_sta_when_arcs_under_case_analysis(cell, views, run_dir):
    """OpenSTA reads every when/sdf_cond group; with no constants it keeps them all (it times an output
    from the worst of them); with a pair held constant it drops the arcs of the constant pins and those
    whose `when` is false, and keeps every other arc (the partner arcs included: the function names them)."""
    _, lib_path, _ = views(TT)
    enabled, groups = sta_enabled_arcs(lib_path, cell, {}, run_dir)
    assert enabled == groups, sorted(groups - enabled)
    for constants in _pair_constants(cell):
        enabled, _ = sta_enabled_arcs(lib_path, cell, constants, run_dir)
        print(f"{cell.name} {constants}: {len(enabled)} of {len(groups)} timing groups enabled")
        assert enabled == expected_enabled(cell, constants), (constants, sorted(enabled ^ expected_enabled(cell, constants)))


@pytest.mark.parametrize("fault", [
    pytest.param("when of one group swapped", marks=pytest.mark.plant("sta_when", "when", "past")),
    pytest.param("mux function (partner arcs not named)", marks=pytest.mark.plant("sta_when", "function", "past"))])
@pytest.mark.parametrize("cell", [c for c in LOGIC if c.complements], ids=lambda c: c.name)
def test_planted_sta_when_faults(cell, fault, views, run_dir, planted):
    """R11.1 on the check above: a Liberty copy with one group's `when` set to the other state of its
    pair, or with the output functions written as plain muxes (which do not name the partner pin, so
    STA drops the partner arcs under constants), must fail it; the unplanted Liberty passes (above)."""
    _, lib_path, _ = views(TT)
    text = lib_path.read_text()
    cell_at = text.index(f'cell ("{cell.name}")')
    if fault.startswith("when"):
        m = re.compile(r'when : "(\w+)&(!?)(\w+)";').search(text, cell_at)
        a, neg, b = m.group(1), m.group(2), m.group(3)
        swapped = (f"!{a}" if not a.startswith("!") else a[1:]) + "&" + ("" if neg else "!") + b
        text = text[:m.start()] + f'when : "{swapped}";' + text[m.end():]
    else:
        # each output as the mux of the pins its pass devices connect: equal in every valid state
        for pin, func in cell.outputs.items():
            mux = {"X": "(A&B_N)|(A_N&B)", "X_N": "(A&B)|(A_N&B_N)"}[pin]
            text = text.replace(f'function : "({func})";', f'function : "({mux})";', 1)
    bad = run_dir / f"planted_{lib_path.name}"
    bad.write_text(text)
    assert text != lib_path.read_text()
    caught = False
    for constants in [{}] + _pair_constants(cell):
        enabled, groups = sta_enabled_arcs(bad, cell, constants, run_dir)
        if enabled != (groups if not constants else expected_enabled(cell, constants)):
            caught = True
    assert planted(f"{cell.name} Liberty: {fault}", "OpenSTA arcs under case analysis", caught)
