"""R6/R9 spine: a block of our cells placed and routed by OpenROAD on hs333 rows, signed off.

One fixture builds the block (every logic cell of the table, taps by OpenROAD), runs the
router's antenna check, times it from an OpenRCX extraction at SPEC R6.3's corner-RC pairs
and merges it with Magic; the tests read its result. Planted cases (SPEC R11.1) damage copies:
a routed segment removed (LVS), the tech LEF under the cell LEF's file stem (a user's OpenROAD
session), antenna areas off (Magic cross-check, the router's check), one value of each row
of R6.3's table just past it and just inside it (R11.3), a period or input delay just past
the slack, design limits just past the worst value, the extraction left out of the STA script.
"""
import dataclasses
import math
import os
import re
import shutil
import subprocess
from pathlib import Path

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
    """Each differential cell's complement pins get a net and its inverse (R3.1, R6.1)."""
    assert not block.complement_problems(VERILOG)


@pytest.mark.plant("block_complements", "pair", "past")
def test_planted_uncomplemented_pair_is_caught(run_dir, planted):
    text = VERILOG.read_text()
    assert ".B_N(qbn)" in text
    bad = run_dir / f"{block.TOP}.v"
    bad.write_text(text.replace(".B_N(qbn)", ".B_N(qcn)", 1))
    problems = block.complement_problems(bad)
    assert planted("block netlist: an XOR's B_N tied to another input's inverse", "complement check",
                   any(".B_N (qcn)" in p for p in problems)), problems


def test_nets_differing_only_in_case_are_refused(run_dir):
    """SPICE names are case-blind: a net named as a port but for case (a for A) would merge with it
    in the LVS schematic; the netlist writer refuses it, naming the file and line."""
    from dorow.errors import InputError
    from dorow.paths import CELLS
    from dorow.tools.verilog2spice import block_spice
    lines = VERILOG.read_text().splitlines()
    k = next(i for i, ln in enumerate(lines) if ".Q(qa)" in ln)
    bad = run_dir / f"{block.TOP}.v"
    bad.write_text("\n".join(ln.replace("(qa)", "(a)") for ln in lines) + "\n")
    with pytest.raises(InputError, match=rf"{block.TOP}.v:{k + 1}: net a and net A \(a port\) differ only in case"):
        block_spice(bad, CELLS / "cdl")
    assert block_spice(VERILOG, CELLS / "cdl")


@pytest.mark.plant("lvs", "match", "past")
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


# -- R4: the views in a user's OpenROAD session, as they are ---------------------------

def user_session(tech_lef, cell_lef, liberty, run_dir, verilog=VERILOG, sdc=SDC):
    """tests/cases/user_reads_views.tcl: read_lef tech, read_lef cells, read_liberty, then the
    netlist linked and timed with its SDC in OpenROAD's OpenSTA. Returns what the session reported."""
    env = dict(os.environ, TECH_LEF=str(tech_lef), CELL_LEF=str(cell_lef), LIB=str(liberty),
               VERILOG=str(verilog), TOP=parse_verilog(verilog).name, SDC=str(sdc))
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
    """R4: tech LEF then cell LEF then Liberty in openroad, and the netlist in
    OpenROAD's OpenSTA, with the files as the build names them (no links, no copies)."""
    stages.views(tpl)
    lib = lib_view(tpl)
    assert lib.tlef.stem != lib.lef.stem, "tech LEF and cell LEF share a file stem (OpenROAD's library name)"
    session = user_session(lib.tlef, lib.lef, lib.liberty("tt_025C_1v80"), run_dir)
    print(f"{tpl}: LEF libraries {session['masters']}, Liberty cells {session['liberty_cells']}, "
          f"instances linked {session['instances']}, worst arrival {session['arrival']} ns")
    assert not user_session_problems(session, lib.lef), session["text"][-3000:]


@pytest.mark.plant("user_session", "library names", "past")
def test_planted_tech_lef_same_stem_is_caught(stages, run_dir, planted):
    """The old naming (dorow_T.tlef beside dorow_T.lef) must fail the user session check."""
    stages.views(TEMPLATE)
    lib = lib_view()
    clash = run_dir / f"{lib.lef.stem}.tlef"
    shutil.copyfile(lib.tlef, clash)
    problems = user_session_problems(user_session(clash, lib.lef, lib.liberty("tt_025C_1v80"), run_dir), lib.lef)
    assert planted(f"tech LEF named {clash.name} beside {lib.lef.name}", "OpenROAD user session", problems), \
        "the clash went unnoticed"


# -- R2.5, R6.2: antenna data in the LEF, cross-checked with Magic's own `lef write` ----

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


@pytest.mark.plant("lef_antennas", "area", "past above", "past below", "inside")
@pytest.mark.plant("lef_antennas", "missing", "past")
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


@pytest.mark.plant("block_antenna", "ratio", "past", "inside")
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


# -- SPEC R6.3 / R11.3: timing from OpenRCX at the corner-RC pairs ----------

# The rows of SPEC R6.3's table, each a term of the comparison (tests/checks.yaml, check r63);
# OTHER: statements the STA holds that no row names (they fail the comparison too).
R63_ROWS = ("clock", "input delay", "output delay", "input transition", "output load", "derates", "limits",
            "corner-RC pairs", "sign-off")
OTHER = "statements"
SDC_UNIT = 10 ** -openroad.SDC_DIGITS      # the last digit the STA writes back (write_sdc -digits)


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
            "hold": set(re.findall(r"(\w+)\+(\w+)", signoff.group(2))),
            # corners signed off only when their Liberty is built ("ff+min (when ff exists)")
            "when_built": set(re.findall(r"(\w+)\+\w+\s*\(when \1 exists\)", signoff.group(0)))}


def liberty_pin_caps(liberty):
    """Every pin's max_capacitance in a Liberty file (pF)."""
    return [float(v) for v in re.findall(r"^\s*max_capacitance\s*:\s*([0-9.eE+-]+)\s*;",
                                         Path(liberty).read_text(), re.M)]


def constraint_problems(expected, timing):
    """One STA run against R6.3's SDC rows: the constraints it held (its write_sdc, its ports
    and clocks), the transition its SDC gives a virtual clock (which the STA ignores, STA-0419),
    and the max_capacitance it checked (a pin's of the Liberty it read).
    {row: [problems]} for the rows clock .. limits, and OTHER."""
    tol = 0.5 * SDC_UNIT
    held = block.held_constraints(timing.sdc_as_read.read_text())
    out = {row: [] for row in R63_ROWS[:7]}
    out[OTHER] = [f"statement not understood: {line}" for line in held["unknown"].values()]

    def same(row, what, got, want):
        if got is None or want is None or not abs(got - want) <= tol:
            out[row].append(f"{what}: {got}, R6.3 {want}")

    def each(row, what, got, want):
        """Every key R6.3 sets and every key the run holds: one value each."""
        for k in sorted(set(want) | set(got)):
            same(row, f"{what} {' '.join(k[1:]) if k[0] != 'design' else ' '.join(k[2:])}".rstrip(),
                 got.get(k), want.get(k))
    clk = expected["clock"]
    edges = [(mm, rf) for mm in ("min", "max") for rf in ("rise", "fall")]
    if set(held.get("create_clock", {})) != {("clock", clk)}:
        out["clock"].append(f"clocks {sorted(n for _, n in held.get('create_clock', {}))}, R6.3 only {clk}")
    same("clock", f"clock {clk} period", held.get("create_clock", {}).get(("clock", clk)), expected["period"])
    if timing.clocks.get(clk) == []:      # virtual: the transition is the SDC's alone
        transitions, where = block.held_constraints(timing.sdc.read_text()).get("set_clock_transition", {}), " (SDC)"
    else:                                 # as the STA holds it, per edge and min/max (sta.tcl)
        transitions, where = timing.clock_transitions, ""
    each("clock", f"clock transition{where}", transitions,
         {("clock", clk, mm, rf): expected["clock_transition"] for mm, rf in edges})
    each("clock", "clock uncertainty", held.get("set_clock_uncertainty", {}),
         {("clock", clk, check): expected["uncertainty"] for check in ("setup", "hold")})
    clock_ports = {s for srcs in timing.clocks.values() for s in srcs}
    inputs = [p for p, d in timing.ports.items() if d == "input" and p not in clock_ports]
    outputs = [p for p, d in timing.ports.items() if d == "output"]
    for row, cmd, ports, want in (("input delay", "set_input_delay", inputs, expected["input_delay"]),
                                  ("output delay", "set_output_delay", outputs, expected["output_delay"])):
        if not ports:
            out[row].append(f"ports {timing.ports}: none to constrain")
        got = held.get(cmd, {})
        wrong_clock = {k: v for k, v in got.items() if v[1] != clk}
        out[row] += [f"{cmd} {' '.join(k[1:])}: {v[0]} on clock {v[1]}, R6.3 on {clk}"
                     for k, v in sorted(wrong_clock.items(), key=str)]
        each(row, cmd, {k: v[0] for k, v in got.items() if k not in wrong_clock},
             {("port", p, mm, rf): want for p in ports for mm, rf in edges})
    each("input transition", "input transition", held.get("set_input_transition", {}),
         {("port", p, mm, rf): expected["input_transition"] for p in inputs for mm, rf in edges})
    each("output load", "load", held.get("set_load", {}),
         {("port", p, mm, "pin_load"): expected["load"] for p in outputs for mm in ("min", "max")})
    each("derates", "derate", held.get("set_timing_derate", {}),
         {("design", "", el, kind, path, rf): expected["derate"][el] for el in ("early", "late")
          for kind in ("cell_delay", "net_delay") for path in ("clock", "data") for rf in ("rise", "fall")})
    each("limits", "max_transition", held.get("set_max_transition", {}), {("design", ""): expected["max_transition"]})
    each("limits", "max_fanout", held.get("set_max_fanout", {}), {("design", ""): expected["max_fanout"]})
    if held.get("set_max_capacitance"):
        out["limits"].append(f"max_capacitance set in the SDC {held['set_max_capacitance']}: "
                             f"R6.3 takes the Liberty pin's")
    pin_caps = liberty_pin_caps(timing.liberty)
    cap = timing.limits["max_capacitance"]["limit"]
    if not any(abs(cap - v) <= tol for v in pin_caps):
        out["limits"].append(f"max_capacitance checked against {cap}, not a pin's of {timing.liberty.name} {pin_caps}")
    return out


def pair_problems(expected, plan, timing=None, lib=None):
    """The plan's corner-RC pairs and sign-off checks, the decks and Liberty the STA runs read,
    and which pairs were timed, against R6.3: {"corner-RC pairs": [...], "sign-off": [...]}.
    Sign-off is compared by corner (setup at ss, hold at tt and ff); the deck each corner
    takes is the pairs' row."""
    pairs, signoff = [], []
    if Path(plan["rc_rules_dir"]) != Path(expected["rc_dir"]):
        pairs.append(f"rule deck folder {plan['rc_rules_dir']}, R6.3 {expected['rc_dir']}")
    got = {p.corner: p.rc for p in plan["pairs"]}
    pairs += [f"pair of {c}: {got.get(c)}, R6.3 {expected['pairs'].get(c)}"
              for c in sorted(set(got) | set(expected["pairs"])) if got.get(c) != expected["pairs"].get(c)]
    corner_of = {c.split("_")[0]: c for c in expected["pairs"]}
    for check in ("setup", "hold"):
        gated = {p.corner for p in plan["pairs"] if check in p.signoff}
        want = {corner_of.get(c, c) for c, _ in expected[check]}
        if gated != want:
            signoff.append(f"{check} signed off at {sorted(gated)}, R6.3 at "
                           f"{sorted(f'{c}+{v}' for c, v in expected[check])}")
    for p in plan["pairs"]:
        when_built = p.corner.split("_")[0] in expected["when_built"]
        if p.signoff and p.required == when_built:
            signoff.append(f"{p.name}: required {p.required}, R6.3 signs it off "
                           f"{'when its Liberty exists' if when_built else 'always'}")
    for name, t in (timing or {}).items():
        deck = expected["pairs"].get(t.corner, "")
        if not (t.rc_read.endswith(f"/{expected['rc_dir']}/{deck}") and t.rc == deck):
            pairs.append(f"{name}: OpenRCX read {t.rc_read!r}, R6.3 {expected['rc_dir']}/{deck}")
        if t.liberty_names != [f"dorow_{lib.template}__{t.corner}"]:
            pairs.append(f"{name}: STA read Liberty {t.liberty_names}")
    if lib is not None and timing is not None:
        timed = {t.corner for t in timing.values()}     # the deck each run read is the pairs' row
        for p in plan["pairs"]:
            if (p.required or lib.liberty(p.corner).is_file()) and p.corner not in timed:
                why = "required" if p.required else "its Liberty exists"
                if p.signoff:
                    signoff.append(f"{', '.join(p.signoff)} at {p.name} not timed ({why})")
                else:
                    pairs.append(f"pair {p.name} not timed ({why})")
    return {"corner-RC pairs": pairs, "sign-off": signoff}


def r63_problems(expected, plan, timing, lib):
    """R11.3 over every row of R6.3: {row: [problems]} (and OTHER) from the sign-off plan and
    every STA run."""
    out = {row: [] for row in R63_ROWS + (OTHER,)}
    for row, found in pair_problems(expected, plan, timing, lib).items():
        out[row] += found
    for name, t in timing.items():
        for row, found in constraint_problems(expected, t).items():
            out[row] += [f"{name}: {p}" for p in found]
    return out


def failing_rows(problems):
    return [row for row, found in problems.items() if found]


def test_r63_table_reads():
    """The fixture is SPEC R6.3's table and reads as the values below (a guard on the reader)."""
    e = r63_expected()
    assert (e["clock"], e["period"], e["clock_transition"], e["uncertainty"]) == ("clk", 3.0, 0.10, 0.05)
    assert e["pairs"] == {"tt_025C_1v80": "rules.openrcx.sky130A.nom.calibre",
                          "ss_100C_1v60": "rules.openrcx.sky130A.max.calibre",
                          "ff_n40C_1v95": "rules.openrcx.sky130A.min.calibre"}
    assert e["setup"] == {("ss", "max")} and e["hold"] == {("ff", "min"), ("tt", "nom")}
    assert e["when_built"] == {"ff"}


def test_r63_constraints_as_held(built):
    """R11.3: the constraints every STA run held (read back from OpenSTA), the SDC's clock
    transition, the limits, the corner-RC pairs, the decks and Liberty each run read and the
    sign-off checks, against every row of R6.3."""
    problems = r63_problems(r63_expected(), block.load_plan(), built.timing, lib_view())
    print(f"pairs timed: {[(n, t.rc_read, t.liberty_names) for n, t in built.timing.items()]}; "
          f"rows failing: {failing_rows(problems)}")
    assert not failing_rows(problems), "\n".join(f"{row}: {p}" for row, found in problems.items() for p in found)


def sta_copy(built, sdc, run_dir, tag, check="setup", script=None):
    """block/sta.tcl with `sdc` at the first pair that signs off `check`."""
    plan = block.load_plan()
    pair = next(p for p in block.timed_pairs(lib_view(), plan) if check in p.signoff)
    return block.time_pairs(lib_view(), plan, [pair], built.odb_path, sdc, run_dir, tag=tag,
                            script=script)[pair.name]


# Planted cases of the R6.3 comparison (R11.1), one per test id, each marked with the row it
# plants. A value case rewrites one value of block/spine.sdc for one item alone (one port, one
# edge, one min/max) at the setup sign-off pair, the other pairs as built: one unit of the last
# digit the STA writes past R6.3 on either side (must be caught in that row alone) and 0.4 of it
# (below the digits written: must pass).
#   (row, value, line of block/spine.sdc, what replaces it (<line>: the line itself, <v>: the
#    value, <in>/<out>: one input / output port of the block), R6.3's value in r63_expected)
R63_SDC_VALUES = (
    ("clock", "period", "create_clock -name clk -period 3.0", "create_clock -name clk -period <v>", ("period",)),
    ("clock", "transition rise max", "set_clock_transition 0.10 [get_clocks clk]",
     "<line>\nset_clock_transition -rise -max <v> [get_clocks clk]", ("clock_transition",)),
    ("clock", "uncertainty hold", "set_clock_uncertainty 0.05 [get_clocks clk]",
     "<line>\nset_clock_uncertainty -hold <v> [get_clocks clk]", ("uncertainty",)),
    ("input delay", "one input max rise", "set_input_delay 0.6 -clock clk [all_inputs -no_clocks]",
     "<line>\nset_input_delay -max -rise <v> -clock clk [get_ports <in>]", ("input_delay",)),
    ("output delay", "one output min fall", "set_output_delay 0.6 -clock clk [all_outputs]",
     "<line>\nset_output_delay -min -fall <v> -clock clk [get_ports <out>]", ("output_delay",)),
    ("input transition", "one input min", "set_input_transition 0.10 [all_inputs -no_clocks]",
     "<line>\nset_input_transition -min <v> [get_ports <in>]", ("input_transition",)),
    ("output load", "one output max", "set_load 0.010 [all_outputs]",
     "<line>\nset_load -max <v> [get_ports <out>]", ("load",)),
    ("derates", "early cell clock rise", "set_timing_derate -early -cell_delay 0.95",
     "<line>\nset_timing_derate -early -cell_delay -clock -rise <v>", ("derate", "early")),
    ("derates", "late net data fall", "set_timing_derate -late -net_delay 1.05",
     "<line>\nset_timing_derate -late -net_delay -data -fall <v>", ("derate", "late")),
    ("limits", "max_transition", "set_max_transition 1.5 [current_design]",
     "set_max_transition <v> [current_design]", ("max_transition",)),
    ("limits", "max_fanout", "set_max_fanout 16 [current_design]", "set_max_fanout <v> [current_design]",
     ("max_fanout",)),
)
R63_SIDES = (("past_above", 1.0, "past"), ("past_below", -1.0, "past"), ("inside", 0.4, "inside"))
# Statements rather than values: (row, id, side, line of block/spine.sdc, what replaces it;
# <inputs>/<outputs>: every input / output port, <some_inputs>/<some_outputs>: all but the last,
# <pin_cap>: the largest max_capacitance of the run's Liberty pins)
R63_SDC_STATEMENTS = (
    ("clock", "second_clock", "past", "create_clock -name clk -period 3.0",
     "<line>\ncreate_clock -name clk_2 -period 3.0"),
    ("clock", "uncertainty_split", "inside", "set_clock_uncertainty 0.05 [get_clocks clk]",
     "set_clock_uncertainty -setup 0.05 [get_clocks clk]\nset_clock_uncertainty -hold 0.050 [get_clocks {clk}]"),
    ("input delay", "one_input_left_out", "past", "set_input_delay 0.6 -clock clk [all_inputs -no_clocks]",
     "set_input_delay 0.6 -clock clk [get_ports <some_inputs>]"),
    ("input delay", "inputs_by_name", "inside", "set_input_delay 0.6 -clock clk [all_inputs -no_clocks]",
     "set_input_delay 0.6 -clock clk [get_ports <inputs>]"),
    ("output load", "one_output_left_out", "past", "set_load 0.010 [all_outputs]",
     "set_load 0.010 [get_ports <some_outputs>]"),
    ("output load", "outputs_by_name", "inside", "set_load 0.010 [all_outputs]",
     "set_load -pin_load 0.01 [get_ports <outputs>]"),
    ("derates", "cell_check_derate", "past", "set_timing_derate -late -net_delay 1.05",
     "<line>\nset_timing_derate -late -cell_check 1.05"),
    ("derates", "two_statements", "inside", "set_timing_derate -early -cell_delay 0.95",
     "set_timing_derate -early 0.95"),
    ("limits", "max_capacitance_in_sdc", "past", "set_max_fanout 16 [current_design]",
     "<line>\nset_max_capacitance <pin_cap> [current_design]"),
    (OTHER, "false_path_added", "past", "set_max_fanout 16 [current_design]",
     "<line>\nset_false_path -from [get_ports <in>]"),
)


def _r63_params():
    out = []
    for row, value, line, new, key in R63_SDC_VALUES:
        for side, units, mark in R63_SIDES:
            case = {"kind": "sdc value", "row": row, "side": side, "what": value, "line": line, "new": new,
                    "key": key, "units": units}
            out.append(pytest.param(case, id=f"{row}-{value}-{side}".replace(" ", "_"),
                                    marks=pytest.mark.plant("r63", row, mark)))
    for row, what, side, line, new in R63_SDC_STATEMENTS:
        case = {"kind": "sdc statement", "row": row, "side": side, "what": what, "line": line, "new": new}
        out.append(pytest.param(case, id=f"{row}-{what}-{side}".replace(" ", "_"),
                                marks=pytest.mark.plant("r63", row, side)))
    # (row, id, side, kind): the Liberty a run reads, the deck or Liberty of one run, the
    # sign-off plan, the pairs timed
    others = (("limits", "liberty_without_pin_caps", "past", "liberty"),
              ("corner-RC pairs", "run_with_another_deck", "past", "run"),
              ("corner-RC pairs", "run_with_another_liberty", "past", "run"),
              ("corner-RC pairs", "plan_deck_swapped", "past", "plan"),
              ("corner-RC pairs", "plan_reordered", "inside", "plan"),
              ("corner-RC pairs", "plan_folder_slash", "inside", "plan"),
              ("sign-off", "plan_hold_dropped", "past", "plan"),
              ("sign-off", "plan_always_pair_optional", "past", "plan"),
              ("sign-off", "optional_liberty_built_not_timed", "past", "timed"),
              ("sign-off", "optional_liberty_absent_not_timed", "inside", "timed"))
    for row, what, side, kind in others:
        out.append(pytest.param({"kind": kind, "row": row, "side": side, "what": what},
                                id=f"{row}-{what}-{side}".replace(" ", "_"), marks=pytest.mark.plant("r63", row, side)))
    return out


def _r63_plan(case, run_dir, expected):
    """A copy of block/signoff.yaml with one planted change -> (what, plan)."""
    text = block.PLAN.read_text()
    lines = text.splitlines()
    pair_lines = [i for i, ln in enumerate(lines) if ln.lstrip().startswith("- {corner:")]
    setup_corner, = {c for c in expected["pairs"] if (c.split("_")[0], expected["pairs"][c].split(".")[-2])
                     in expected["setup"]}
    always_hold = sorted(c for c in expected["pairs"] if any(c.split("_")[0] == s for s, _ in expected["hold"])
                         and c.split("_")[0] not in expected["when_built"])[0]

    def line_of(corner):
        return next(i for i in pair_lines if f"corner: {corner}," in lines[i])
    what = case["what"]
    if what == "plan_deck_swapped":          # the setup corner takes another pair's deck
        i = line_of(setup_corner)
        other = next(d for c, d in expected["pairs"].items() if c != setup_corner)
        lines[i] = lines[i].replace(expected["pairs"][setup_corner], other)
        desc = f"{setup_corner} paired with {other}"
    elif what == "plan_reordered":
        order = list(reversed(pair_lines))
        lines = [lines[order[pair_lines.index(i)]] if i in pair_lines else ln for i, ln in enumerate(lines)]
        desc = "the same pairs in reverse order"
    elif what == "plan_folder_slash":
        i = next(i for i, ln in enumerate(lines) if ln.startswith("rc_rules_dir:"))
        lines[i] = lines[i].rstrip() + "/"
        desc = f"deck folder written {lines[i].split(':', 1)[1].strip()!r}"
    elif what == "plan_hold_dropped":
        i = line_of(always_hold)
        assert "signoff: [hold]" in lines[i], lines[i]
        lines[i] = lines[i].replace("signoff: [hold]", "signoff: []")
        desc = f"hold no longer signed off at {always_hold}"
    elif what == "plan_always_pair_optional":
        i = line_of(always_hold)
        assert "required: true" in lines[i], lines[i]
        lines[i] = lines[i].replace("required: true", "required: false")
        desc = f"{always_hold} timed only when its Liberty exists (required: false)"
    else:
        raise AssertionError(what)
    path = run_dir / f"signoff_{what}.yaml"
    path.write_text("\n".join(lines) + "\n")
    return f"block/signoff.yaml copy: {desc}", block.load_plan(path)


@pytest.mark.parametrize("case", _r63_params())
def test_planted_r63_row(built, run_dir, planted, case):
    """R11.1 on the R6.3 comparison: one value of one row of R6.3 planted in a copy of the SDC,
    the Liberty, the sign-off plan or the runs; past R6.3 the comparison must fail in that row
    alone, inside it must pass in every row."""
    expected = r63_expected()
    plan, lib, timing = block.load_plan(), lib_view(), dict(built.timing)
    setup_pair = next(p for p in block.timed_pairs(lib, plan) if "setup" in p.signoff)
    as_built = built.timing[setup_pair.name]
    clock_ports = {s for srcs in as_built.clocks.values() for s in srcs}
    inputs = sorted(p for p, d in as_built.ports.items() if d == "input" and p not in clock_ports)
    outputs = sorted(p for p, d in as_built.ports.items() if d == "output")
    kind = case["kind"]
    if kind.startswith("sdc"):
        if kind == "sdc value":
            base = expected[case["key"][0]] if len(case["key"]) == 1 else expected[case["key"][0]][case["key"][1]]
            v = f"{base + case['units'] * SDC_UNIT:.7f}"
            what = f"{case['what']} {v} (R6.3 {base:g})"
        else:
            v = None
            what = case["what"].replace("_", " ")
        fill = {"<line>": case["line"], "<v>": v, "<in>": "{" + inputs[-1] + "}", "<out>": "{" + outputs[-1] + "}",
                "<inputs>": "{" + " ".join(inputs) + "}", "<outputs>": "{" + " ".join(outputs) + "}",
                "<some_inputs>": "{" + " ".join(inputs[:-1]) + "}",
                "<some_outputs>": "{" + " ".join(outputs[:-1]) + "}",
                "<pin_cap>": f"{max(liberty_pin_caps(as_built.liberty)):.10g}"}
        new = case["new"]
        assert "<some_" not in new or (len(inputs) > 1 and len(outputs) > 1), as_built.ports
        for k, x in fill.items():
            if k in new:
                new = new.replace(k, x)
        sdc = case_from(SDC, [(case["line"], new)], run_dir / "r63.sdc")
        what = f"SDC {what}: {new!r}"
        timing[setup_pair.name] = sta_copy(built, sdc, run_dir, "r63_")
    elif kind == "liberty":           # the corner's Liberty with no max_capacitance on any pin
        text = as_built.liberty.read_text()
        copy = run_dir / as_built.liberty.name
        copy.write_text(re.sub(r"^\s*max_capacitance\s*:.*\n", "", text, flags=re.M))
        what = f"{copy.name} without its pins' max_capacitance ({len(liberty_pin_caps(as_built.liberty))} removed)"
        timing[setup_pair.name] = openroad.time_pair(
            odb=built.odb_path, lib=copy, sdc=SDC, corner=setup_pair.corner, rc_rules=block.rc_rules(plan, setup_pair),
            run_dir=run_dir, tag="r63_")
    elif kind == "run":               # the setup pair's run reads another pair's deck or Liberty
        other = next(p for p in block.timed_pairs(lib, plan) if p.corner != setup_pair.corner)
        deck = block.rc_rules(plan, other if case["what"] == "run_with_another_deck" else setup_pair)
        liberty = lib.liberty(other.corner if case["what"] == "run_with_another_liberty" else setup_pair.corner)
        what = f"the {setup_pair.name} run reads {deck.name} and {liberty.name}"
        timing[setup_pair.name] = openroad.time_pair(
            odb=built.odb_path, lib=liberty, sdc=SDC, corner=setup_pair.corner, rc_rules=deck, run_dir=run_dir,
            tag="r63_")
    elif kind == "plan":
        what, plan = _r63_plan(case, run_dir, expected)
    elif kind == "timed":             # the pairs R6.3 signs off only when built: Liberty there or not, not timed
        optional = [p for p in plan["pairs"] if p.corner.split("_")[0] in expected["when_built"]]
        assert optional, "no pair signed off only when its Liberty exists"
        lib = block.LibView(TEMPLATE, run_dir / "lib")
        lib.lib_dir.mkdir(exist_ok=True)
        for p in plan["pairs"]:
            path = lib.liberty(p.corner)
            path.unlink(missing_ok=True)
            if p in optional:
                timing.pop(p.name, None)
                if case["side"] == "past":       # built (a copy of the setup pair's Liberty under its name)
                    shutil.copyfile(as_built.liberty, path)
            elif p.name in timing:
                path.symlink_to(timing[p.name].liberty)
        names = ", ".join(p.name for p in optional)
        what = (f"{names}: Liberty {'built' if case['side'] == 'past' else 'absent'}, not timed; "
                f"pairs timed {sorted(timing)}")
    else:
        raise AssertionError(kind)
    problems = r63_problems(expected, plan, timing, lib)
    failing = failing_rows(problems)
    print(f"{case['row']} {case['side']}: {what}\n  rows failing: {failing}\n  "
          + "\n  ".join(f"{row}: {p}" for row, found in problems.items() for p in found))
    check = f"R6.3 comparison, row {case['row']}"
    if case["side"].startswith("past"):
        assert planted(what, check, failing == [case["row"]]), \
            f"must fail in row {case['row']!r} alone, fails in {failing}: {problems}"
    else:
        assert not planted(what, check, failing, must_catch=False), problems


def test_signoff_slack(built):
    """Setup at ss+max, hold at tt+nom (and ff+min when ff is built): worst slack >= 0."""
    print(f"slack per pair (ns): {built.slack_by_corner}; sign-off: {built.signoff_slack}")
    plan = block.load_plan()
    want = {f"{c} at {p.name}" for p in block.timed_pairs(lib_view(), plan) for c in p.signoff}
    assert set(built.signoff_slack) == want
    assert {"setup at ss_100C_1v60+max", "hold at tt_025C_1v80+nom"} <= want
    bad = {k: v for k, v in built.signoff_slack.items() if not v >= 0}
    assert not bad, bad


@pytest.mark.plant("block_slack", "setup", "past", "inside")
@pytest.mark.plant("block_slack", "hold", "past", "inside")
def test_planted_slack_just_past_is_caught(built, run_dir, planted):
    """The clock period (setup) or the clock's hold uncertainty (hold: every hold path, the
    registered block's flop-to-flop ones too) moved so the sign-off slack is just below zero
    (caught) or just above (passes)."""
    margin = block.load_plan()["planted"]["slack_ns"]
    src = SDC.read_text()
    clock_line = re.search(r"^(create_clock -name \S+ -period )(\S+)(.*)$", src, re.M)
    period = float(clock_line.group(2))
    uncertainty_line = re.search(r"^set_clock_uncertainty (\S+) (.*)$", src, re.M)
    for check in ("setup", "hold"):
        pair = next(p for p in block.timed_pairs(lib_view(), block.load_plan()) if check in p.signoff)
        slack = built.signoff_slack[f"{check} at {pair.name}"]
        for label, shift, must in (("past", -margin, True), ("inside", margin, False)):
            if check == "setup":      # setup slack moves one for one with the period
                new_period = period - slack + shift
                sdc = case_from(SDC, [(clock_line.group(0), f"{clock_line.group(1)}{new_period:.6f}{clock_line.group(3)}")],
                                run_dir / f"{check}_{label}.sdc")
                what = f"clock period {new_period:.4f} ns"
            else:                     # hold slack moves one for one against the hold uncertainty
                new_u = float(uncertainty_line.group(1)) + slack - shift
                sdc = case_from(SDC, [(uncertainty_line.group(0), uncertainty_line.group(0) +
                                       f"\nset_clock_uncertainty -hold {new_u:.6f} {uncertainty_line.group(2)}")],
                                run_dir / f"{check}_{label}.sdc")
                what = f"hold uncertainty {new_u:.4f} ns"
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


@pytest.mark.plant("block_limits", "max_slew", "past", "inside")
@pytest.mark.plant("block_limits", "max_capacitance", "past", "inside")
@pytest.mark.plant("block_limits", "max_fanout", "past", "inside")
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


@pytest.mark.plant("block_wire_rc", "extraction read", "past")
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
