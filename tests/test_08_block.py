"""R6/R9 spine: a block of our cells placed and routed by OpenROAD on hs333 rows, signed off.

One fixture builds the block (every logic cell of the table, taps by OpenROAD), runs the
router's antenna check, times it from an OpenRCX extraction at SPEC R6.3's corner-RC pairs
and merges it with Magic; the tests read its result. Planted cases (SPEC R11.1) damage copies:
a routed segment removed (LVS), the tech LEF under the cell LEF's file stem (a user's OpenROAD
session), antenna areas off (Magic cross-check, the router's check), constraints and
corner-RC pairs off R6.3 (R11.3), a period or input delay just past the slack, design limits
just past the worst value, the extraction left out of the STA script.
"""
import dataclasses
import math
import os
import re
import shutil
import subprocess

import pytest

from conftest import REPO, case_from
from dorow import block, build, cells
from dorow.errors import DorowError, NoKitError
from dorow.paths import tool
from dorow.tools import magic, openroad
from dorow.tools.verilog2spice import parse_verilog
from dorow.views import lef

TEMPLATE = "hs333"
R63_TABLE = REPO / "tests" / "fixtures" / "spec_r63_timing.md"
USER_SCRIPT = REPO / "tests" / "cases" / "user_reads_views.tcl"
SDC = block.BLOCK_DIR / f"{block.TOP}.sdc"
VERILOG = block.BLOCK_DIR / f"{block.TOP}.v"


@pytest.fixture(scope="module")
def built(stages):
    for t in ("openroad", "magic", "netgen", "klayout"):
        try:
            tool(t)
        except NoKitError as e:
            pytest.fail(str(e), pytrace=False)
    result = stages.block(TEMPLATE)
    print(f"block {TEMPLATE}: {result.runtime_s:.1f} s on {result.threads} threads "
          f"({', '.join(f'{k} {v:.1f} s' for k, v in result.seconds.items())}), "
          f"Magic DRC {result.drc_magic}, KLayout {result.drc_klayout}, LVS {result.lvs_match}, "
          f"cells {result.cells_placed}, core {result.area_um2:.1f} um2\n"
          f"timing: {result.timing_text()}\nantenna: {result.antenna_text()}")
    return result


def lib_view(tpl=TEMPLATE):
    return block.LibView(tpl, build.lib_dir(tpl))


# -- sign-off of the merged layout -------------------------------------------------------

def test_magic_drc_clean(built):
    assert built.drc_magic == 0, f"Magic DRC (full) on the merged block: {built.drc_magic_by_rule}"


def test_klayout_drc_clean(built):
    assert built.drc_klayout == 0, f"KLayout kit deck on the merged block: {built.drc_klayout_by_rule}"


def test_router_clean(built):
    assert built.drt_violations == 0


def test_lvs_match(built):
    assert built.lvs_match, built.lvs_report


def test_block_signs_off(built):
    """Every gate of the block at once, as the main job applies them (build.failures)."""
    assert not built.problems(), built.problems()


def test_every_cell_used(built):
    table = {c.name for c in cells.load()}
    missing = table - set(built.cells_placed)
    assert not missing, f"cells of the cell table not in the block: {sorted(missing)}"


def test_complementary_inputs_driven():
    """Each differential cell's complement pins get a net and its inverse (R3.1, issue part 9)."""
    assert not block.complement_problems(VERILOG)


def test_planted_uncomplemented_pair_is_caught(run_dir, planted):
    text = VERILOG.read_text()
    assert ".B_N(bn)" in text
    bad = run_dir / f"{block.TOP}.v"
    bad.write_text(text.replace(".B_N(bn)", ".B_N(cn)", 1))
    problems = block.complement_problems(bad)
    assert planted("block netlist: an XOR's B_N tied to another input's inverse", "complement check",
                   any(".B_N (cn)" in p for p in problems)), problems


def test_planted_open_fails_lvs(built, planted):
    fault = built.run_dir / "fault"
    fault.mkdir(exist_ok=True)
    bad_def = fault / "planted_open.def"
    net = block.plant_open(built.def_path, bad_def)
    lib = lib_view()
    try:
        _, _, lvs = block.signoff(lib, bad_def, VERILOG, fault)
    except DorowError as e:          # a tool refusing the damaged layout also counts as caught
        pytest.fail(f"signoff of the damaged copy raised instead of reporting: {e}")
    assert planted(f"block: one routed segment of net {net} removed", "netgen LVS", not lvs.match), \
        f"LVS matched although net {net} was cut"


# -- issue 6 item 6: the views in a user's OpenROAD session, as they are ------------------

def user_session(tech_lef, cell_lef, liberty, run_dir, verilog=VERILOG):
    """tests/cases/user_reads_views.tcl: read_lef tech, read_lef cells, read_liberty, then the
    netlist linked and timed in OpenROAD's OpenSTA. Returns what the session reported."""
    env = dict(os.environ, TECH_LEF=str(tech_lef), CELL_LEF=str(cell_lef), LIB=str(liberty),
               VERILOG=str(verilog), TOP=parse_verilog(verilog).name)
    p = subprocess.run([tool("openroad"), "-no_splash", "-exit", str(USER_SCRIPT)], cwd=run_dir, env=env,
                       capture_output=True, text=True, timeout=300)
    text = p.stdout + p.stderr
    (run_dir / "user_session.log").write_text(text)
    inst = re.search(r"user: instances (\d+) with master (\d+)", text)
    arrival = re.search(r"user: worst_arrival (\S+)", text)
    return {"text": text,
            "masters": {n: int(k) for n, k in re.findall(r"user: lef library (\S+) masters (\d+)", text)},
            "liberty_cells": int(re.search(r"user: liberty cells (\d+)", text).group(1))
            if "user: liberty cells" in text else 0,
            "instances": (int(inst.group(1)), int(inst.group(2))) if inst else (0, 0),
            "arrival": float(arrival.group(1)) if arrival else math.nan}


def user_session_problems(session, cell_lef, verilog=VERILOG):
    """Both files load, every cell of the LEF is a master and a Liberty cell, every instance of
    the netlist links to a master, and the STA finds a finite path."""
    macros = len(block.lef_sizes(cell_lef))
    n_inst = len(parse_verilog(verilog).instances)
    problems = [line for line in session["text"].splitlines() if "already exists" in line or "ERROR" in line
                or line.startswith("Error")]
    got = session["masters"].get(cell_lef.stem, 0)
    if got != macros:
        problems.append(f"LEF library {cell_lef.stem}: {got} masters of {macros} (libraries {session['masters']})")
    if session["liberty_cells"] != macros:
        problems.append(f"Liberty cells {session['liberty_cells']}, LEF macros {macros}")
    if session["instances"] != (n_inst, n_inst):
        problems.append(f"instances (in the STA, with a LEF master) {session['instances']}, netlist {n_inst}")
    if not (session["arrival"] > 0 and math.isfinite(session["arrival"])):
        problems.append(f"no timed path (worst arrival {session['arrival']})")
    return problems


@pytest.mark.parametrize("tpl", build.TARGETS)
def test_user_reads_tech_and_cell_lef(stages, tpl, run_dir):
    """Issue 6 item 6: tech LEF then cell LEF then Liberty in openroad, and the netlist in
    OpenROAD's OpenSTA, with the files as the build names them (no links, no copies)."""
    stages.views(tpl)
    lib = lib_view(tpl)
    assert lib.tlef.stem != lib.lef.stem, "tech LEF and cell LEF share a file stem (OpenROAD's library name)"
    session = user_session(lib.tlef, lib.lef, lib.liberty("tt_025C_1v80"), run_dir)
    print(f"{tpl}: LEF libraries {session['masters']}, Liberty cells {session['liberty_cells']}, "
          f"instances linked {session['instances']}, worst arrival {session['arrival']} ns")
    assert not user_session_problems(session, lib.lef), session["text"][-3000:]


def test_planted_tech_lef_same_stem_is_caught(stages, run_dir, planted):
    """The old naming (dorow_T.tlef beside dorow_T.lef) must fail the user session check."""
    stages.views(TEMPLATE)
    lib = lib_view()
    clash = run_dir / f"{lib.lef.stem}.tlef"
    shutil.copyfile(lib.tlef, clash)
    problems = user_session_problems(user_session(clash, lib.lef, lib.liberty("tt_025C_1v80"), run_dir), lib.lef)
    assert planted(f"tech LEF named {clash.name} beside {lib.lef.name}", "OpenROAD user session", problems), \
        "the clash went unnoticed"


# -- issue 6 item 7: antenna data in the LEF, cross-checked with Magic's own `lef write` ----

_MAGIC_LEF_WRITE = """
addpath {{{mag_dir}}}
foreach c {{{cells}}} {{
    load $c -silent
    lef write $c
}}
puts "dorow: lef written"
"""


@pytest.fixture(scope="module")
def magic_lefs(stages):
    """{template: {cell: LEF text written by Magic's `lef write` of our .mag}}."""
    from dorow.paths import run_dir as make
    out = {}
    for t in build.TEMPLATES:
        stages.prepare(t)
        rd = make(f"test-08-magic-lef-{t}")
        names = [c.name for c in cells.load()]
        text = magic.run(_MAGIC_LEF_WRITE.format(mag_dir=build.mag_dir(t).resolve(), cells=" ".join(names)),
                         rd, "lef_write")
        assert "dorow: lef written" in text
        out[t] = {n: (rd / f"{n}.lef").read_text() for n in names}
    return out


@pytest.mark.parametrize("tpl", build.TEMPLATES)
@pytest.mark.parametrize("cell", [c.name for c in cells.load()])
def test_lef_antennas_match_magic(magic_lefs, tpl, cell):
    ours = lef.parse_antennas(lib_view(tpl).lef.read_text(), cell)
    magics = lef.parse_antennas(magic_lefs[tpl][cell], cell)
    print(f"{tpl} {cell}: ours {ours}")
    assert not lef.antenna_problems(ours, magics, "Magic lef write"), lef.antenna_problems(ours, magics)


@pytest.mark.parametrize("tpl", build.TEMPLATES)
@pytest.mark.parametrize("cell", [c.name for c in cells.load() if c.has_logic])
def test_lef_antennas_on_every_signal_pin(stages, tpl, cell):
    """Inputs that drive gates carry ANTENNAGATEAREA, diffusion inputs and outputs
    ANTENNADIFFAREA (the cell table says which inputs sit on pass-device diffusions)."""
    stages.prepare(tpl)
    c = cells.by_name(cell)
    ours = lef.parse_antennas(lib_view(tpl).lef.read_text(), cell)
    missing = [f"{p} ANTENNADIFFAREA" for p in list(c.outputs) + c.diffusion_inputs
               if not ours.get(p, {}).get("ANTENNADIFFAREA")]
    missing += [f"{p} ANTENNAGATEAREA" for p in c.inputs if p not in c.diffusion_inputs
                and not ours.get(p, {}).get("ANTENNAGATEAREA")]
    assert not missing, f"{tpl} {cell}: {missing}"


def test_planted_antenna_values_are_caught(magic_lefs, planted):
    tpl = TEMPLATE
    text = lib_view(tpl).lef.read_text()
    cell = next(c.name for c in cells.load() if lef.parse_antennas(text, c.name))
    ours = lef.parse_antennas(text, cell)
    ref = lef.parse_antennas(magic_lefs[tpl][cell], cell)
    pin, key = next((p, k) for p, a in ours.items() for k in lef.ANTENNA_KEYS if k in a)
    unit = 10 ** -lef.ANTENNA_DECIMALS          # the last digit written; the check allows half of it

    def with_value(v):
        copy = {p: dict(a) for p, a in ours.items()}
        if v is None:
            del copy[pin][key]
        else:
            copy[pin][key] = v
        return lef.antenna_problems(copy, ref)
    base = ours[pin][key]
    check = "LEF antenna areas vs Magic lef write"
    assert planted(f"{cell}.{pin} {key} x2", check, with_value(2 * base))
    assert planted(f"{cell}.{pin} {key} missing", check, with_value(None))
    assert planted(f"{cell}.{pin} {key} + {unit:g} um2", check, with_value(base + unit))
    assert planted(f"{cell}.{pin} {key} - {unit:g} um2", check, with_value(base - unit))
    assert not planted(f"{cell}.{pin} {key} + {0.4 * unit:g} um2 (below the digits written)", check,
                       with_value(base + 0.4 * unit), must_catch=False)


def test_block_antenna_check(built):
    """check_antennas on the routed block: every input pin with a gate area is checked, none
    violates the kit's rules."""
    a = built.antenna
    print(f"antenna: {built.antenna_text()}; report {a.report}")
    assert a.pins_checked == built.antenna_pins_expected > 0, (a.checked_pins, built.antenna_pins_expected)
    assert a.nets_checked > 0
    assert a.net_violations == 0 and a.pin_violations == 0, built.antenna_text()


def scaled_gate_areas(lef_text, factor):
    return re.sub(r"(ANTENNAGATEAREA\s+)(\S+)",
                  lambda m: f"{m.group(1)}{float(m.group(2)) * factor:.{lef.ANTENNA_DECIMALS}f}", lef_text)


def test_planted_antenna_ratio_is_caught(built, run_dir, planted):
    """Every gate area of a LEF copy scaled so the block's worst ratio lies just past its rule
    (must be caught) and just inside it (must pass)."""
    a = built.antenna
    fraction = block.load_plan()["planted"]["antenna_fraction"]
    rounding = 0.005 / a.worst_ratio          # the report writes ratios with two decimals
    assert fraction > rounding, f"planted margin {fraction} within the report's rounding {rounding:.4f}"
    lib = lib_view()
    for label, factor, must in (("past", a.worst_fraction * (1 - fraction), True),
                                ("inside", a.worst_fraction * (1 + fraction), False)):
        copy = run_dir / f"antenna_{label}.lef"
        copy.write_text(scaled_gate_areas(lib.lef.read_text(), factor))
        res = openroad.check_antennas(tech_lef=lib.tlef, cell_lef=copy, def_path=built.def_path,
                                      run_dir=run_dir, tag=f"antenna_{label}")
        caught = bool(res.net_violations or res.pin_violations)
        what = (f"every ANTENNAGATEAREA x{factor:.4f} (worst ratio {1 / (1 - fraction) if must else 1 / (1 + fraction):.3f}"
                f" of its rule)")
        print(f"{label}: {what}: {res.net_violations} net / {res.pin_violations} pin violations")
        if must:
            assert planted(what, "router antenna check", caught)
        else:
            assert not planted(what, "router antenna check", caught, must_catch=False)


# -- issue 6 item 8, SPEC R6.3 / R11.3: timing from OpenRCX at the corner-RC pairs ----------

def r63_expected(path=R63_TABLE):
    """SPEC R6.3's table (copied verbatim in tests/fixtures) -> the values it requires."""
    rows = dict(re.findall(r"^\|\s*([^|]+?)\s*\|\s*(.+?)\s*\|\s*$", path.read_text(), re.M))

    def need(item, pattern):
        m = re.search(pattern, rows.get(item, ""))
        assert m, f"{path}: row {item!r} does not read {pattern!r}"
        return m
    clock = need("clock", r"`(\w+)`, period ([\d.]+) ns, transition ([\d.]+) ns, uncertainty ([\d.]+) ns")
    derate = need("derates", r"-early ([\d.]+), -late ([\d.]+) \(cell and net\)")
    limits = need("limits", r"max_transition ([\d.]+) ns, max_fanout (\d+), max_capacitance from the Liberty pin")
    pair_row = need("corner-RC pairs", r"^(.*?)\s*\(kit ([\w./]+)\)\s*$")
    pairs, prefix = {}, None
    for part in pair_row.group(1).split(";"):
        corner, deck = [w.strip() for w in part.split("+")]
        if deck.startswith("..."):
            deck = prefix + deck[3:]
        prefix = prefix or deck[: deck.rindex(".", 0, deck.rindex("."))] + "."
        pairs[corner] = deck
    signoff = need("sign-off", r"setup at ([^,;]+), hold at ([^;]+);.*OpenRCX extraction")
    return {"clock": clock.group(1), "period": float(clock.group(2)), "clock_transition": float(clock.group(3)),
            "uncertainty": float(clock.group(4)),
            "input_delay": float(need("input delay (cw, rst_n)", r"([\d.]+) ns after clk").group(1)),
            "output_delay": float(need("output delay (syn)", r"([\d.]+) ns before clk").group(1)),
            "input_transition": float(need("input transition", r"([\d.]+) ns on every input but clk").group(1)),
            "load": float(need("output load", r"([\d.]+) pF on every output").group(1)),
            "derate": {"early": float(derate.group(1)), "late": float(derate.group(2))},
            "max_transition": float(limits.group(1)), "max_fanout": float(limits.group(2)),
            "pairs": pairs, "rc_dir": pair_row.group(2),
            "setup": set(re.findall(r"(\w+)\+(\w+)", signoff.group(1))),
            "hold": set(re.findall(r"(\w+)\+(\w+)", signoff.group(2)))}


def constraint_problems(expected, timing, sdc_source):
    """The constraints one STA run holds (its write_sdc, its ports and clocks) against R6.3."""
    tol = 0.5 * 10 ** -openroad.SDC_DIGITS
    held = block.held_constraints(timing.sdc_as_read.read_text())
    problems = [f"statement not understood: {line}" for line in held["unknown"].values()]

    def same(what, got, want):
        if got is None or abs(got - want) > tol:
            problems.append(f"{what}: {got}, R6.3 {want}")
    clk = expected["clock"]
    if set(held.get("create_clock", {})) != {("clock", clk)}:
        problems.append(f"clocks {held.get('create_clock')}, R6.3 only {clk}")
    same(f"clock {clk} period", held.get("create_clock", {}).get(("clock", clk)), expected["period"])
    if timing.clocks.get(clk) == []:      # virtual: the STA ignores a transition (STA-0419); the SDC holds it
        m = re.search(rf"^\s*set_clock_transition\s+(\S+)\s+\[get_clocks\s+\{{?{clk}\}}?\]\s*$", sdc_source, re.M)
        same(f"clock {clk} transition (SDC)", float(m.group(1)) if m else None, expected["clock_transition"])
    else:
        for k in (("clock", clk, mm, rf) for mm in ("min", "max") for rf in ("rise", "fall")):
            same(f"clock transition {k}", held.get("set_clock_transition", {}).get(k), expected["clock_transition"])
    for check in ("setup", "hold"):
        same(f"clock uncertainty {check}", held.get("set_clock_uncertainty", {}).get(("clock", clk, check)),
             expected["uncertainty"])
    clock_ports = {s for srcs in timing.clocks.values() for s in srcs}
    inputs = [p for p, d in timing.ports.items() if d == "input" and p not in clock_ports]
    outputs = [p for p, d in timing.ports.items() if d == "output"]
    if not inputs or not outputs:
        problems.append(f"ports {timing.ports}: no inputs or outputs")
    edges = [(mm, rf) for mm in ("min", "max") for rf in ("rise", "fall")]
    for cmd, ports, want in (("set_input_delay", inputs, expected["input_delay"]),
                             ("set_output_delay", outputs, expected["output_delay"])):
        for p in ports:
            for mm, rf in edges:
                v = held.get(cmd, {}).get(("port", p, mm, rf))
                if v is None or v[1] != clk:
                    problems.append(f"{cmd} {p} {mm} {rf}: {v}, R6.3 {want} on clock {clk}")
                else:
                    same(f"{cmd} {p} {mm} {rf}", v[0], want)
    for p in inputs:
        for mm, rf in edges:
            same(f"input transition {p} {mm} {rf}", held.get("set_input_transition", {}).get(("port", p, mm, rf)),
                 expected["input_transition"])
    for p in outputs:
        for mm in ("min", "max"):
            same(f"load {p} {mm}", held.get("set_load", {}).get(("port", p, mm, "pin_load")), expected["load"])
    want_derates = {("design", "", el, kind, path, rf): expected["derate"][el] for el in ("early", "late")
                    for kind in ("cell_delay", "net_delay") for path in ("clock", "data") for rf in ("rise", "fall")}
    got_derates = held.get("set_timing_derate", {})
    for k in sorted(set(want_derates) | set(got_derates)):
        same(f"derate {' '.join(k[2:])}", got_derates.get(k), want_derates.get(k, math.nan))
    same("max_transition", held.get("set_max_transition", {}).get(("design", "")), expected["max_transition"])
    same("max_fanout", held.get("set_max_fanout", {}).get(("design", "")), expected["max_fanout"])
    if held.get("set_max_capacitance"):
        problems.append(f"max_capacitance set in the SDC {held['set_max_capacitance']}: R6.3 takes the Liberty pin's")
    return problems


def pair_problems(expected, plan, timing=None, lib=None):
    """The plan's corner-RC pairs and sign-off checks, and the decks and Liberty the STA runs
    read, against R6.3."""
    problems = []
    if plan["rc_rules_dir"] != expected["rc_dir"]:
        problems.append(f"rule deck folder {plan['rc_rules_dir']}, R6.3 {expected['rc_dir']}")
    got = {p.corner: p.rc for p in plan["pairs"]}
    if got != expected["pairs"]:
        problems.append(f"corner-RC pairs {got}, R6.3 {expected['pairs']}")
    for check in ("setup", "hold"):
        gated = {(p.corner.split("_")[0], p.rc.split(".")[-2]) for p in plan["pairs"] if check in p.signoff}
        if gated != expected[check]:
            problems.append(f"{check} signed off at {sorted(gated)}, R6.3 {sorted(expected[check])}")
    for name, t in (timing or {}).items():
        deck = expected["pairs"].get(t.corner, "")
        if not (t.rc_read.endswith(f"/{expected['rc_dir']}/{deck}") and t.rc == deck):
            problems.append(f"{name}: OpenRCX read {t.rc_read!r}, R6.3 {expected['rc_dir']}/{deck}")
        if t.liberty_names != [f"dorow_{lib.template}__{t.corner}"]:
            problems.append(f"{name}: STA read Liberty {t.liberty_names}")
    if lib is not None and timing is not None:
        for p in plan["pairs"]:
            if (p.required or lib.liberty(p.corner).is_file()) and p.name not in timing:
                problems.append(f"pair {p.name} not timed")
    return problems


def test_r63_table_reads():
    """The fixture is SPEC R6.3's table and reads as the values below (a guard on the reader)."""
    e = r63_expected()
    assert (e["clock"], e["period"], e["clock_transition"], e["uncertainty"]) == ("clk", 3.0, 0.10, 0.05)
    assert e["pairs"] == {"tt_025C_1v80": "rules.openrcx.sky130A.nom.calibre",
                          "ss_100C_1v60": "rules.openrcx.sky130A.max.calibre",
                          "ff_n40C_1v95": "rules.openrcx.sky130A.min.calibre"}
    assert e["setup"] == {("ss", "max")} and e["hold"] == {("ff", "min"), ("tt", "nom")}


def test_r63_constraints_as_held(built):
    """R11.3: the constraints every STA run held (read back from OpenSTA), the SDC's clock
    transition, the corner-RC pairs and the decks and Liberty each run read, against R6.3."""
    expected = r63_expected()
    problems = pair_problems(expected, block.load_plan(), built.timing, lib_view())
    for name, t in built.timing.items():
        problems += [f"{name}: {p}" for p in constraint_problems(expected, t, SDC.read_text())]
        # max_capacitance from the Liberty pin: the limit the STA checked is one of the corner's pins'
        pin_caps = [float(v) for v in re.findall(r"^\s*max_capacitance\s*:\s*([0-9.eE+-]+)\s*;",
                                                 lib_view().liberty(t.corner).read_text(), re.M)]
        cap = t.limits["max_capacitance"]["limit"]
        if not any(abs(cap - v) <= 0.5 * 10 ** -openroad.SDC_DIGITS for v in pin_caps):
            problems.append(f"{name}: max_capacitance checked against {cap}, not a Liberty pin's ({pin_caps})")
    print(f"pairs timed: {[(n, t.rc_read) for n, t in built.timing.items()]}")
    assert not problems, "\n".join(problems)


def sta_copy(built, sdc, run_dir, tag, check="setup", script=None):
    """block/sta.tcl with `sdc` at the first pair that signs off `check`."""
    plan = block.load_plan()
    pair = next(p for p in block.timed_pairs(lib_view(), plan) if check in p.signoff)
    return block.time_pairs(lib_view(), plan, [pair], built.odb_path, sdc, run_dir, tag=tag,
                            script=script)[pair.name]


def test_planted_r63_values_are_caught(built, run_dir, planted):
    expected = r63_expected()
    cases = (("period 3.1 ns", "create_clock -name clk -period 3.0", "create_clock -name clk -period 3.1", True),
             ("period 3.0000004 ns (below the digits the STA writes)", "create_clock -name clk -period 3.0",
              "create_clock -name clk -period 3.0000004", False),
             ("late net derate 1.04", "set_timing_derate -late -net_delay 1.05",
              "set_timing_derate -late -net_delay 1.04", True),
             ("late net derate 1.0500004", "set_timing_derate -late -net_delay 1.05",
              "set_timing_derate -late -net_delay 1.0500004", False))
    for i, (what, old, new, must) in enumerate(cases):
        sdc = case_from(SDC, [(old, new)], run_dir / f"r63_{i}.sdc")
        t = sta_copy(built, sdc, run_dir, f"r63_{i}_")
        problems = constraint_problems(expected, t, sdc.read_text())
        print(f"{what}: {problems}")
        if must:
            assert planted(f"SDC {what}", "R6.3 comparison", problems)
        else:
            assert not planted(f"SDC {what}", "R6.3 comparison", problems, must_catch=False)
    plan_text = block.PLAN.read_text()
    swapped = run_dir / "signoff_swapped.yaml"
    line = next(ln for ln in plan_text.splitlines() if "ss_100C_1v60" in ln)
    swapped.write_text(plan_text.replace(line, line.replace(".max.", ".min."), 1))
    problems = pair_problems(expected, block.load_plan(swapped))
    assert planted("sign-off plan: ss_100C_1v60 paired with the min deck", "R6.3 comparison", problems)
    lines = plan_text.splitlines()
    pair_lines = [i for i, ln in enumerate(lines) if ln.lstrip().startswith("- {corner:")]
    reordered = run_dir / "signoff_reordered.yaml"
    order = list(reversed(pair_lines))
    reordered.write_text("\n".join(lines[order[pair_lines.index(i)]] if i in pair_lines else ln
                                   for i, ln in enumerate(lines)) + "\n")
    problems = pair_problems(expected, block.load_plan(reordered))
    assert not planted("sign-off plan: the same pairs in another order", "R6.3 comparison", problems,
                       must_catch=False)


def test_signoff_slack(built):
    """Setup at ss+max, hold at tt+nom (and ff+min when ff is built): worst slack >= 0."""
    print(f"slack per pair (ns): {built.slack_by_corner}; sign-off: {built.signoff_slack}")
    plan = block.load_plan()
    want = {f"{c} at {p.name}" for p in block.timed_pairs(lib_view(), plan) for c in p.signoff}
    assert set(built.signoff_slack) == want
    assert {"setup at ss_100C_1v60+max", "hold at tt_025C_1v80+nom"} <= want
    bad = {k: v for k, v in built.signoff_slack.items() if not v >= 0}
    assert not bad, bad


def test_planted_slack_just_past_is_caught(built, run_dir, planted):
    """The clock period (setup) or the input delay for hold moved so the sign-off slack is just
    below zero (caught) or just above (passes)."""
    margin = block.load_plan()["planted"]["slack_ns"]
    src = SDC.read_text()
    clock_line = re.search(r"^(create_clock -name \S+ -period )(\S+)(.*)$", src, re.M)
    period = float(clock_line.group(2))
    delay_line = re.search(r"^set_input_delay (\S+) (.*)$", src, re.M)
    for check in ("setup", "hold"):
        pair = next(p for p in block.timed_pairs(lib_view(), block.load_plan()) if check in p.signoff)
        slack = built.signoff_slack[f"{check} at {pair.name}"]
        for label, shift, must in (("past", -margin, True), ("inside", margin, False)):
            if check == "setup":      # setup slack moves one for one with the period
                new_period = period - slack + shift
                sdc = case_from(SDC, [(clock_line.group(0), f"{clock_line.group(1)}{new_period:.6f}{clock_line.group(3)}")],
                                run_dir / f"{check}_{label}.sdc")
                what = f"clock period {new_period:.4f} ns"
            else:                     # hold slack moves one for one with the earliest input arrival
                new_delay = float(delay_line.group(1)) - slack + shift
                sdc = case_from(SDC, [(delay_line.group(0), delay_line.group(0) +
                                       f"\nset_input_delay -min {new_delay:.6f} {delay_line.group(2)}")],
                                run_dir / f"{check}_{label}.sdc")
                what = f"min input delay {new_delay:.4f} ns"
            t = sta_copy(built, sdc, run_dir, f"{check}_{label}_", check=check)
            got = t.setup_slack_ns if check == "setup" else t.hold_slack_ns
            print(f"{check} {label}: {what} -> slack {got:.4f} ns")
            if must:
                assert planted(f"{what} at {pair.name}", f"{check} slack >= 0", got < 0), got
            else:
                assert not planted(f"{what} at {pair.name}", f"{check} slack >= 0", got < 0, must_catch=False), got


def test_design_limits(built):
    """Slew, capacitance and fanout limits at every pair: no violation."""
    for name, t in built.timing.items():
        print(f"{name}: {t.limits}")
        assert t.limit_violations == 0, (name, t.limits)


def test_planted_limits_just_past_are_caught(built, run_dir, planted):
    """Each design limit set just below the block's worst value (caught) and just above it
    (passes), in an SDC copy at the setup sign-off pair. The worst values come from a run with
    every limit at zero (all pins then compare against the same limit). The cases can only be
    shown on a block that meets the limit without them."""
    fraction = block.load_plan()["planted"]["limit_fraction"]
    src = SDC.read_text()
    tr = re.search(r"^set_max_transition (\S+) (.*)$", src, re.M)
    fo = re.search(r"^set_max_fanout (\S+) (.*)$", src, re.M)

    def sdc_with(path, transition=None, fanout=None, capacitance=None):
        text = src
        if transition is not None:
            text = text.replace(tr.group(0), f"set_max_transition {transition:.6g} {tr.group(2)}", 1)
        if fanout is not None:
            text = text.replace(fo.group(0), f"set_max_fanout {fanout:g} {fo.group(2)}", 1)
        if capacitance is not None:
            text += f"set_max_capacitance {capacitance:.6g} [current_design]\n"
        path.write_text(text)
        return path
    zero = sta_copy(built, sdc_with(run_dir / "limits_zero.sdc", 0, 0, 0), run_dir, "limits_zero_")
    worst = {k: v["worst"] for k, v in zero.limits.items()}
    print(f"worst values: {worst}")
    assert all(v > 0 for v in worst.values()), zero.limits
    cases = {"max_slew": (lambda x: dict(transition=x), worst["max_slew"] * (1 - fraction), worst["max_slew"] * (1 + fraction)),
             "max_capacitance": (lambda x: dict(capacitance=x), worst["max_capacitance"] * (1 - fraction),
                                 worst["max_capacitance"] * (1 + fraction)),
             "max_fanout": (lambda x: dict(fanout=x), worst["max_fanout"] - 1, worst["max_fanout"])}
    baseline = next(t for t in built.timing.values() if t.corner == zero.corner).limits
    failing = {k: v for k, v in baseline.items() if v["violations"]}
    assert not failing, f"the block already violates at {zero.corner}: {failing}; planted limits cannot be shown"
    for limit, (kw, past, inside) in cases.items():
        for label, value, must in (("past", past, True), ("inside", inside, False)):
            t = sta_copy(built, sdc_with(run_dir / f"{limit}_{label}.sdc", **kw(value)), run_dir, f"{limit}_{label}_")
            n = t.limits[limit]["violations"]
            what = f"{limit} {value:.6g} (worst {worst[limit]:.6g})"
            print(f"{label}: {what}: {n} violations (STA count {t.limits[limit]['sta_count']}, "
                  f"worst slack {t.limits[limit]['slack']:.6g})")
            if must:
                assert planted(what, f"STA {limit} check", n > 0)
            else:
                assert not planted(what, f"STA {limit} check", n > 0, must_catch=False)


def test_wire_rc_from_extraction(built):
    """R6.3: wire RC from the OpenRCX extraction of the routed block, not from estimates: the
    script extracts and reads the SPEF, every signal net is extracted and every driver
    annotated, and the max deck gives more capacitance than the nom deck."""
    scripts = {p.name: p.read_text() for p in block.BLOCK_DIR.glob("*.tcl")}
    estimating = [n for n, text in scripts.items()
                  if re.search(r"^\s*(estimate_parasitics|set_wire_rc)\b", text, re.M)]
    assert not estimating, f"wire estimates in {estimating}"
    assert re.search(r"^\s*extract_parasitics -ext_model_file", scripts["sta.tcl"], re.M)
    assert re.search(r"^\s*read_spef ", scripts["sta.tcl"], re.M)
    nets = len(re.findall(r"^\s*-\s+\S+", re.search(r"^NETS \d+ ;\n(.*?)^END NETS", built.def_path.read_text(),
                                                     re.M | re.S).group(1), re.M))
    total = {}
    for name, t in built.timing.items():
        assert (t.extracted_nets, t.unannotated) == (nets, 0), (name, t.extracted_nets, nets, t.unannotated)
        total[name] = sum(float(c) for c in re.findall(r"^\*D_NET \S+ (\S+)", t.spef.read_text(), re.M))
    print(f"signal nets {nets}; total wire capacitance per pair (pF): {total}")
    assert total["ss_100C_1v60+max"] > total["tt_025C_1v80+nom"], total


def test_planted_sta_without_extraction_is_caught(built, run_dir, planted):
    """An STA script without the OpenRCX lines (wires left out) must fail the sign-off."""
    text = (block.BLOCK_DIR / "sta.tcl").read_text()
    bad = run_dir / "sta_no_rcx.tcl"
    kept = [ln for ln in text.splitlines() if not re.match(r"\s*(extract_parasitics|write_spef|read_spef)\b", ln)]
    bad.write_text("\n".join(kept) + "\n")
    t = sta_copy(built, SDC, run_dir, "norcx_", script=bad)
    copy = dataclasses.replace(built, timing={n: (t if v.corner == t.corner else v) for n, v in built.timing.items()})
    problems = [p for p in copy.problems() if "wire RC" in p]
    assert planted("block/sta.tcl without extract_parasitics / read_spef", "wire RC from OpenRCX", problems)
