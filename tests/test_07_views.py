"""Rung 7: the views. The committed LEF equals the regenerated one; every committed Liberty
figure is within 1 % (or 0.5 ps) of the regenerated one; Verilog delays come from the
Liberty; LEF pins sit on their li1 shapes; our technology LEF carries our SITE (R1.2, R2.5, R9)."""
import math
import re

import pytest

from conftest import REPO
from dorow import build, cells, magfile, template
from dorow.paths import CI_CORNERS
from dorow.views import lef, liberty, techlef

TEMPLATES = ("hd272", "hs333")
CELL_TABLE = cells.load()
REL = 0.01          # 1 %
ABS_TIME_NS = 0.0005  # or 0.5 ps
TIME_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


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
    assert committed(tpl, name).read_text() == regenerated(tpl, name).read_text(), \
        f"lib/{tpl}/{name} is stale: make library UPDATE=1"


def test_committed_retarget_report_equals_regenerated():
    assert committed("hs333", "retarget_report.md").read_text() == regenerated("hs333", "retarget_report.md").read_text()


GROUP_KEYS = {"timing": ("related_pin", "sense", "timing_type", "when", "sdf_cond"),
              "internal_power": ("related_pin", "when")}


def _keyed(groups, keys):
    """A pin's timing (or internal_power) groups by their identity; a repeated identity -> list."""
    out = {}
    for g in groups:
        out.setdefault(tuple(g.get(k) for k in keys), []).append(g)
    return out


def liberty_differences(old_path, new_path):
    """Every figure and every group of the committed Liberty against the regenerated one:
    cells, area, leakage per state, pins, functions, capacitances, and per pin every timing
    group (related pin, sense, timing type, when) and internal_power group with all tables."""
    old, new = liberty.read_liberty(old_path), liberty.read_liberty(new_path)
    bad = []
    if set(old["cells"]) != set(new["cells"]):
        return [f"cells differ: {sorted(old['cells'])} vs {sorted(new['cells'])}"]
    for cname, oc in old["cells"].items():
        nc = new["cells"][cname]
        for key in ("area", "cell_leakage_power"):
            if not close(oc[key], nc[key], 1e-9):
                bad.append(f"{cname} {key}: {oc[key]} vs {nc[key]}")
        if set(oc["leakage"]) != set(nc["leakage"]):
            bad.append(f"{cname} leakage states: {sorted(oc['leakage'])} vs {sorted(nc['leakage'])}")
        for when in set(oc["leakage"]) & set(nc["leakage"]):
            if not close(oc["leakage"][when], nc["leakage"][when], 1e-9):
                bad.append(f"{cname} leakage {when}: {oc['leakage'][when]} vs {nc['leakage'][when]}")
        if set(oc["pins"]) != set(nc["pins"]):
            bad.append(f"{cname} pins: {sorted(oc['pins'])} vs {sorted(nc['pins'])}")
        for pname, op in oc["pins"].items():
            np_ = nc["pins"].get(pname)
            if np_ is None:
                continue
            for attr in ("direction", "function"):
                if op.get(attr) != np_.get(attr):
                    bad.append(f"{cname} {pname} {attr}: {op.get(attr)!r} vs {np_.get(attr)!r}")
            for cap in ("capacitance", "rise_capacitance", "fall_capacitance"):
                if (cap in op) != (cap in np_) or (cap in op and not close(op[cap], np_[cap], 1e-9)):
                    bad.append(f"{cname} {pname} {cap}: {op.get(cap)} vs {np_.get(cap)}")
            for group, keys in GROUP_KEYS.items():
                og, ng = _keyed(op[group], keys), _keyed(np_[group], keys)
                for ident in sorted(set(og) | set(ng), key=str):
                    name = f"{cname} {pname} {group} {dict(zip(keys, ident))}"
                    if len(og.get(ident, [])) != len(ng.get(ident, [])):
                        bad.append(f"{name}: {len(og.get(ident, []))} vs {len(ng.get(ident, []))} groups")
                        continue
                    for ot, nt in zip(og[ident], ng[ident]):
                        bad += _table_differences(name, ot, nt, keys)
    return bad


def _table_differences(name, old, new, keys):
    bad = []
    tables = sorted((set(old) | set(new)) - set(keys))
    for q in tables:
        if q not in old or q not in new:
            bad.append(f"{name} {q}: {'missing' if q not in new else 'added'}")
            continue
        o, n = old[q], new[q]
        if o["index_1"] != n["index_1"] or o["index_2"] != n["index_2"]:
            bad.append(f"{name} {q}: index differs")
        if [len(r) for r in o["values"]] != [len(r) for r in n["values"]]:
            bad.append(f"{name} {q}: table shape differs")
            continue
        tol = ABS_TIME_NS if q in TIME_TABLES else 1e-9
        for row_o, row_n in zip(o["values"], n["values"]):
            for a, b in zip(row_o, row_n):
                if not close(a, b, tol):
                    bad.append(f"{name} {q}: {a} vs {b}")
    return bad


@pytest.mark.parametrize("corner", CI_CORNERS)
def test_committed_liberty_within_1_percent(tpl, corner):
    name = liberty.liberty_filename(tpl, corner)
    bad = liberty_differences(committed(tpl, name), regenerated(tpl, name))
    assert not bad, f"lib/{tpl}/{name} differs from the regenerated file:\n" + "\n".join(bad[:20])


def test_planted_halved_liberty_delay_is_caught(tpl, run_dir, planted):
    name = liberty.liberty_filename(tpl, "tt_025C_1v80")
    text = committed(tpl, name).read_text()
    i = text.index("cell_rise (")
    j = text.index(");", text.index("values(", i))
    halved = text[:i] + re.sub(r"\d+\.\d+", lambda m: f"{float(m.group(0)) / 2:.7f}", text[i:j]) + text[j:]
    (run_dir / name).write_text(halved)
    caught = bool(liberty_differences(run_dir / name, regenerated(tpl, name)))
    assert planted(f"{tpl} committed Liberty: one cell_rise table halved", "Liberty regeneration check", caught)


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


def test_planted_flipped_sense_is_caught(tpl, run_dir, planted):
    bad = _planted_liberty(tpl, run_dir, _last_group_sense_flipped)
    assert planted(f"{tpl} committed Liberty: one timing_sense flipped", "Liberty regeneration check", bool(bad))
    assert any("groups" in b for b in bad), bad


def test_planted_changed_when_is_caught(tpl, run_dir, planted):
    """Groups are compared by (related pin, sense, timing type, when, sdf_cond): a group whose `when`
    names the other state of its pair is a difference even with every table equal."""
    def swap_when(text):
        m = list(re.finditer(r'when : "(!?)(\w+)&(!?)(\w+)";', text[:text.rindex("internal_power")]))[-1]
        a = ("" if m.group(1) else "!") + m.group(2)
        b = ("" if m.group(3) else "!") + m.group(4)
        return text[:m.start()] + f'when : "{a}&{b}";' + text[m.end():]
    name = liberty.liberty_filename(tpl, "tt_025C_1v80")
    text = regenerated(tpl, name).read_text()
    (run_dir / name).write_text(swap_when(text))
    assert liberty_differences(regenerated(tpl, name), regenerated(tpl, name)) == []
    bad = liberty_differences(run_dir / name, regenerated(tpl, name))
    assert planted(f"{tpl} Liberty: one when set to the other state", "Liberty regeneration check", bool(bad))
    assert any("when" in b and "groups" in b for b in bad), bad


def test_planted_changed_function_is_caught(tpl, run_dir, planted):
    def negate(text):
        m = re.search(r'function : "(.*)";', text)
        return text[:m.start()] + f'function : "!{m.group(1)}";' + text[m.end():]
    bad = _planted_liberty(tpl, run_dir, negate)
    assert planted(f"{tpl} committed Liberty: one output function negated", "Liberty regeneration check", bool(bad))
    assert any(" function: " in b for b in bad), bad


def test_liberty_differences_gate(tmp_path, planted):
    """R11.1 on the 1 % / 0.5 ps comparison: a delay 1.1 % high or low is caught, 0.9 % is not;
    every group of a pin is compared (a two-group XOR pin, the second group's table off)."""
    base = REPO / "lib" / "hd272" / liberty.liberty_filename("hd272", "tt_025C_1v80")
    text = base.read_text()
    # a second timing group of the same related pin (the other sense), as an XOR pin has
    start = text.index("      timing () {")
    end = text.index("      internal_power () {", start)
    group = text[start:end]
    other = _last_group_sense_flipped(group)
    two = text[:end] + other + text[end:]
    (tmp_path / "two.lib").write_text(two)
    assert liberty_differences(tmp_path / "two.lib", tmp_path / "two.lib") == []
    assert liberty_differences(base, tmp_path / "two.lib"), "an added group is not a difference"

    def scaled(factor):
        i = two.index("values(", end + other.index("cell_rise ("))      # in the second group
        j = two.index(");", i)
        body = re.sub(r"\d+\.\d+", lambda m: f"{float(m.group(0)) * factor:.7f}", two[i:j])
        (tmp_path / "scaled.lib").write_text(two[:i] + body + two[j:])
        return liberty_differences(tmp_path / "two.lib", tmp_path / "scaled.lib")
    caught = [bool(scaled(f)) for f in (1.011, 0.989)]
    assert planted("a second-group cell_rise 1.1 % high / low", "Liberty regeneration check", all(caught)), caught
    assert not scaled(1.009) and not scaled(0.991)


def numbers_differ(old, new, abs_tol):
    num = r"-?\d+\.\d+"
    if re.sub(num, "#", old) != re.sub(num, "#", new):
        return ["text differs"]
    return [f"{a} vs {b}" for a, b in zip(re.findall(num, old), re.findall(num, new))
            if not close(float(a), float(b), abs_tol)]


def test_committed_verilog_matches(tpl):
    name = f"{build.library_name(tpl)}.v"
    bad = numbers_differ(committed(tpl, name).read_text(), regenerated(tpl, name).read_text(), ABS_TIME_NS)
    assert not bad, f"lib/{tpl}/{name}: {bad[:10]}"


@pytest.mark.parametrize("cell", CELL_TABLE, ids=lambda c: c.name)
def test_committed_datasheet_matches(tpl, cell):
    name = f"datasheet/{cell.name}.md"
    # figures in ps, fJ, fF, um2, nW: within 1 % or 0.5 of the unit
    bad = numbers_differ(committed(tpl, name).read_text(), regenerated(tpl, name).read_text(), 0.5)
    assert not bad, f"lib/{tpl}/{name}: {bad[:10]}"


@pytest.mark.parametrize("cell", CELL_TABLE, ids=lambda c: c.name)
def test_lef_pins_on_li1_shapes(tpl, cell):
    t = template.load(tpl)
    mag = magfile.read(build.mag_dir(tpl) / f"{cell.name}.mag")
    text = regenerated(tpl, f"{build.library_name(tpl)}.lef").read_text()
    assert not lef.pin_problems(text, mag, t)
    pins = lef.parse_pins(text, cell.name)
    assert set(pins) == set(cell.inputs) | set(cell.outputs) | {"VPWR", "VGND", "VPB", "VNB"}
    assert re.search(rf"MACRO {cell.name}.*?SITE {t.data['site']['name']} ;", text, re.S)


def test_planted_lef_pin_moved_off_its_shape(tpl, planted):
    cell = next(c for c in CELL_TABLE if c.inputs)
    t = template.load(tpl)
    mag = magfile.read(build.mag_dir(tpl) / f"{cell.name}.mag")
    text = regenerated(tpl, f"{build.library_name(tpl)}.lef").read_text()
    pin = cell.inputs[0]
    block = re.search(rf"PIN {pin}\n.*?END {pin}\n", text, re.S).group(0)
    rect = re.search(r"RECT ([-\d.]+) ", block)
    moved_block = block.replace(rect.group(0), f"RECT {float(rect.group(1)) + 0.5:.3f} ", 1)
    moved = text.replace(block, moved_block)
    problems = lef.pin_problems(moved, mag, t)
    assert planted(f"{tpl} {cell.name}: LEF pin {pin} moved 0.5 um off its li1 shape", "LEF pin check", bool(problems))


def test_tech_lef_has_our_site(tpl):
    t = template.load(tpl)
    text = (build.lib_dir(tpl) / f"{build.library_name(tpl)}.tlef").read_text()
    site = t.data["site"]
    assert re.search(rf"SITE {site['name']}\s.*?SIZE {site['width']:.3f} BY {site['height']:.3f}|"
                     rf"SITE {site['name']}\s.*?SIZE {site['width']:g} BY {site['height']:g}", text, re.S), site
    assert "SITE unithd" not in text and "SITE unit\n" not in text
    met1 = t.data["tracks"]["met1"]
    layer = re.search(r"LAYER met1\b(.*?)END met1", text, re.S).group(1)
    assert re.search(rf"PITCH\s+{met1['x_pitch']:g}\b|PITCH\s+{met1['x_pitch']:.3f}", layer), layer[:300]
    assert techlef.tech_lef(t) == text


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
