"""Rung 7: the views. The committed LEF equals the regenerated one; every entry of each committed
Liberty equals the regenerated one (header, cells, pins, groups, tables, limits, notes; figures
within 1 % or 0.5 ps); the committed Verilog equals the regenerated text exactly and each of its
specify delays is the committed tt Liberty's as the writer rounds it (per cell, path and edge, to
1 ps); LEF pins sit on their li1 shapes; our technology LEF carries our SITE (R1.2, R2.5, R4, R9).
Planted on copies (R11.1): each kind of Liberty entry changed, each kind of figure 1.1 % off
(0.9 % passes), one specify delay 1 ps high and 1 ps low (the unchanged file passes), a LEF pin one
grid step off its shape (shrunk onto it passes), one LEF pin coordinate one grid step off (the
unchanged LEF passes), a datasheet's largest figure 1.1 % high and low (0.9 % passes) and one word
of it changed (the unchanged datasheet passes)."""
import difflib
import itertools
import math
import re

import pytest

from conftest import REPO
from dorow import build, cells, functional, magfile, template
from dorow.paths import CI_CORNERS
from dorow.views import lef, liberty, techlef, verilog

TEMPLATES = ("hd272", "hs333")
CELL_TABLE = cells.load()
SEQUENTIAL = {c.name: c for c in CELL_TABLE if c.is_sequential}
REGEN = functional.load_plan()["regeneration"]   # 1 % or 0.5 ps (R9), floors per kind
REL = REGEN["max_relative"]


@pytest.fixture(params=TEMPLATES)
def tpl(request, stages):
    stages.datasheets(request.param)
    return request.param


def committed(tpl, name):
    return REPO / "lib" / tpl / name


def regenerated(tpl, name):
    return build.lib_dir(tpl) / name


def close(a, b, abs_tol):
    return math.isclose(a, b, rel_tol=REL, abs_tol=abs_tol)


def test_committed_lef_equals_regenerated(tpl):
    name = f"{build.library_name(tpl)}.lef"
    bad = text_differences(committed(tpl, name).read_text(), regenerated(tpl, name).read_text())
    assert not bad, f"lib/{tpl}/{name} is stale (make library UPDATE=1):\n" + "\n".join(bad[:10])


def _one_coordinate_moved(text, cell, step_nm):
    """(LEF text, line number): the first RECT of the first pin of `cell` that has one, its first
    coordinate moved step_nm."""
    m = re.search(rf"^MACRO {cell}\s*$.*?^END {cell}\s*$", text, re.M | re.S)
    r = re.compile(r"RECT ([-\d.]+) ").search(text, m.start(), m.end())
    assert r and text.rfind("  PIN ", m.start(), r.start()) > text.rfind("  OBS", m.start(), r.start()), \
        f"{cell}: no pin RECT"
    moved = f"{(round(float(r.group(1)) * 1000) + step_nm) / 1000:.3f}"
    return text[:r.start(1)] + moved + text[r.end(1):], text.count("\n", 0, r.start()) + 1


@pytest.mark.plant("lef_regeneration", "text", "past", "inside")
@pytest.mark.parametrize("cell", CELL_TABLE, ids=lambda c: c.name)
@pytest.mark.parametrize("lef_tpl", TEMPLATES)
def test_planted_lef_coordinate_is_caught(lef_tpl, cell, planted):
    """R11.1 on the LEF equality: a copy of the committed LEF with one RECT coordinate of one pin of
    one cell moved one grid step (the template's, 5 nm) either way differs from the committed file
    on that line alone; the unchanged copy does not differ."""
    name = f"{build.library_name(lef_tpl)}.lef"
    text = committed(lef_tpl, name).read_text()
    step = template.load(lef_tpl).grid_nm
    assert not planted(f"{lef_tpl} committed LEF unchanged", "LEF regeneration check",
                       bool(text_differences(text, text)), must_catch=False)
    for s in (step, -step):
        moved, line = _one_coordinate_moved(text, cell.name, s)
        bad = text_differences(text, moved)
        print(f"{lef_tpl} {cell.name}: line {line} {text.splitlines()[line - 1].strip()!r} moved {s} nm: {bad}")
        assert planted(f"{lef_tpl} {cell.name}: one pin RECT coordinate moved {s} nm", "LEF regeneration check",
                       bool(bad)), s
        assert len(bad) == 1 and bad[0].startswith(f"line {line}:"), bad


def test_committed_retarget_report_equals_regenerated():
    assert committed("hs333", "retarget_report.md").read_text() == regenerated("hs333", "retarget_report.md").read_text()


# The kind of each numeric figure (its absolute floor in charz_plan.yaml `regeneration`); every
# other entry (units, thresholds, indices, functions, senses, when, pg pins, limits set by rule,
# area, comments) must be exactly equal.
TABLE_KINDS = {"cell_rise": "time_ns", "cell_fall": "time_ns", "rise_transition": "time_ns",
               "fall_transition": "time_ns", "rise_power": "energy_pj", "fall_power": "energy_pj"}
CAPACITANCES = ("capacitance", "rise_capacitance", "fall_capacitance", "max_capacitance")


def figure_kind(key):
    """`regeneration.max_abs` key of a liberty_entries key, None for an entry compared exactly."""
    name, group = key[-1], key[-2].split("(")[0]
    if name == "values":
        return TABLE_KINDS.get(group)
    if name in CAPACITANCES:
        return "capacitance_pf"
    if name == "cell_leakage_power" or (name == "value" and group == "leakage_power"):
        return "leakage_nw"
    return None


def figures_close(a, b, kind):
    return math.isclose(a, b, rel_tol=REGEN["max_relative"], abs_tol=REGEN["max_abs"][kind])


def _where(path):
    return " / ".join(path[1:])     # without the library group (its name is the file's)


def liberty_differences(old_path, new_path):
    """Every entry of the committed Liberty against the regenerated one (liberty.liberty_entries):
    the library header (units, thresholds, defaults, nominal and operating conditions, voltage
    maps, table templates with their indices), every cell, pg_pin, pin and group with every
    attribute (area, leakage per state, direction, function, capacitances, max_transition,
    max_capacitance, related power pins, related pin, timing_sense, timing_type, when, sdf_cond),
    every table with its indices, and the header notes. Figures within 1 % or their kind's floor
    (plan `regeneration`); everything else exactly equal. Groups are named by their identity
    (related pin, sense, timing type, when, sdf_cond): a changed identity is a group missing on
    one side and added on the other."""
    old, new = liberty.liberty_entries(old_path), liberty.liberty_entries(new_path)
    bad = []
    odd = set(old["groups"]) ^ set(new["groups"])
    for g in sorted(odd):
        if not any(g[:k] in odd for k in range(1, len(g))):      # the topmost group only
            bad.append(f"{_where(g)}: {int(g in old['groups'])} vs {int(g in new['groups'])} groups")
    for key in sorted(set(old["attributes"]) | set(new["attributes"])):
        if any(key[:k] in odd for k in range(1, len(key))):
            continue
        where = f"{_where(key[:-1])} {key[-1]}"
        if key not in old["attributes"] or key not in new["attributes"]:
            bad.append(f"{where}: {'added' if key not in old['attributes'] else 'missing'}")
            continue
        o, n = old["attributes"][key], new["attributes"][key]
        kind = figure_kind(key)
        if kind is None:
            if o != n:
                bad.append(f"{where}: {o!r} vs {n!r}")
        elif isinstance(o, list) != isinstance(n, list) or (
                isinstance(o, list) and [len(r) for r in o] != [len(r) for r in n]):
            bad.append(f"{where}: table shape differs")
        elif isinstance(o, list):
            bad += [f"{where}: {a} vs {b}" for ro, rn in zip(o, n) for a, b in zip(ro, rn)
                    if not figures_close(a, b, kind)]
        elif not figures_close(o, n, kind):
            bad.append(f"{where}: {o} vs {n}")
    if old["comments"] != new["comments"]:
        bad += [f"header note {k}: {a!r} vs {b!r}" for k, (a, b) in
                enumerate(itertools.zip_longest(old["comments"], new["comments"])) if a != b]
    return bad


@pytest.fixture(params=TEMPLATES)
def tpl_views(request, stages):
    """A template whose library views (LEF, Liberty, Verilog) are built (no benches needed)."""
    stages.views(request.param)
    return request.param


@pytest.mark.parametrize("corner", CI_CORNERS)
def test_committed_liberty_within_1_percent(tpl_views, corner):
    name = liberty.liberty_filename(tpl_views, corner)
    bad = liberty_differences(committed(tpl_views, name), regenerated(tpl_views, name))
    assert not bad, f"lib/{tpl_views}/{name} differs from the regenerated file:\n" + "\n".join(bad[:20])


def _reader_misses(path):
    """What liberty_entries would not compare: statements (`;`) and groups (`{`) of the file text
    not among its entries (counted from the text, apart from the parser)."""
    e = liberty.liberty_entries(path)
    return [f"{path.name}: {e['statements']} statements, {len(e['attributes'])} entries"] * (
        e["statements"] != len(e["attributes"])) + [f"{path.name}: {e['group_count']} groups, {len(e['groups'])} read"] * (
        e["group_count"] != len(e["groups"]))


@pytest.mark.plant("liberty_regeneration", "exact entry", "past")
@pytest.mark.parametrize("corner", CI_CORNERS)
def test_liberty_comparison_reads_every_entry(tpl_views, corner, tmp_path, planted):
    """The comparison sees every statement and group of both files (nothing dropped by the reader);
    a statement the reader would fold into another (a second voltage_map of one name) is refused."""
    name = liberty.liberty_filename(tpl_views, corner)
    for path in (committed(tpl_views, name), regenerated(tpl_views, name)):
        e = liberty.liberty_entries(path)
        print(f"{path}: {e['statements']} statements, {e['group_count']} groups, {len(e['comments'])} notes")
        assert not _reader_misses(path)
    text = regenerated(tpl_views, name).read_text()
    i = text.index("  voltage_map (")
    (tmp_path / name).write_text(text[:i] + text[i:text.index("\n", i) + 1] + text[i:])
    with pytest.raises(ValueError, match="twice"):
        liberty.liberty_entries(tmp_path / name)


def _planted_liberty(tpl, run_dir, edit):
    """The committed tt Liberty with `edit(text)` applied, through the regeneration comparison
    against the committed file itself (so the planted edit is the only difference)."""
    name = liberty.liberty_filename(tpl, "tt_025C_1v80")
    text = committed(tpl, name).read_text()
    changed = edit(text)
    assert changed != text
    (run_dir / name).write_text(changed)
    assert liberty_differences(committed(tpl, name), committed(tpl, name)) == []
    return liberty_differences(run_dir / name, committed(tpl, name))


def _last_group_sense_flipped(text):
    """The sense of the last timing group flipped (its (related pin, sense, when) then names no group)."""
    m = list(re.finditer(r'timing_sense : "(positive|negative)_unate";', text))[-1]
    other = "negative" if m.group(1) == "positive" else "positive"
    return text[:m.start()] + f'timing_sense : "{other}_unate";' + text[m.end():]


def _sub_first(pattern, repl, flags=0):
    """An edit: the first match of pattern replaced (repl may be a function of the match)."""
    def edit(text):
        out, n = re.subn(pattern, repl, text, count=1, flags=flags)
        assert n == 1, f"no {pattern!r} in the Liberty"
        return out
    return edit


NUMBER = r"-?\d+\.\d+(?:[eE][-+]?\d+)?"


def _values_of(quantity):
    """A pattern up to the start of the values of a `quantity` table (its numbers follow)."""
    return rf'{quantity} \("[^"]*"\) \{{\s*index_1\("[^"]*"\);\s*index_2\("[^"]*"\);\s*values\('


def _scale(text, factor):
    return re.sub(NUMBER, lambda n: f"{float(n.group(0)) * factor:.12g}", text)


def _scaled_table(quantity, factor):
    """An edit: the values of the first `quantity` table times factor."""
    return _sub_first(rf"({_values_of(quantity)})(.*?)(\);)", lambda m: m.group(1) + _scale(m.group(2), factor) + m.group(3),
                      re.S)


def _swap_when(text):
    """The last timing group's `when` set to the other state of its pair."""
    m = list(re.finditer(r'when : "(!?)(\w+)&(!?)(\w+)";', text[:text.rindex("internal_power")]))[-1]
    a = ("" if m.group(1) else "!") + m.group(2)
    b = ("" if m.group(3) else "!") + m.group(4)
    return text[:m.start()] + f'when : "{a}&{b}";' + text[m.end():]


# Each planted on a copy of the committed tt Liberty: (what, edit, text every report must hold).
PLANTED_ENTRIES = {
    "one cell_rise table halved": (_scaled_table("cell_rise", 0.5), "cell_rise"),
    "one timing_sense flipped": (_last_group_sense_flipped, "groups"),
    "one output function negated": (_sub_first(r'function : "(.*)";', r'function : "!\1";'), " function: "),
    "one when set to the other state of its pair": (_swap_when, "groups"),
    "one when-state's leakage doubled": (_sub_first(r"(leakage_power \(\) \{\s*when : \"[^\"]*\";\s*value : )([\d.]+)",
                                                    lambda m: f"{m.group(1)}{float(m.group(2)) * 2:.10g}"), "value"),
    "cell_leakage_power doubled": (_sub_first(r"(?<!_)cell_leakage_power : ([\d.]+);",
                                              lambda m: f"cell_leakage_power : {float(m.group(1)) * 2:.10g};"),
                                   "cell_leakage_power"),
    "one timing_type changed": (_sub_first(r'timing_type : "combinational";', 'timing_type : "combinational_rise";'),
                                "groups"),
    "time_unit 1ns -> 1ps": (_sub_first(r'time_unit : "1ns";', 'time_unit : "1ps";'), "time_unit"),
    "capacitive_load_unit pf -> ff": (_sub_first(r'capacitive_load_unit \(1.0, "pf"\);', 'capacitive_load_unit (1.0, "ff");'),
                                      "capacitive_load_unit"),
    "an output pin's max_transition changed": (_sub_first(r'(direction : "output";.*?max_transition : )([\d.]+)',
                                                          lambda m: f"{m.group(1)}{float(m.group(2)) * 0.9:.10g}", re.S),
                                               "max_transition"),
    "an input pin's max_transition changed": (_sub_first(r'(direction : "input";.*?max_transition : )([\d.]+)',
                                                         lambda m: f"{m.group(1)}{float(m.group(2)) * 0.9:.10g}", re.S),
                                              "max_transition"),
    "one max_capacitance changed": (_sub_first(r"max_capacitance : ([\d.]+);",
                                               lambda m: f"max_capacitance : {float(m.group(1)) * 0.9:.10g};"),
                                    "max_capacitance"),
    "one pin capacitance 10 % high": (_sub_first(r"  capacitance : ([\d.]+);",
                                                 lambda m: f"  capacitance : {float(m.group(1)) * 1.1:.10g};"), "capacitance"),
    "one related_power_pin changed": (_sub_first(r'related_power_pin : "VPWR";', 'related_power_pin : "VPB";'),
                                      "related_power_pin"),
    "one pg_type changed": (_sub_first(r'pg_type : "nwell";', 'pg_type : "pwell";'), "pg_type"),
    "one sdf_cond changed": (_sub_first(r"sdf_cond : \"(\w+)==1'b0", "sdf_cond : \"\\1==1'b1"), "groups"),
    "nom_voltage changed": (_sub_first(r"nom_voltage : ([\d.]+);", "nom_voltage : 1.7;"), "nom_voltage"),
    "operating_conditions temperature changed": (_sub_first(r"(operating_conditions \(.*?temperature : )([-\d.]+)",
                                                            r"\g<1>85", re.S), "temperature"),
    "slew_upper_threshold_pct_rise 80 -> 70": (_sub_first(r"slew_upper_threshold_pct_rise : 80;",
                                                          "slew_upper_threshold_pct_rise : 70;"), "slew_upper"),
    "a table template's index_1 changed": (_sub_first(r'(lu_table_template \(.*?index_1 \(")1\.0', r"\g<1>1.5", re.S),
                                           "index_1"),
    "one table's index_2 changed": (_sub_first(r'(cell_fall \(.*?index_2\(")([\d.]+)',
                                               lambda m: f"{m.group(1)}{float(m.group(2)) * 1.001:.7f}", re.S), "index_2"),
    "one rise_power table 2 % high": (_scaled_table("rise_power", 1.02), "rise_power"),
    "one header note changed": (_sub_first(r"/\* inputs: ideal", "/* inputs: driven"), "header note"),
}


@pytest.mark.plant("liberty_regeneration", "exact entry", "past", "inside")
@pytest.mark.parametrize("what", PLANTED_ENTRIES)
@pytest.mark.parametrize("lib_tpl", TEMPLATES)
def test_planted_liberty_entry_is_caught(lib_tpl, what, run_dir, planted):
    """R9, R11.1: a committed Liberty with any one entry changed differs from the regenerated
    one (here: the committed file itself, so the planted edit is the only difference)."""
    edit, mark = PLANTED_ENTRIES[what]
    bad = _planted_liberty(lib_tpl, run_dir, edit)
    print(f"{lib_tpl} {what}: {bad[:3]}")
    assert planted(f"{lib_tpl} committed Liberty: {what}", "Liberty regeneration check", bool(bad))
    assert any(mark in b for b in bad), bad


def _largest_span(text, start_pattern, end_text):
    """(i, j): the text after a match of start_pattern up to the next end_text, of the match whose
    numbers are largest (so 1.1 % of it lies above its kind's floor)."""
    spans = [(m.end(), text.index(end_text, m.end())) for m in re.finditer(start_pattern, text)]
    return max(spans, key=lambda s: max([abs(float(x)) for x in re.findall(NUMBER, text[s[0]:s[1]])] or [0]))


# One entry of each figure kind, the one with the largest numbers in the file:
# (kind in regeneration.max_abs, pattern ending where its numbers start, text ending them).
GATE_ENTRIES = {
    "delay cell_rise table": ("time_ns", _values_of("cell_rise"), ");"),
    "transition fall_transition table": ("time_ns", _values_of("fall_transition"), ");"),
    "internal power rise_power table": ("energy_pj", _values_of("rise_power"), ");"),
    "pin rise_capacitance": ("capacitance_pf", r"rise_capacitance : ", ";"),
    "output max_capacitance": ("capacitance_pf", r"max_capacitance : ", ";"),
    "leakage of one when-state": ("leakage_nw", r"leakage_power \(\) \{\s*when : \"[^\"]*\";\s*value : ", ";"),
    "cell_leakage_power": ("leakage_nw", r"(?<!_)cell_leakage_power : ", ";"),
}


# the term of liberty_regeneration (tests/checks.yaml) each kind of figure stands for
GATE_TERMS = {"delay cell_rise table": "delay", "transition fall_transition table": "transition",
              "internal power rise_power table": "internal power", "pin rise_capacitance": "capacitance",
              "output max_capacitance": "capacitance", "leakage of one when-state": "leakage",
              "cell_leakage_power": "leakage"}


@pytest.mark.parametrize("entry", [pytest.param(e, id=e, marks=pytest.mark.plant("liberty_regeneration", GATE_TERMS[e],
                                                                                    "past above", "past below", "inside"))
                                   for e in GATE_ENTRIES])
def test_liberty_differences_gate(entry, tmp_path, planted):
    """R11.1 on the 1 % / 0.5 ps comparison, for every kind of figure: the entry 1.1 % high or low
    is caught, 0.9 % high or low is not (the entry's numbers scaled, written with 12 digits)."""
    kind, start, end = GATE_ENTRIES[entry]
    base = REPO / "lib" / "hd272" / liberty.liberty_filename("hd272", "tt_025C_1v80")
    text = base.read_text()
    i, j = _largest_span(text, start, end)
    numbers = [float(x) for x in re.findall(NUMBER, text[i:j])]
    largest = max(abs(x) for x in numbers)
    print(f"{entry}: {len(numbers)} numbers, largest {largest} ({kind}; 1.1 % of it "
          f"{largest * 0.011:.3g}, floor {REGEN['max_abs'][kind]})")
    assert largest * (REL * 1.1) > REGEN["max_abs"][kind], "the entry is too small to show the relative gate"

    def differs(factor):
        (tmp_path / "scaled.lib").write_text(text[:i] + _scale(text[i:j], factor) + text[j:])
        return liberty_differences(base, tmp_path / "scaled.lib")
    assert liberty_differences(base, base) == []
    for f in (1.011, 0.989):
        bad = differs(f)
        assert planted(f"hd272 Liberty: {entry} x{f}", "Liberty regeneration check (1 % / floor)", bool(bad)), f
    for f in (1.009, 0.991):
        bad = differs(f)
        assert not planted(f"hd272 Liberty: {entry} x{f}", "Liberty regeneration check (1 % / floor)", bool(bad),
                           must_catch=False), bad[:5]


def test_added_group_is_a_difference(tmp_path):
    """A pin with one more timing group (the first group again, its sense flipped) differs; so does
    the same file with that group's table changed (every group of a pin is compared)."""
    base = REPO / "lib" / "hd272" / liberty.liberty_filename("hd272", "tt_025C_1v80")
    text = base.read_text()
    start = text.index("      timing () {")
    end = text.index("      internal_power () {", start)
    other = _last_group_sense_flipped(text[start:end])
    two = text[:end] + other + text[end:]
    (tmp_path / "two.lib").write_text(two)
    assert liberty_differences(tmp_path / "two.lib", tmp_path / "two.lib") == []
    bad = liberty_differences(base, tmp_path / "two.lib")
    assert bad and all("0 vs 1 groups" in b for b in bad), bad
    k = end + other.index("values(")
    (tmp_path / "two_scaled.lib").write_text(two[:k] + two[k:].replace("values(\"", "values(\"9", 1))
    assert liberty_differences(tmp_path / "two.lib", tmp_path / "two_scaled.lib")



def text_differences(old, new):
    """Where two texts differ, line by line (difflib): one entry per changed run of lines,
    `line i: ...` or `lines i-j: committed [...] / regenerated [...]` (1-based, in the committed
    file); [] when the texts are equal."""
    if old == new:
        return []
    a, b = old.splitlines(), new.splitlines()
    out = []
    for op, i1, i2, j1, j2 in difflib.SequenceMatcher(None, a, b, autojunk=False).get_opcodes():
        if op != "equal":
            where = f"line {i2}" if i2 - i1 == 1 else f"after line {i1}" if i1 == i2 else f"lines {i1 + 1}-{i2}"
            out.append(f"{where}: committed {a[i1:i2]} / regenerated {b[j1:j2]}")
    return out or ["the line endings differ"]


def _verilog_name(tpl):
    return f"{build.library_name(tpl)}.v"


SPECIFY_PATH = re.compile(r"^(?:if \((?P<cond>.*)\) )?\((?P<rel>\w+) => (?P<pin>\w+)\) = "
                          r"\((?P<rise>[^,()]+), (?P<fall>[^,()]+)\);$")


def _specify_paths(text):
    """{module: [(line text, match of SPECIFY_PATH or None)]}: every line of each module's specify block."""
    out = {}
    for m in re.finditer(r"^module (\w+) \((.*?)^endmodule", text, re.M | re.S):
        block = re.search(r"^\s*specify\s*$(.*?)^\s*endspecify\s*$", m.group(2), re.M | re.S)
        lines = [ln.strip() for ln in block.group(1).splitlines() if ln.strip()] if block else []
        out[m.group(1)] = [(ln, SPECIFY_PATH.match(ln)) for ln in lines]
    return out


def verilog_liberty_problems(tpl, v_path, lib_root=None):
    """Each specify delay of the Verilog at v_path against the Liberty its header names (in
    lib_root, default lib/<tpl>/, the committed tt Liberty): per module, per path (input, output,
    condition) and per edge, the text must be the writer's own, verilog.specify_delays of that
    Liberty written as verilog.specify_line writes it (ns to 1 ps). Every module with a path and
    every Liberty cell with a timing group appear on both sides. Problems name template, cell,
    path and edge."""
    lib_root = lib_root or committed(tpl, "")
    text = v_path.read_text()
    header = re.match(r"// \S+: dorow cell models; specify delays from (\S+)\n", text)
    tt = liberty.liberty_filename(tpl, "tt_025C_1v80")
    if not header:
        return [f"{tpl} {v_path.name}: no header naming the Liberty of its delays"]
    if header.group(1) != tt:
        return [f"{tpl} {v_path.name}: delays from {header.group(1)}, not the tt Liberty {tt}"]
    lib = liberty.read_liberty(lib_root / tt)
    modules = _specify_paths(text)
    timed = {c for c, d in lib["cells"].items() if any(p.get("timing") for p in d["pins"].values())}
    bad = [f"{tpl} {c}: timing in {tt}, no Verilog module" for c in sorted(timed - set(modules))]
    for cell, lines in modules.items():
        if cell in SEQUENTIAL:     # edge paths and timing checks: the writer's lines from this Liberty
            want = set(verilog.seq_specify(lib, SEQUENTIAL[cell])) if cell in lib["cells"] else set()
            got = {ln for ln, _ in lines if not ln.startswith("//")}
            bad += [f"{tpl} {cell}: specify line not from {tt}: {ln}" for ln in sorted(got - want)]
            bad += [f"{tpl} {cell}: in {tt}, no specify line {ln}" for ln in sorted(want - got)]
            continue
        want = {}
        if cell in lib["cells"]:
            want = {(rel, pin, cond): (rise, fall) for (rel, pin, cond), (rise, fall)
                    in verilog.specify_delays(lib, cell).items()}
        elif lines:
            bad.append(f"{tpl} {cell}: specify paths, no cell in {tt}")
            continue
        seen = set()
        for line, m in lines:
            if not m:
                bad.append(f"{tpl} {cell}: specify line not a module path: {line!r}")
                continue
            key = (m["rel"], m["pin"], m["cond"])
            path = verilog.specify_line(*key, 0, 0).split(" = ")[0]
            if key in seen:
                bad.append(f"{tpl} {cell} {path}: twice")
            seen.add(key)
            if key not in want:
                bad.append(f"{tpl} {cell} {path}: no timing group in {tt}")
                continue
            for edge, got, value in zip(("rise", "fall"), (m["rise"], m["fall"]), want[key]):
                if got != f"{value:.3f}":
                    bad.append(f"{tpl} {cell} {path} {edge}: Verilog {got}, Liberty {value:.3f} ns")
        for rel, pin, cond in sorted(set(want) - seen, key=lambda k: (k[0], k[1], k[2] or "")):
            bad.append(f"{tpl} {cell} {verilog.specify_line(rel, pin, cond, 0, 0).split(' = ')[0]}: "
                       f"in {tt}, no specify path")
    return bad


def test_committed_verilog_matches(tpl_views):
    """The committed Verilog is the regenerated text exactly, and each of its specify delays is the
    committed tt Liberty's as the writer rounds it (R4, R9)."""
    tpl, name = tpl_views, _verilog_name(tpl_views)
    diff = text_differences(committed(tpl, name).read_text(), regenerated(tpl, name).read_text())
    problems = verilog_liberty_problems(tpl, committed(tpl, name))
    n = sum(len(v) for v in _specify_paths(committed(tpl, name).read_text()).values())
    print(f"lib/{tpl}/{name}: {n} specify paths; {len(diff)} differing runs of lines, {len(problems)} delays "
          f"not the committed Liberty's")
    assert not diff, f"lib/{tpl}/{name} differs from the regenerated file (make library UPDATE=1):\n" + \
        "\n".join(diff[:10])
    assert not problems, "\n".join(problems[:20])


def _planted_specify(text, line_no, edge, step_ps):
    """The Verilog text with the `edge` delay of the specify path on line line_no (0-based) moved
    by step_ps picoseconds, written as the writer writes it."""
    lines = text.split("\n")
    m = SPECIFY_PATH.match(lines[line_no].strip())
    rise, fall = float(m["rise"]), float(m["fall"])
    rise, fall = (rise + step_ps / 1000, fall) if edge == "rise" else (rise, fall + step_ps / 1000)
    indent = lines[line_no][:len(lines[line_no]) - len(lines[line_no].lstrip())]
    lines[line_no] = indent + verilog.specify_line(m["rel"], m["pin"], m["cond"], rise, fall)
    return "\n".join(lines)


@pytest.mark.plant("verilog_regeneration", "text", "past", "inside")
@pytest.mark.plant("verilog_regeneration", "specify delay", "past above", "past below", "inside")
def test_planted_verilog_specify_delay_is_caught(tpl_views, tmp_path, planted):
    """R11.1 on both Verilog checks: on a copy of the committed file, one specify delay (the rise,
    then the fall, of the first path of the module with the most paths) 1 ps high and 1 ps low
    differs from the regenerated text and from the committed Liberty, each check naming that
    line / that path and edge alone; the unchanged committed file passes both."""
    tpl, name = tpl_views, _verilog_name(tpl_views)
    text, regen = committed(tpl, name).read_text(), regenerated(tpl, name).read_text()
    copy = tmp_path / name
    copy.write_text(text)
    assert not planted(f"{tpl} committed Verilog unchanged", "Verilog text equals the regenerated",
                       bool(text_differences(text, regen)), must_catch=False), text_differences(text, regen)[:5]
    assert not planted(f"{tpl} committed Verilog unchanged", "Verilog specify delays are the Liberty's",
                       bool(verilog_liberty_problems(tpl, copy)), must_catch=False), verilog_liberty_problems(tpl, copy)
    modules = _specify_paths(text)
    cell, paths = max(((c, p) for c, p in modules.items() if c not in SEQUENTIAL), key=lambda kv: len(kv[1]))
    line, m = paths[0]
    line_no = next(i for i, ln in enumerate(text.split("\n")) if ln.strip() == line)
    path = line.split(" = ")[0]
    print(f"{tpl}: planted on {cell} line {line_no + 1}: {line}")
    for edge in ("rise", "fall"):
        for step in (1, -1):
            what = f"{tpl} committed Verilog: {cell} {path} {edge} {step:+d} ps"
            changed = _planted_specify(text, line_no, edge, step)
            assert sum(a != b for a, b in zip(changed.split("\n"), text.split("\n"))) == 1
            diff = text_differences(changed, regen)
            copy.write_text(changed)
            problems = verilog_liberty_problems(tpl, copy)
            print(f"{what}:\n  text: {diff}\n  Liberty: {problems}")
            assert planted(what, "Verilog text equals the regenerated", bool(diff))
            assert len(diff) == 1 and diff[0].startswith(f"line {line_no + 1}:") and path in diff[0], diff
            assert planted(what, "Verilog specify delays are the Liberty's", bool(problems))
            assert problems == [f"{tpl} {cell} {path} {edge}: Verilog {float(m[edge]) + step / 1000:.3f}, "
                                f"Liberty {m[edge]} ns"], problems
    # a sequential module: the first figure of each kind of line (an edge path, a timing check) 1 ps off
    for cell in sorted(set(modules) & set(SEQUENTIAL)):
        for kind in ("(", "$setuphold", "$recrem", "$width"):
            line = next(ln for ln, _ in modules[cell] if ln.startswith(kind))
            line_no = next(i for i, ln in enumerate(text.split("\n")) if ln.strip() == line)
            number = re.search(r"-?\d+\.\d{3}", line)
            for step in (1, -1):
                moved = f"{float(number.group()) + step / 1000:.3f}"
                lines = text.split("\n")
                lines[line_no] = lines[line_no].replace(line, line[:number.start()] + moved + line[number.end():])
                copy.write_text("\n".join(lines))
                problems = verilog_liberty_problems(tpl, copy)
                what = f"{tpl} committed Verilog: {cell} {kind} line {step:+d} ps"
                print(f"{what}: {problems}")
                assert planted(what, "Verilog specify delays are the Liberty's", bool(problems))
                assert len(problems) == 2 and all(cell in p for p in problems), problems


DATASHEET_NUMBER = r"-?\d+\.\d+"       # a datasheet figure: a number printed with decimals


def datasheet_differences(old, new):
    """A committed datasheet against the regenerated one (R4): the text with every figure taken out
    equal line by line (text_differences), then every figure within 1 % or half of the unit it is
    printed in (plan regeneration.max_relative, datasheet_max_abs)."""
    shape_old, shape_new = (re.sub(DATASHEET_NUMBER, "#", t) for t in (old, new))
    if shape_old != shape_new:
        return [f"text {d}" for d in text_differences(shape_old, shape_new)]
    return [f"figure {k}: {a} vs {b}" for k, (a, b) in
            enumerate(zip(re.findall(DATASHEET_NUMBER, old), re.findall(DATASHEET_NUMBER, new)))
            if not close(float(a), float(b), REGEN["datasheet_max_abs"])]


@pytest.mark.parametrize("cell", CELL_TABLE, ids=lambda c: c.name)
def test_committed_datasheet_matches(tpl, cell):
    name = f"datasheet/{cell.name}.md"
    bad = datasheet_differences(committed(tpl, name).read_text(), regenerated(tpl, name).read_text())
    assert not bad, f"lib/{tpl}/{name}: {bad[:10]}"


@pytest.mark.plant("datasheet_regeneration", "figure", "past above", "past below", "inside")
@pytest.mark.plant("datasheet_regeneration", "text", "past", "inside")
@pytest.mark.parametrize("cell", CELL_TABLE, ids=lambda c: c.name)
@pytest.mark.parametrize("sheet_tpl", TEMPLATES)
def test_planted_datasheet_figure_and_word(sheet_tpl, cell, planted):
    """R11.1 on the datasheet comparison, on a copy of the committed datasheet against the file
    itself: its largest figure 1.1 % high or low is caught and 0.9 % passes where 1 % of it is above
    the floor (else the floor decides: 1.1 / 0.9 times the floor off); the LVS verdict word changed
    is caught; the unchanged copy passes."""
    text = committed(sheet_tpl, f"datasheet/{cell.name}.md").read_text()
    where = f"{sheet_tpl} {cell.name} datasheet"
    assert not planted(f"{where} unchanged", "datasheet regeneration check", bool(datasheet_differences(text, text)),
                       must_catch=False)
    m = max(re.finditer(DATASHEET_NUMBER, text), key=lambda f: abs(float(f.group(0))))
    x, floor = float(m.group(0)), REGEN["datasheet_max_abs"]
    relative = REL * abs(x) > floor
    index = len(re.findall(DATASHEET_NUMBER, text[:m.start()]))

    def off(k):
        """The figure k x the gate's part that decides at it away from x (k > 0 high, k < 0 low)."""
        v = x * (1 + k * REL) if relative else x + k * floor
        return datasheet_differences(text, text[:m.start()] + f"{v:.6f}" + text[m.end():]), v
    print(f"{where}: largest figure {x} (figure {index}, line {text.count(chr(10), 0, m.start()) + 1}); "
          f"1 % of it {REL * abs(x):.3g}, floor {floor}: the {'1 %' if relative else 'floor'} part decides")
    for k, side in ((1.1, "high"), (-1.1, "low")):
        bad, v = off(k)
        print(f"  {side} {v:.6f}: {bad}")
        assert planted(f"{where}: figure {x} -> {v:.6f} ({side})", "datasheet regeneration check", bool(bad)), k
        assert bad == [f"figure {index}: {m.group(0)} vs {v:.6f}"], bad
    for k in (0.9, -0.9):
        bad, v = off(k)
        assert not planted(f"{where}: figure {x} -> {v:.6f}", "datasheet regeneration check", bool(bad),
                           must_catch=False), bad
    lvs = re.search(r"(netgen LVS against \S+: )match$", text, re.M)
    word = text[:lvs.end(1)] + "mismatch" + text[lvs.end():]
    bad = datasheet_differences(text, word)
    print(f"{where}: LVS verdict word changed: {bad}")
    assert planted(f"{where}: LVS verdict 'match' -> 'mismatch'", "datasheet regeneration check", bool(bad))
    assert len(bad) == 1 and bad[0].startswith(f"text line {text.count(chr(10), 0, lvs.start()) + 1}:"), bad


@pytest.mark.parametrize("cell", CELL_TABLE, ids=lambda c: c.name)
def test_lef_pins_on_li1_shapes(tpl_views, cell):
    tpl = tpl_views
    t = template.load(tpl)
    mag = magfile.read(build.mag_dir(tpl) / f"{cell.name}.mag")
    text = regenerated(tpl, f"{build.library_name(tpl)}.lef").read_text()
    assert not lef.pin_problems(text, mag, t)
    pins = lef.parse_pins(text, cell.name)
    assert set(pins) == set(cell.inputs) | set(cell.outputs) | {"VPWR", "VGND", "VPB", "VNB"}
    assert re.search(rf"MACRO {cell.name}.*?SITE {t.data['site']['name']} ;", text, re.S)


def _pin_rects_moved(text, cell, pin, move):
    """The LEF text with every RECT of `pin` in `cell` replaced by move((x1, y1, x2, y2) in nm)."""
    m = re.search(rf"^MACRO {cell}\s*$.*?^END {cell}\s*$", text, re.M | re.S)
    macro = m.group(0)
    block = re.search(rf"^  PIN {pin}\n.*?^  END {pin}\n", macro, re.M | re.S).group(0)

    def one(r):
        box = move(tuple(round(float(v) * 1000) for v in r.groups()))
        return "RECT " + " ".join(f"{v / 1000:.3f}" for v in box)
    moved = re.sub(r"RECT ([-\d.]+) ([-\d.]+) ([-\d.]+) ([-\d.]+)", one, block)
    return text[:m.start()] + macro.replace(block, moved) + text[m.end():]


@pytest.mark.plant("lef_pins", "pin on its shape", "past", "inside")
@pytest.mark.parametrize("cell", [c for c in CELL_TABLE if c.inputs], ids=lambda c: c.name)
def test_planted_lef_pin_moved_off_its_shape(tpl_views, cell, planted):
    """R11.1 on the LEF pin check (R2.5): the first input's port shapes moved one grid step (5 nm)
    left, right, down or up leave their li1 shape and are caught; unmoved, or shrunk by a grid
    step on every side (still on the shape), they pass."""
    tpl = tpl_views
    t = template.load(tpl)
    step = t.grid_nm
    mag = magfile.read(build.mag_dir(tpl) / f"{cell.name}.mag")
    text = regenerated(tpl, f"{build.library_name(tpl)}.lef").read_text()
    pin = cell.inputs[0]
    rects = lef.parse_pins(text, cell.name)[pin]
    print(f"{tpl} {cell.name} {pin}: {len(rects)} rects {rects}, grid {step} nm")
    assert not lef.pin_problems(_pin_rects_moved(text, cell.name, pin, lambda b: b), mag, t)
    for dx, dy in ((-step, 0), (step, 0), (0, -step), (0, step)):
        moved = _pin_rects_moved(text, cell.name, pin, lambda b: (b[0] + dx, b[1] + dy, b[2] + dx, b[3] + dy))
        problems = lef.pin_problems(moved, mag, t)
        assert planted(f"{tpl} {cell.name}: LEF pin {pin} moved ({dx}, {dy}) nm off its li1 shape", "LEF pin check",
                       bool(problems)), (dx, dy)
    assert all(r[3] - r[1] > 2 * step and r[4] - r[2] > 2 * step for r in rects), rects
    inside = _pin_rects_moved(text, cell.name, pin, lambda b: (b[0] + step, b[1] + step, b[2] - step, b[3] - step))
    problems = lef.pin_problems(inside, mag, t)
    assert not planted(f"{tpl} {cell.name}: LEF pin {pin} shrunk {step} nm on every side (on its shape)",
                       "LEF pin check", bool(problems), must_catch=False), problems


def test_tech_lef_has_our_site(tpl):
    t = template.load(tpl)
    text = techlef.tlef_path(tpl, build.lib_dir(tpl)).read_text()
    site = t.data["site"]
    assert re.search(rf"SITE {site['name']}\s.*?SIZE {site['width']:.3f} BY {site['height']:.3f}|"
                     rf"SITE {site['name']}\s.*?SIZE {site['width']:g} BY {site['height']:g}", text, re.S), site
    assert "SITE unithd" not in text and "SITE unit\n" not in text
    met1 = t.data["tracks"]["met1"]
    layer = re.search(r"LAYER met1\b(.*?)END met1", text, re.S).group(1)
    assert re.search(rf"PITCH\s+{met1['x_pitch']:g}\b|PITCH\s+{met1['x_pitch']:.3f}", layer), layer[:300]
    assert techlef.tech_lef(t) == text
    name = techlef.tlef_path(tpl, build.lib_dir(tpl)).name
    assert committed(tpl, name).read_text() == text, f"lib/{tpl}/{name} is stale: make library UPDATE=1"


def test_read_liberty_keeps_every_group():
    """The kit's xor2_1 has a timing group per sense for each related pin: all of them are read
    (and kept in the versioned kitref cache), and the datasheet's worst tpd covers them all."""
    from dorow import kitref
    from dorow.charz import interpolate
    from dorow.views import datasheet
    data = kitref.kit_cell("hd", "sky130_fd_sc_hd__xor2_1")
    assert kitref.CACHE_VERSION >= 2
    x = data["pins"]["X"]
    assert x["function"] == "(A&!B) | (!A&B)"
    assert sorted((g["related_pin"], g["sense"]) for g in x["timing"]) == [
        ("A", "negative_unate"), ("A", "positive_unate"), ("B", "negative_unate"), ("B", "positive_unate")]
    assert all(g["timing_type"] == "combinational" and g["when"] is None for g in x["timing"])
    assert sorted(g["related_pin"] for g in x["internal_power"]) == ["A", "B"]
    worst = max(interpolate(g[q]["index_1"], g[q]["index_2"], g[q]["values"], 0.05, 0.005)
                for g in x["timing"] for q in ("cell_rise", "cell_fall"))
    tpd = datasheet.figures(data)["tpd"][0.005]
    print(f"kit xor2_1 worst tpd at 50 ps / 5 fF: {tpd * 1e3:.1f} ps")
    assert tpd == worst
    assert round(tpd * 1e3, 1) == 173.5      # RECIPES: the kit reference figure
