"""Cell LEF from a .mag cell (R2.5): pins on their li1 shapes, power pins on the met1 rails,
OBS for the rest of li1 and met1, our SITE, SYMMETRY, CLASS, and antenna data per signal pin
(ANTENNAGATEAREA, ANTENNADIFFAREA) as Magic's `lef write` computes it: the gate area (poly over
diffusion) and the source/drain diffusion area of the pin's net inside the cell.

A signal pin's PORT is its li1 shape: every li1 polygon one of its labels lies on (dorow.pins),
whatever the labels' size or number. A router lands on it at a landing spot, an mcon on one of
the template's li1 x tracks inside that shape with its met1 pad clear of the cell's met1; a pin
without one (or without any li1 under its labels) is refused, never written with an empty PORT."""
import re

import klayout.db as kdb

from ..errors import InputError
from ..pins import pin_li, pins_without_spot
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
    """Signal pin name -> li1 rects (nm) of the li1 polygons its labels lie on (dorow.pins.pin_li)."""
    li = [(r.x1, r.y1, r.x2, r.y2) for r in cell.rects if "li" in tpl.layers.get(r.layer, {}).get("groups", ())]
    out = {}
    for lb in cell.labels:
        if not lb.port or lb.text in dict((p[0], p) for p in POWER_PORTS):
            continue
        hit = pin_li(li, (lb.rect.x1, lb.rect.y1, lb.rect.x2, lb.rect.y2))
        out.setdefault(lb.text, kdb.Region()).insert(hit)
    return {name: _rects(reg) for name, reg in out.items()}


def _refuse_unlandable(cell, tpl):
    """InputError for the first signal pin with no landing spot on the template's li1 tracks."""
    missing = pins_without_spot(cell, tpl)
    if missing:
        lb = next(lb for lb in cell.labels if lb.port and lb.text == missing[0])
        raise InputError(cell.path or cell.name, lb.line or None, f"pin {missing[0]} of {cell.name}: no landing spot "
                         f"on an li1 track of {tpl.name} (an mcon inside its li1 shape, its met1 pad clear of the "
                         f"cell's met1): no LEF is written")


# LEF antenna keywords, and the digits they are written with (um2; Magic writes six as well).
ANTENNA_KEYS = ("ANTENNAGATEAREA", "ANTENNADIFFAREA")
ANTENNA_DECIMALS = 6
# Connections inside a cell: (cut group, lower conductor, upper conductor); the conductors are
# "sd" (diffusion minus gates and taps), "poly", "li", "m1" (layer groups of the template table).
_CUTS = (("licon_diff", "sd", "li"), ("licon_poly", "poly", "li"), ("mcon", "li", "m1"))


def _groups_region(cell, tpl, *groups):
    region = kdb.Region()
    for r in cell.rects:
        if set(groups) & set(tpl.layers.get(r.layer, {}).get("groups", ())):
            region.insert(kdb.Box(r.x1, r.y1, r.x2, r.y2))
    return region.merged()


def antenna_areas(cell, tpl):
    """Signal pin -> {"ANTENNAGATEAREA": nm2, "ANTENNADIFFAREA": nm2} of the pin's net inside
    the cell: the area of the gates (poly over diffusion) its poly reaches, and the area of the
    source/drain diffusion (taps excluded) it reaches through licon. The net is traced from the
    li1 under the pin's label through licon (diffusion, poly) and mcon (met1)."""
    gate = _groups_region(cell, tpl, "gate")
    conductors = {"sd": _groups_region(cell, tpl, "diff") - _groups_region(cell, tpl, "tapdiff") - gate,
                  "poly": _groups_region(cell, tpl, "poly"),
                  "li": _groups_region(cell, tpl, "li"),
                  "m1": _groups_region(cell, tpl, "m1")}
    polys = {k: [kdb.Region(p) for p in reg.each()] for k, reg in conductors.items()}
    nodes = [(k, i) for k, ps in polys.items() for i in range(len(ps))]
    parent = {n: n for n in nodes}

    def root(n):
        while parent[n] != n:
            parent[n] = parent[parent[n]]
            n = parent[n]
        return n
    for cut_group, lower, upper in _CUTS:
        for cut in _groups_region(cell, tpl, cut_group).each():
            cut_reg = kdb.Region(cut)
            hit = [(k, i) for k in (lower, upper) for i, p in enumerate(polys[k])
                   if not p.interacting(cut_reg).is_empty()]
            for n in hit[1:]:
                parent[root(n)] = root(hit[0])
    power = {p[0] for p in POWER_PORTS}
    out = {}
    for lb in cell.labels:
        if not lb.port or lb.text in power:
            continue
        probe = kdb.Region(kdb.Box(lb.rect.x1, lb.rect.y1, lb.rect.x2, lb.rect.y2))
        roots = {root(("li", i)) for i, p in enumerate(polys["li"]) if not p.interacting(probe).is_empty()}
        net = [n for n in nodes if root(n) in roots]
        areas = out.setdefault(lb.text, {k: 0 for k in ANTENNA_KEYS})
        areas["ANTENNAGATEAREA"] += sum((polys["poly"][i] & gate).area() for k, i in net if k == "poly")
        areas["ANTENNADIFFAREA"] += sum(polys["sd"][i].area() for k, i in net if k == "sd")
    return out


def _fmt_area(nm2):
    return f"{nm2 / 1e6:.{ANTENNA_DECIMALS}f}"


def antenna_lines(areas):
    """LEF lines for one pin's antenna areas (nm2); a zero area is not written."""
    return [f"    {k} {_fmt_area(areas[k])} ;" for k in ANTENNA_KEYS if areas.get(k)]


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
    _refuse_unlandable(cell, tpl)
    pins = pin_shapes(cell, tpl)
    antennas = antenna_areas(cell, tpl)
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
            lines += antenna_lines(antennas.get(name, {}))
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


def _macro_pins(lef_text, macro):
    """[(pin, text of its PIN ... END block)] of one MACRO of a LEF text (KeyError if absent)."""
    m = re.search(rf"^MACRO {re.escape(macro)}\s*$(.*?)^END {re.escape(macro)}\s*$", lef_text, re.M | re.S)
    if not m:
        raise KeyError(macro)
    return re.findall(r"^\s*PIN (\S+)\s*$(.*?)^\s*END \1\s*$", m.group(1), re.M | re.S)


def parse_pins(lef_text, macro):
    """{pin: [(layer, x1, y1, x2, y2) in nm]} of one MACRO of a LEF text."""
    pins = {}
    for pin, body in _macro_pins(lef_text, macro):
        layer, rects = None, []
        for line in body.splitlines():
            words = line.replace(";", " ").split()
            if words[:1] == ["LAYER"]:
                layer = words[1]
            elif words[:1] == ["RECT"]:
                rects.append((layer, *(round(float(v) * 1000) for v in words[1:5])))
        pins[pin] = rects
    return pins


def pin_directions(lef_text, macro):
    """{pin: DIRECTION ("" when the pin states none)} of one MACRO of a LEF text."""
    out = {}
    for pin, body in _macro_pins(lef_text, macro):
        d = re.search(r"DIRECTION (\S+)", body)
        out[pin] = d.group(1) if d else ""
    return out


def parse_antennas(lef_text, macro):
    """{pin: {antenna keyword: um2}} of one MACRO of a LEF text (pins without antenna data
    are left out)."""
    out = {}
    for pin, body in _macro_pins(lef_text, macro):
        for key, value in re.findall(rf"^\s*({'|'.join(ANTENNA_KEYS)})\s+(\S+)\s*;", body, re.M):
            out.setdefault(pin, {})[key] = float(value)
    return out


def antenna_problems(ours, reference, what="reference"):
    """Compare two {pin: {antenna keyword: um2}} maps (parse_antennas of one MACRO): every pin
    and keyword of either must be in both, equal to within half the last digit written
    (ANTENNA_DECIMALS)."""
    tolerance = 0.5 * 10 ** -ANTENNA_DECIMALS
    problems = []
    for pin in sorted(set(ours) | set(reference)):
        a, b = ours.get(pin, {}), reference.get(pin, {})
        for key in ANTENNA_KEYS:
            if key not in a and key not in b:
                continue
            if key not in a or key not in b:
                problems.append(f"pin {pin}: {key} {a.get(key, 'missing')} in ours, {b.get(key, 'missing')} in {what}")
            elif abs(a[key] - b[key]) > tolerance:
                problems.append(f"pin {pin}: {key} {a[key]:.{ANTENNA_DECIMALS}f} in ours, "
                                f"{b[key]:.{ANTENNA_DECIMALS}f} in {what}")
    return problems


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
