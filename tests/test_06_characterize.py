"""R7/R8/R9 characterization rung: every cell of the table x the CI corners.

From the Magic-extracted netlist with parasitics: NLDM tables (one ngspice process per cell
per corner), Liberty and Verilog views, every valid input state (each complement pair
complementary) in ngspice against the Verilog model in Icarus, the output swing against the
plan's limit, the tap's DC test, arcs re-simulated between table points.
Planted faults on copies: a Liberty delay halved (re-simulation must catch it), the tap's
n-well tie cut (DC test must catch it), a PTL cell's pull-up deleted (swing must catch it).
"""
import itertools
import math
import re

import pytest

from dorow import build, cells, charz, functional, template
from dorow.errors import NoKitError
from dorow.paths import BUILD, CI_CORNERS, tool
from dorow.views import liberty, verilog

TEMPLATES = ("hd272", "hs333")
CELL_TABLE = cells.load()
LOGIC = [c for c in CELL_TABLE if c.has_logic]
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
    nom = functional.load_plan()["nominal"]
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


@pytest.mark.parametrize("corner", CI_CORNERS)
@pytest.mark.parametrize("cell", LOGIC, ids=lambda c: c.name)
def test_output_swing_within_limit(cell, corner, tpl, stages):
    """R8: every output within swing.max_offset_v of its rail in every valid state."""
    res = stages.functions(tpl)[(cell.name, corner)]
    print(f"{tpl} {cell.name} {corner}: {res.swing_text()}")
    assert res.swing_limit_v == functional.load_plan()["swing"]["max_offset_v"]
    assert len(res.rows) == len(expected_states(cell))
    assert res.swing_passed, "\n".join(res.swing_failures)


@pytest.mark.parametrize("rail", ("high", "low"))
@pytest.mark.parametrize("vdd", (1.8, 1.6))
def test_swing_gate_limits(rail, vdd, planted):
    """R11.1: 0.101 V off the rail (either side of it) fails, 0.099 V passes."""
    limit = functional.load_plan()["swing"]["max_offset_v"]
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


@pytest.mark.parametrize("corner", CI_CORNERS)
@pytest.mark.parametrize("cell", PTL, ids=lambda c: c.name)
def test_planted_missing_pullup_fails_swing(cell, corner, views, pex, run_dir, planted, tpl):
    """R8: a copy of the PTL cell with the pull-up of its first output deleted must fail the swing check."""
    _, _, v_path = views(TT)
    out = next(iter(cell.outputs))
    broken, cut = without_pullup(pex[cell.name], out, run_dir / f"{cell.name}_no_pullup.spice")
    res = functional.check_function(cell, broken, corner, v_path, _run(f"nopullup-{tpl}-{cell.name}-{corner}"))
    print(f"{tpl} {cell.name} {corner} without {cut}: {res.swing_text()}")
    assert planted(f"{tpl} {cell.name}: pull-up of {out} deleted", f"swing check {corner}",
                   not res.swing_passed), res.swing_text()


@pytest.mark.parametrize("corner", CI_CORNERS)
@pytest.mark.parametrize("cell", NO_LOGIC, ids=lambda c: c.name)
def test_tap_dc(cell, corner, tpl, stages):
    r = stages.timing(tpl)[(cell.name, corner)]["tap_dc"]
    print(f"{tpl} {cell.name} {corner}: V(VPB) {r.v_vpb:.4f} V, V(VNB) {r.v_vnb:.4f} V, "
          f"offsets {r.vpb_offset_mv:.3f} / {r.vnb_offset_mv:.3f} mV, supply {r.supply_current_na:.3f} nA")
    assert r.passed, r


@pytest.mark.parametrize("corner", CI_CORNERS)
@pytest.mark.parametrize("cell", NO_LOGIC, ids=lambda c: c.name)
def test_planted_untied_well_fails_tap_dc(cell, corner, pex, run_dir, planted, tpl):
    """A copy of the tap whose VPB port reaches nothing inside must fail the DC test."""
    text = pex[cell.name].read_text()
    lines = text.splitlines()
    k = next(i for i, line in enumerate(lines) if line.lower().startswith(".subckt"))
    cut = [lines[k]] + [re.sub(r"\bVPB\b", "vpb_cut", line) for line in lines[k + 1:]]
    broken = run_dir / f"{cell.name}_untied.spice"
    broken.write_text("\n".join(lines[:k] + cut) + "\n")
    r = functional.tap_dc_test(broken, corner, _run(f"tapcut-{tpl}-{cell.name}-{corner}"))
    assert planted(f"{tpl} tap: VPB untied in the netlist", f"tap DC test {corner}", not r.passed), f"untied VPB not caught: {r}"


def _resim_point():
    return charz.resimulation_point()


def _resim_arcs(cell, lib_path):
    """(related, pin, sense, when): the first input and the first diffusion input to the first output,
    every group (sense, state) the Liberty has for them."""
    pin = next(iter(cell.outputs))
    rels = [cell.inputs[0]] + [p for p in cell.diffusion_inputs[:1] if p != cell.inputs[0]]
    groups = liberty.read_liberty(lib_path)["cells"][cell.name]["pins"][pin]["timing"]
    return [(g["related_pin"], pin, g["sense"], g["when"]) for g in groups if g["related_pin"] in rels]


@pytest.mark.parametrize("corner", CI_CORNERS)
@pytest.mark.parametrize("cell", LOGIC, ids=lambda c: c.name)
def test_resimulated_arc_within_tolerance(cell, corner, views, pex, tpl):
    _, lib_path, _ = views(corner)
    slew, load = _resim_point()
    arcs = _resim_arcs(cell, lib_path)
    assert arcs
    for rel, pin, sense, when in arcs:
        for q in ("cell_rise", "cell_fall"):
            sim, tab = charz.resimulate_arc(cell, pex[cell.name], corner, lib_path, (rel, pin, q, sense, when), slew,
                                            load, _run(f"resim-{tpl}-{cell.name}-{corner}"))
            print(f"{cell.name} {corner} {rel}->{pin} {sense} when {when or '-'} {q} at {slew:.4f} ns, {load:.5f} pF: "
                  f"simulated {sim * 1e3:.2f} ps, table {tab * 1e3:.2f} ps")
            assert charz.resim_agrees(sim, tab), f"{rel}->{pin} {sense} {when} {q}: simulated {sim} ns vs table {tab} ns"


def _halve_table(text, cell_name, pin, related, quantity, sense, when=None):
    """A Liberty text with one timing table of one group (related pin, sense, when) halved."""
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
    halved = re.sub(r"-?\d+\.\d+(?:[eE][-+]?\d+)?", lambda m: f"{float(m.group(0)) / 2:.7f}", text[v0:v1])
    return text[:v0] + halved + text[v1:]


@pytest.mark.parametrize("corner", CI_CORNERS)
@pytest.mark.parametrize("cell", LOGIC, ids=lambda c: c.name)
def test_planted_halved_delay_is_caught(cell, corner, views, pex, run_dir, planted, tpl):
    _, lib_path, _ = views(corner)
    slew, load = _resim_point()
    rel, pin, sense, when = _resim_arcs(cell, lib_path)[-1]
    bad = run_dir / lib_path.name
    bad.write_text(_halve_table(lib_path.read_text(), cell.name, pin, rel, "cell_fall", sense, when))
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


@pytest.mark.parametrize("fault", ["when of one group swapped", "mux function (partner arcs not named)"])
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
