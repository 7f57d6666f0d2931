"""R7/R8/R9 characterization rung: every cell of the table x the CI corners.

From the Magic-extracted netlist with parasitics: NLDM tables (one ngspice process per cell
per corner), Liberty and Verilog views, every input combination in ngspice against the
Verilog model in Icarus, the tap's DC test, one arc re-simulated between table points.
Planted faults on copies: a Liberty delay halved (re-simulation must catch it), the tap's
n-well tie cut (DC test must catch it).
"""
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
DELAY_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
TT = "tt_025C_1v80"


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


@pytest.mark.parametrize("corner", CI_CORNERS)
@pytest.mark.parametrize("cell", CELL_TABLE, ids=lambda c: c.name)
def test_measured_figures(cell, corner, views):
    results, lib_path, _ = views(corner)
    r = results[cell.name]
    if not cell.has_logic:
        assert r.arcs == [] and r.leakage == [], f"{cell.name} has no outputs: it gets no timing"
        return
    expected = {(rel, pin) for pin in cell.outputs for rel in cell.inputs}
    assert {(a.related_pin, a.pin) for a in r.arcs} == expected
    for a in r.arcs:
        for q in DELAY_TABLES:
            for i, row in enumerate(a.tables[q]):
                where = f"{cell.name} {corner} {a.related_pin}->{a.pin} {q} slew {a.index_1[i]} ns"
                assert all(math.isfinite(v) and v > 0 for v in row), f"{where}: {row}"
                assert all(b >= x for x, b in zip(row, row[1:])), f"{where}: not monotone in load: {row}"
        for q in ("rise_energy", "fall_energy"):
            assert all(math.isfinite(v) for row in a.tables[q] for v in row), f"{cell.name} {q}"
    for pin, (rise, fall) in r.pin_capacitance.items():
        assert 0 < rise < 0.1 and 0 < fall < 0.1, f"{cell.name} {pin} capacitance {rise}, {fall} pF"
    assert len(r.leakage) == 2 ** len(cell.inputs)
    assert all(math.isfinite(v) and v >= 0 for _, v in r.leakage), r.leakage
    # the Liberty file holds what was measured
    lib = liberty.read_liberty(lib_path)
    c = lib["cells"][cell.name]
    assert set(c["pg_pins"]) == {"VPWR", "VGND", "VPB", "VNB"}
    for pin, func in cell.outputs.items():
        assert c["pins"][pin]["function"] == f"({func})"
        for a in (a for a in r.arcs if a.pin == pin):
            got = c["pins"][pin]["timing"][a.related_pin]["cell_fall"]["values"]
            flat = [v for row in a.tables["cell_fall"] for v in row]
            assert [v for row in got for v in row] == pytest.approx(flat, rel=1e-5, abs=1e-7)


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
    _, lib_path, v_path = views(TT)
    delays = verilog.specify_delays(liberty.read_liberty(lib_path), cell.name)
    text = v_path.read_text()
    module = text[text.index(f"module {cell.name} "):]
    module = module[:module.index("endmodule")]
    for (rel, pin), (rise, fall) in delays.items():
        assert f"({rel} => {pin}) = ({rise:.3f}, {fall:.3f});" in module
        assert rise > 0 and fall > 0


@pytest.mark.parametrize("corner", CI_CORNERS)
@pytest.mark.parametrize("cell", LOGIC, ids=lambda c: c.name)
def test_function_matches_verilog(cell, corner, tpl, stages):
    res = stages.functions(tpl)[(cell.name, corner)]
    for row in res.rows:
        print(f"{tpl} {cell.name} {corner} {row['inputs']} -> {row['volts']} V; Verilog {row['verilog']}")
    assert len(res.rows) == 2 ** len(cell.inputs)
    assert res.passed, "\n".join(res.mismatches)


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


@pytest.mark.parametrize("corner", CI_CORNERS)
@pytest.mark.parametrize("cell", LOGIC, ids=lambda c: c.name)
def test_resimulated_arc_within_tolerance(cell, corner, views, pex):
    _, lib_path, _ = views(corner)
    slew, load = _resim_point()
    rel, pin = cell.inputs[0], next(iter(cell.outputs))
    for q in ("cell_rise", "cell_fall"):
        sim, tab = charz.resimulate_arc(cell, pex[cell.name], corner, lib_path, (rel, pin, q), slew, load,
                                        _run(f"resim-{tpl}-{cell.name}-{corner}"))
        print(f"{cell.name} {corner} {rel}->{pin} {q} at {slew:.4f} ns, {load:.5f} pF: "
              f"simulated {sim * 1e3:.2f} ps, table {tab * 1e3:.2f} ps")
        assert charz.resim_agrees(sim, tab), f"{q}: simulated {sim} ns vs table {tab} ns"


def _halve_table(text, cell_name, pin, related, quantity):
    """A Liberty text with one timing table of one arc halved."""
    start = text.index(f'cell ("{cell_name}")')
    p = text.index(f'pin ("{pin}")', start)
    while True:
        t = text.index("timing ()", p)
        if re.match(rf'timing \(\) \{{\s*related_pin : "{related}";', text[t:]):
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
    rel, pin = cell.inputs[0], next(iter(cell.outputs))
    bad = run_dir / lib_path.name
    bad.write_text(_halve_table(lib_path.read_text(), cell.name, pin, rel, "cell_fall"))
    sim, tab = charz.resimulate_arc(cell, pex[cell.name], corner, bad, (rel, pin, "cell_fall"), slew, load,
                                    _run(f"resim-halved-{tpl}-{cell.name}-{corner}"))
    assert planted(f"{tpl} {cell.name}: Liberty cell_fall halved", f"re-simulation {corner}",
                   not charz.resim_agrees(sim, tab)), f"halved cell_fall not caught: simulated {sim} ns, table {tab} ns"


def test_missing_kit_reports_nokit(monkeypatch, run_dir):
    from dorow.tools import ngspice
    monkeypatch.setenv("PDK_ROOT", str(run_dir))
    with pytest.raises(NoKitError, match="^nokit"):
        ngspice.model_lib("tt")
