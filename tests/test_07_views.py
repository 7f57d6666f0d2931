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


def liberty_differences(old_path, new_path):
    """Every figure of the committed Liberty against the regenerated one."""
    old, new = liberty.read_liberty(old_path), liberty.read_liberty(new_path)
    bad = []
    if set(old["cells"]) != set(new["cells"]):
        return [f"cells differ: {sorted(old['cells'])} vs {sorted(new['cells'])}"]
    for cname, oc in old["cells"].items():
        nc = new["cells"][cname]
        for key in ("area", "cell_leakage_power"):
            if not close(oc[key], nc[key], 1e-9):
                bad.append(f"{cname} {key}: {oc[key]} vs {nc[key]}")
        for pname, op in oc["pins"].items():
            np_ = nc["pins"].get(pname)
            if np_ is None:
                bad.append(f"{cname} pin {pname} missing")
                continue
            for cap in ("capacitance", "rise_capacitance", "fall_capacitance"):
                if cap in op and not close(op[cap], np_.get(cap, float("nan")), 1e-9):
                    bad.append(f"{cname} {pname} {cap}: {op[cap]} vs {np_.get(cap)}")
            for group in ("timing", "internal_power"):
                for rel, tables in op[group].items():
                    for q, t in tables.items():
                        if q == "sense":
                            continue
                        nt = np_[group].get(rel, {}).get(q)
                        if nt is None:
                            bad.append(f"{cname} {rel}->{pname} {q} missing")
                            continue
                        tol = ABS_TIME_NS if q in TIME_TABLES else 1e-9
                        for row_o, row_n in zip(t["values"], nt["values"]):
                            for a, b in zip(row_o, row_n):
                                if not close(a, b, tol):
                                    bad.append(f"{cname} {rel}->{pname} {q}: {a} vs {b}")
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
