"""Cell LEF from a .mag cell (R2.5): pins on their li1 shapes, power pins on the met1 rails,
OBS for the rest of li1 and met1, our SITE, SYMMETRY, CLASS."""
import klayout.db as kdb

from ..rowframe import POWER_PORTS
from ..template import um

LEF_LAYER = {"li": "li1", "m1": "met1"}
WELL_LAYERS = {"VPB": "nwell", "VNB": "pwell"}


def _fmt(nm):
    return f"{nm / 1000:.3f}"


def _rects(region):
    """Merged region -> maximal horizontal strips (Manhattan), stable order."""
    out = []
    for poly in region.merged().each():
        for trap in poly.decompose_trapezoids(kdb.Polygon.TD_htrapezoids):
            b = trap.bbox()
            out.append((b.left, b.bottom, b.right, b.top))
    return sorted(out, key=lambda r: (r[1], r[0], r[3], r[2]))


def _layer_region(cell, tpl, group):
    region = kdb.Region()
    for r in cell.rects:
        if group in tpl.layers.get(r.layer, {}).get("groups", ()):
            region.insert(kdb.Box(r.x1, r.y1, r.x2, r.y2))
    return region.merged()


def pin_shapes(cell, tpl):
    """Signal pin name -> li1 rects (nm) of the li1 polygons its label sits on."""
    li = _layer_region(cell, tpl, "li")
    out = {}
    for lb in cell.labels:
        if not lb.port or lb.text in dict((p[0], p) for p in POWER_PORTS):
            continue
        probe = kdb.Region(kdb.Box(lb.rect.x1, lb.rect.y1, lb.rect.x2, lb.rect.y2))
        hit = li.interacting(probe)
        out.setdefault(lb.text, kdb.Region()).insert(hit)
    return {name: _rects(reg) for name, reg in out.items()}


def cell_lef(cell, tpl):
    width_nm = int(cell.prop("FIXED_BBOX").split()[2]) * 5
    row_h = um(tpl.row_h)
    site = tpl.data["site"]
    lines = [f"MACRO {cell.name}",
             f"  CLASS {cell.prop('LEFclass') or 'CORE'} ;",
             f"  FOREIGN {cell.name} ;",
             "  ORIGIN 0.000 0.000 ;",
             f"  SIZE {_fmt(width_nm)} BY {_fmt(row_h)} ;",
             f"  SYMMETRY {cell.prop('LEFsymmetry') or 'X Y'} ;",
             f"  SITE {site['name']} ;"]
    pins = pin_shapes(cell, tpl)
    uses = {lb.text: lb.port_use for lb in cell.labels if lb.port}
    order = sorted({lb.text: lb.port for lb in cell.labels if lb.port}.items(), key=lambda kv: kv[1])
    half = um(tpl.get("rails", "met1_width")) // 2
    for name, _ in order:
        use = uses[name].split()
        direction = {"input": "INPUT", "output": "OUTPUT"}.get(use[-1] if use else "", "INOUT")
        if "abutment" in use:
            direction = "INOUT"
        kind = "POWER" if "power" in use else "GROUND" if "ground" in use else "SIGNAL"
        lines += [f"  PIN {name}", f"    DIRECTION {direction} ;", f"    USE {kind} ;"]
        if name in ("VPWR", "VGND"):
            yc = row_h if name == "VPWR" else 0
            lines += ["    SHAPE ABUTMENT ;", "    PORT", "      LAYER met1 ;",
                      f"        RECT 0.000 {_fmt(yc - half)} {_fmt(width_nm)} {_fmt(yc + half)} ;", "    END"]
        elif name in WELL_LAYERS:
            layer = WELL_LAYERS[name]
            boxes = [r for r in cell.rects if r.layer == layer]
            lines += ["    PORT", f"      LAYER {layer} ;"]
            lines += [f"        RECT {_fmt(b.x1)} {_fmt(b.y1)} {_fmt(b.x2)} {_fmt(b.y2)} ;" for b in boxes]
            lines += ["    END"]
        else:
            lines += ["    PORT", "      LAYER li1 ;"]
            lines += [f"        RECT {' '.join(_fmt(v) for v in r)} ;" for r in pins.get(name, [])]
            lines += ["    END"]
        lines.append(f"  END {name}")
    # OBS: li1 and met1 not already a pin (rails' li1 included, met1 rails excluded)
    pin_region = kdb.Region()
    for rects in pins.values():
        for r in rects:
            pin_region.insert(kdb.Box(*r))
    obs = []
    li_obs = _rects(_layer_region(cell, tpl, "li") - pin_region)
    rails = kdb.Region()
    for yc in (0, row_h):
        rails.insert(kdb.Box(0, yc - half, width_nm, yc + half))
    m1_obs = _rects(_layer_region(cell, tpl, "m1") - rails)
    for layer, rects in (("li1", li_obs), ("met1", m1_obs)):
        if rects:
            obs.append(f"    LAYER {layer} ;")
            obs += [f"      RECT {' '.join(_fmt(v) for v in r)} ;" for r in rects]
    if obs:
        lines += ["  OBS"] + obs + ["  END"]
    lines.append(f"END {cell.name}")
    return "\n".join(lines) + "\n"


def library_lef(cell_lefs):
    head = ["VERSION 5.7 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "UNITS", "  DATABASE MICRONS 1000 ;", "END UNITS", ""]
    return "\n".join(head) + "\n".join(cell_lefs) + "\nEND LIBRARY\n"


def parse_pins(lef_text, macro):
    """{pin: [(layer, x1, y1, x2, y2) in nm]} of one MACRO of a LEF text."""
    import re
    m = re.search(rf"^MACRO {re.escape(macro)}\s*$(.*?)^END {re.escape(macro)}\s*$", lef_text, re.M | re.S)
    if not m:
        raise KeyError(macro)
    pins = {}
    for pm in re.finditer(r"^\s*PIN (\S+)\s*$(.*?)^\s*END \1\s*$", m.group(1), re.M | re.S):
        layer, rects = None, []
        for line in pm.group(2).splitlines():
            words = line.replace(";", " ").split()
            if words[:1] == ["LAYER"]:
                layer = words[1]
            elif words[:1] == ["RECT"]:
                rects.append((layer, *(round(float(v) * 1000) for v in words[1:5])))
        pins[pm.group(1)] = rects
    return pins


def pin_problems(lef_text, cell, tpl):
    """Every LEF port shape of a signal pin must lie on the li1 shapes its label sits on (R2.5)."""
    want = pin_shapes(cell, tpl)
    problems = []
    for name, rects in parse_pins(lef_text, cell.name).items():
        if name not in want:
            continue
        region = kdb.Region()
        for r in want[name]:
            region.insert(kdb.Box(*r))
        for layer, *box in rects:
            if layer != "li1":
                problems.append(f"{cell.name} pin {name}: port on {layer}, not li1")
            elif not (kdb.Region(kdb.Box(*box)) - region).is_empty():
                problems.append(f"{cell.name} pin {name}: LEF rect {[b / 1000 for b in box]} is off its li1 shape")
        if not rects:
            problems.append(f"{cell.name} pin {name}: no port shapes")
    return problems
