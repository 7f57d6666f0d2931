"""Liberty (NLDM) view from our ngspice characterization; a reader for tests and Verilog.

Units as in the kit's sky130_fd_sc_hd Liberty: time ns, capacitance pF, voltage V,
leakage nW, current mA; internal energy in pF * V^2 = pJ. Thresholds and grid: the plan
(dorow/charz_plan.yaml). File name dorow_<template>__<corner>.lib, library name the stem.
"""
import re
from pathlib import Path

from ..charz.limits import pin_limits
from ..functional import load_plan
from ..paths import CELLS

SUPPLY_PINS = (  # pg_pin, pg_type, related bias / physical connection
    ("VGND", "primary_ground", "VNB"),
    ("VNB", "pwell", None),
    ("VPB", "nwell", None),
    ("VPWR", "primary_power", "VPB"),
)


def library_name(template, corner):
    return f"dorow_{template}__{corner}"


def liberty_filename(template, corner):
    return f"{library_name(template, corner)}.lib"


def mag_width_um(mag_path):
    """Cell width from the .mag FIXED_BBOX (in .mag units; magscale 1 2 -> 5 nm units)."""
    text = Path(mag_path).read_text()
    m = re.search(r"^string FIXED_BBOX\s+(-?\d+)\s+(-?\d+)\s+(-?\d+)\s+(-?\d+)", text, re.M)
    if not m:
        raise ValueError(f"{mag_path}: no FIXED_BBOX property")
    scale = re.search(r"^magscale\s+(\d+)\s+(\d+)", text, re.M)
    nm_per_unit = 10 * int(scale.group(1)) / int(scale.group(2)) if scale else 10
    x1, _, x2, _ = (int(v) for v in m.groups())
    return (x2 - x1) * nm_per_unit / 1000.0


def _num(v):
    return f"{v:.10f}".rstrip("0").rstrip(".") if v == v else "nan"


TABLE_DECIMALS = 7     # table entries and indices as written


def _row(values):
    return '"' + ", ".join(f"{v:.{TABLE_DECIMALS}f}" for v in values) + '"'


def _as_written(v):
    """A table entry as the file holds it (the pin limits are read from the tables as written)."""
    return float(f"{v:.{TABLE_DECIMALS}f}")


def _table(name, template, index_1, index_2, table, pad):
    rows = (", \\\n" + pad + "    ").join(_row(r) for r in table)
    return (f'{pad}{name} ("{template}") {{\n'
            f'{pad}  index_1({_row(index_1)});\n'
            f'{pad}  index_2({_row(index_2)});\n'
            f'{pad}  values({rows});\n'
            f'{pad}}}\n')


def _table_1d(name, template, index_1, row, pad):
    """A table over index_1 alone (timing check over one transition, input-pin power)."""
    return (f'{pad}{name} ("{template}") {{\n'
            f'{pad}  index_1({_row(index_1)});\n'
            f'{pad}  values({_row(row)});\n'
            f'{pad}}}\n')


def is_sequential(res):
    return bool(getattr(res, "ff", None))


def write_liberty(library_name, corner, template, results, widths=None, plan=None):
    """Liberty text for `results` (charz.CellTiming list) at `corner` on `template`.

    template: a dorow.template.Template (site height is the row height). Cell width per cell:
    `widths[cell]` (um), else CellTiming.width_um, else FIXED_BBOX of cells/<template>/<cell>.mag.
    """
    plan = plan or load_plan()
    th, grid = plan["thresholds"], plan["grid"]
    widths = widths or {}
    first = results[0]
    vdd, temp = first.vdd, first.temperature
    out = [f'library ("{library_name}") {{',
           '  /* dorow: characterized with ngspice on Magic-extracted netlists with parasitics */',
           *header_notes(plan, sequential=any(is_sequential(r) for r in results)),
           '  technology ("cmos");',
           '  delay_model : "table_lookup";',
           '  time_unit : "1ns";', '  voltage_unit : "1V";', '  current_unit : "1mA";',
           '  leakage_power_unit : "1nW";', '  pulling_resistance_unit : "1kohm";',
           '  capacitive_load_unit (1.0, "pf");',
           f'  default_max_transition : {_num(plan["limits"]["output_max_transition_ns"])};',
           '  default_input_pin_cap : 0.0;', '  default_output_pin_cap : 0.0;',
           '  default_inout_pin_cap : 0.0;', '  default_cell_leakage_power : 0.0;',
           '  default_leakage_power_density : 0.0;', '  default_fanout_load : 1.0;',
           f'  default_operating_conditions : "{corner}";',
           f'  nom_process : 1.0;', f'  nom_temperature : {_num(temp)};', f'  nom_voltage : {_num(vdd)};',
           f'  operating_conditions ("{corner}") {{',
           f'    process : 1.0;', f'    temperature : {_num(temp)};', f'    voltage : {_num(vdd)};',
           '    tree_type : "balanced_tree";', '  }']
    for name, _, _ in SUPPLY_PINS:
        level = 0.0 if name in ("VGND", "VNB") else vdd
        out.append(f'  voltage_map ("{name}", {_num(level)});')
    for pct in ("input_threshold_pct", "output_threshold_pct"):
        for edge in ("rise", "fall"):
            out.append(f"  {pct}_{edge} : {_num(th[pct])};")
    for edge in ("rise", "fall"):
        out.append(f"  slew_lower_threshold_pct_{edge} : {_num(th['slew_lower_threshold_pct'])};")
        out.append(f"  slew_upper_threshold_pct_{edge} : {_num(th['slew_upper_threshold_pct'])};")
    out.append(f"  slew_derate_from_library : {_num(th['slew_derate_from_library'])};")
    n1, n2 = len(grid["input_transition_ns"]), len(grid["output_load_pf"])
    for kind, tname in (("lu_table_template", grid["template_name"]),
                        ("power_lut_template", grid["power_template_name"])):
        out += [f'  {kind} ("{tname}") {{',
                '    variable_1 : "input_net_transition";' if kind == "lu_table_template"
                else '    variable_1 : "input_transition_time";',
                '    variable_2 : "total_output_net_capacitance";',
                f'    index_1 ({_row(range(1, n1 + 1))});', f'    index_2 ({_row(range(1, n2 + 1))});', '  }']
    if any(is_sequential(r) for r in results):
        sq = plan["sequential"]
        n_check = len(sq["constraint_index_ns"])
        out += [f'  lu_table_template ("{sq["constraint_template"]}") {{',
                '    variable_1 : "related_pin_transition";', '    variable_2 : "constrained_pin_transition";',
                f'    index_1 ({_row(range(1, n_check + 1))});', f'    index_2 ({_row(range(1, n_check + 1))});', '  }',
                f'  lu_table_template ("{sq["pulse_template"]}") {{', '    variable_1 : "related_pin_transition";',
                f'    index_1 ({_row(range(1, n_check + 1))});', '  }',
                f'  power_lut_template ("{sq["input_power_template"]}") {{', '    variable_1 : "input_transition_time";',
                f'    index_1 ({_row(range(1, n1 + 1))});', '  }']
    site_h = template.row_h
    for res in results:
        w = widths.get(res.cell) or res.width_um or mag_width_um(CELLS / template.name / f"{res.cell}.mag")
        out += _cell(res, w * site_h, grid, plan)
    out.append("}")
    return "\n".join(out) + "\n"


def plan_notes(plan, topics=None):
    """The plan's method_notes, plan numbers filled in; only those whose topic (the text before the
    first colon: "leakage", "limits", ...) is in `topics` if given."""
    return [line.format(**plan) for line in plan["method_notes"]
            if topics is None or line.split(":", 1)[0] in topics]


def header_notes(plan, sequential=False):
    """The plan's method_notes (how inputs were driven, the capacitance, energy and leakage
    conventions, the limits rule) as Liberty comments, plan numbers filled in; with `sequential`
    also sequential.method_notes (the sequential benches, written where the library has a flop)."""
    lines = plan_notes(plan)
    if sequential:
        lines += [line.format(**plan) for line in plan["sequential"]["method_notes"]]
    return [f"  /* {line} */" for line in lines]


def _cell(res, area, grid, plan):
    p = "    "
    limits = pin_limits(res, plan, _as_written)    # this corner's own tables (charz_plan.yaml `limits`)
    out = [f'  cell ("{res.cell}") {{', f"{p}area : {_num(area)};"]
    if not res.functions:
        # taps: placed by the flow, never chosen by synthesis
        out += [f"{p}dont_touch : true;", f"{p}dont_use : true;"]
    out.append(f"{p}cell_leakage_power : {_num(res.cell_leakage_nw)};")
    for when, nw in res.leakage:
        out += [f"{p}leakage_power () {{", f'{p}  when : "{when}";', f"{p}  value : {_num(nw)};", f"{p}}}"]
    seq = is_sequential(res)
    if seq:
        ff = res.ff
        out.append(f'{p}ff ({", ".join(chr(34) + s + chr(34) for s in ff["state"])}) {{')
        out += [f'{p}  {key} : "{ff[key]}";' for key in FF_KEYS if key in ff]
        out.append(f"{p}}}")
    for name, kind, bias in SUPPLY_PINS:
        out += [f'{p}pg_pin ("{name}") {{', f'{p}  pg_type : "{kind}";', f'{p}  voltage_name : "{name}";']
        if bias:
            out.append(f'{p}  related_bias_pin : "{bias}";')
        else:
            out.append(f'{p}  physical_connection : "device_layer";')
        out.append(f"{p}}}")
    pad = p + "    "
    for pin in res.inputs:
        rise, fall = res.pin_capacitance.get(pin, (0.0, 0.0))
        out += [f'{p}pin ("{pin}") {{', f'{p}  direction : "input";']
        if seq and pin in res.clocks:
            out.append(f'{p}  clock : "true";')
        out += [f"{p}  capacitance : {_num((rise + fall) / 2)};",
                f"{p}  rise_capacitance : {_num(rise)};", f"{p}  fall_capacitance : {_num(fall)};",
                f"{p}  max_transition : {_num(limits[pin]['max_transition'])};",
                f'{p}  related_power_pin : "VPWR";', f'{p}  related_ground_pin : "VGND";']
        if seq:
            out += _input_groups(res, pin, plan, p, pad)
        out.append(f"{p}}}")
    for pin, func in res.functions.items():
        function = func if seq else f"({func})"      # a flop's outputs name its state variables
        out += [f'{p}pin ("{pin}") {{', f'{p}  direction : "output";', f'{p}  function : "{function}";',
                f"{p}  max_capacitance : {_num(limits[pin]['max_capacitance'])};",
                f"{p}  max_transition : {_num(limits[pin]['max_transition'])};",
                f'{p}  related_power_pin : "VPWR";', f'{p}  related_ground_pin : "VGND";',
                f'{p}  power_down_function : "(!VPWR + VGND)";']
        for rel in res.inputs:
            for arc in (a for a in res.arcs if a.pin == pin and a.related_pin == rel):
                out += [f"{p}  timing () {{", f'{p}    related_pin : "{arc.related_pin}";',
                        f'{p}    timing_sense : "{arc.sense}";', f'{p}    timing_type : "{arc.timing_type}";']
                if arc.when:
                    out += [f'{p}    when : "{arc.when}";', f'{p}    sdf_cond : "{arc.sdf_cond}";']
                # a sequential arc has the tables of the edges it times (a preset into Q: rise only)
                for q in (q for q in ("cell_rise", "rise_transition", "cell_fall", "fall_transition") if q in arc.tables):
                    out.append(_table(q, grid["template_name"], arc.index_1, arc.index_2, arc.tables[q], pad).rstrip("\n"))
                out.append(f"{p}  }}")
            for pg in (g for g in res.power if g.pin == pin and g.related_pin == rel):
                out += [f"{p}  internal_power () {{", f'{p}    related_pin : "{pg.related_pin}";']
                if pg.when:
                    out.append(f'{p}    when : "{pg.when}";')
                for q, tab in (("rise_power", "rise_energy"), ("fall_power", "fall_energy")):
                    if tab in pg.tables:
                        out.append(_table(q, grid["power_template_name"], pg.index_1, pg.index_2,
                                          pg.tables[tab], pad).rstrip("\n"))
                out.append(f"{p}  }}")
        out.append(f"{p}}}")
    out.append("  }")
    return out


FF_KEYS = ("clocked_on", "next_state", "clear", "preset", "clear_preset_var1", "clear_preset_var2")


def _input_groups(res, pin, plan, p, pad):
    """A sequential cell's input pin: its internal power (1-D over its transition) and the timing
    checks it is the constrained pin of (charz.sequential.ConstraintTiming)."""
    sq = plan["sequential"]
    out = []
    for ip in (g for g in res.input_power if g.pin == pin):
        out.append(f"{p}  internal_power () {{")
        for q, tab in (("rise_power", "rise_energy"), ("fall_power", "fall_energy")):
            if tab in ip.tables:
                out.append(_table_1d(q, sq["input_power_template"], ip.index_1, ip.tables[tab][0], pad).rstrip("\n"))
        out.append(f"{p}  }}")
    for c in (c for c in res.constraints if c.pin == pin):
        out += [f"{p}  timing () {{", f'{p}    related_pin : "{c.related_pin}";']
        if c.related_output_pin:
            out.append(f'{p}    related_output_pin : "{c.related_output_pin}";')
        out.append(f'{p}    timing_type : "{c.timing_type}";')
        for q in (q for q in ("rise_constraint", "fall_constraint") if q in c.tables):
            if c.index_2 is None:
                out.append(_table_1d(q, sq["pulse_template"], c.index_1, c.tables[q][0], pad).rstrip("\n"))
            else:
                out.append(_table(q, sq["constraint_template"], c.index_1, c.index_2, c.tables[q], pad).rstrip("\n"))
        out.append(f"{p}  }}")
    return out


def _text(v):
    return v.value if hasattr(v, "value") else v


def read_liberty(path, text=None):
    """Liberty file (or its `text`, when given) -> plain dict (liberty-parser underneath), every
    group kept:

    {"name", "attributes": {...}, "cells": {cell: {"area", "leakage": {when: nW},
     "cell_leakage_power", "pg_pins": {name: pg_type}, "pins": {pin: {"direction",
     "function", "capacitance", "rise_capacitance", "fall_capacitance", "max_transition",
     "max_capacitance",
     "clock": "true" | "false" (inputs that state it),
     "timing": [{"related_pin", "sense", "timing_type", "when", "sdf_cond", "related_output_pin",
                 table: {"index_1", "index_2", "values"}, ...}, ...],
     "internal_power": [{"related_pin", "when", "rise_power", "fall_power"}, ...]}},
     "ff": {"state": [IQ, IQ_N], "clocked_on", "next_state", "clear", "preset",
            "clear_preset_var1", "clear_preset_var2"} (sequential cells; absent keys: absent)}}}
    in file order; absent attributes are None (a pin's attributes: absent keys). Tables are
    lists of lists (values[slew][load]); a 1-D table has index_2 None and one row. Timing tables:
    cell_rise, cell_fall, rise_transition, fall_transition and, for timing checks (setup_rising,
    hold_rising, recovery_rising, removal_rising, min_pulse_width), rise_constraint and
    fall_constraint (index_1 the related pin's transition, index_2 the constrained pin's).
    Every entry of the file, each once, for comparing two files: liberty_entries().
    """
    from liberty.parser import parse_liberty
    lib = parse_liberty(Path(path).read_text() if text is None else text)

    def tables(group, names):
        d = {}
        for name in names:
            for g in group.get_groups(name):
                # a 1-D table (the kit hs library's input-pin power) has no index_2: None
                i2 = g.get_array("index_2") if g["index_2"] is not None else None
                # a scalar table (the kit's "scalar" template) has no index_1 either: None
                i1 = g.get_array("index_1") if g["index_1"] is not None else None
                d[name] = {"index_1": [float(x) for x in i1[0]] if i1 is not None else None,
                           "index_2": [float(x) for x in i2[0]] if i2 is not None else None,
                           "values": [[float(x) for x in row] for row in g.get_array("values")]}
        return d

    def attr(group, name):
        v = group[name]
        return None if v is None else _text(v)

    out = {"name": _text(lib.args[0]),
           "attributes": {a.name: _text(a.value) for a in lib.attributes}, "cells": {}}
    for cell in lib.get_groups("cell"):
        c = {"area": float(cell["area"]), "cell_leakage_power": float(cell["cell_leakage_power"] or 0),
             "leakage": {}, "pg_pins": {}, "pins": {}}
        for lp in cell.get_groups("leakage_power"):
            c["leakage"][_text(lp["when"])] = float(lp["value"])
        for pg in cell.get_groups("pg_pin"):
            c["pg_pins"][_text(pg.args[0])] = _text(pg["pg_type"])
        for ff in cell.get_groups("ff"):
            c["ff"] = {"state": [_text(a) for a in ff.args]}
            for key in ("clocked_on", "next_state", "clear", "preset", "clear_preset_var1", "clear_preset_var2"):
                if ff[key] is not None:
                    c["ff"][key] = _text(ff[key])
        for pin in cell.get_groups("pin"):
            d = {"direction": _text(pin["direction"]), "timing": [], "internal_power": []}
            if pin["function"] is not None:
                d["function"] = _text(pin["function"])
            if pin["clock"] is not None:
                d["clock"] = str(_text(pin["clock"])).lower()
            for cap in ("capacitance", "rise_capacitance", "fall_capacitance", "max_transition", "max_capacitance"):
                if pin[cap] is not None:
                    d[cap] = float(pin[cap])
            for t in pin.get_groups("timing"):
                d["timing"].append({"related_pin": attr(t, "related_pin"), "sense": attr(t, "timing_sense"),
                                    "timing_type": attr(t, "timing_type"), "when": attr(t, "when"),
                                    "sdf_cond": attr(t, "sdf_cond"), "related_output_pin": attr(t, "related_output_pin"),
                                    **tables(t, ("cell_rise", "cell_fall", "rise_transition", "fall_transition",
                                                 "rise_constraint", "fall_constraint"))})
            for ip in pin.get_groups("internal_power"):
                d["internal_power"].append({"related_pin": attr(ip, "related_pin"), "when": attr(ip, "when"),
                                            **tables(ip, ("rise_power", "fall_power"))})
            c["pins"][_text(pin.args[0])] = d
        out["cells"][_text(cell.args[0])] = c
    return out


def _value(v):
    """A parsed attribute value as plain data: numbers as float, strings as str (quoted or not),
    a list of comma-separated numbers (index, values) as lists of floats, other lists item by item."""
    v = _text(v)
    if isinstance(v, bool):
        return str(v).lower()
    if isinstance(v, (int, float)):
        return float(v)
    if isinstance(v, list):
        items = [_text(x) for x in v]
        if items and all(isinstance(x, str) and _NUMBERS.fullmatch(x) for x in items):
            return [[float(x) for x in s.split(",")] for s in items]
        return [_value(x) for x in items]
    return str(v)


_NUMBERS = re.compile(r"\s*-?[\d.]+(?:[eE][-+]?\d+)?(?:\s*,\s*-?[\d.]+(?:[eE][-+]?\d+)?)*\s*")
# An unnamed group (timing (), internal_power (), leakage_power ()) is told from its siblings by
# these attributes, in this order; a group with none of them (or a repeat) by its position.
GROUP_IDENTITY = ("related_pin", "related_pg_pin", "timing_sense", "timing_type", "when", "sdf_cond")


def liberty_entries(path):
    """Every entry of a Liberty file, each under a unique key, for comparing two files entry by
    entry (committed vs regenerated, R9):

    {"groups": {group path: 1}, "attributes": {group path + (name,): value},
     "comments": [text, ...], "statements": number of attribute statements in the file,
     "group_count": number of groups in the file}

    A group path is a tuple of segments from the library down: `cell("dorow_inv_1")`, `pin("Y")`,
    `timing(related_pin=A, timing_sense=negative_unate, timing_type=combinational)`,
    `cell_rise("del_1_7_7")`. A complex attribute that repeats in a group (voltage_map) is keyed by
    its first argument: `voltage_map("VGND")`. Values as _value gives them. Raises if two entries
    would share a key (nothing is dropped: statements == len(attributes))."""
    from liberty.parser import parse_liberty
    text = Path(path).read_text()
    lib = parse_liberty(text)
    groups, attrs = {}, {}

    def segment(g, siblings):
        if g.args:
            return f'{g.group_name}({", ".join(chr(34) + str(_text(a)) + chr(34) for a in g.args)})'
        ident = ", ".join(f"{k}={_text(g[k])}" for k in GROUP_IDENTITY if g[k] is not None)
        seg = f"{g.group_name}({ident})"
        n = siblings.count(seg)
        siblings.append(seg)
        return seg if n == 0 else f"{seg}#{n + 1}"

    def walk(g, gpath):
        if gpath in groups:
            raise ValueError(f"{path}: group {' / '.join(gpath)} twice")
        groups[gpath] = 1
        names = [a.name for a in g.attributes]
        for a in g.attributes:
            name = a.name
            if names.count(name) > 1:
                first = a.value[0] if isinstance(a.value, list) and a.value else a.value
                name = f'{name}("{_text(first)}")'
            key = gpath + (name,)
            if key in attrs:
                raise ValueError(f"{path}: entry {' / '.join(key)} twice")
            attrs[key] = _value(a.value)
        siblings = []
        for sub in g.groups:
            walk(sub, gpath + (segment(sub, siblings),))

    walk(lib, (f'library("{_text(lib.args[0])}")',))
    comments = [c.strip() for c in re.findall(r"/\*(.*?)\*/", text, re.S)]
    bare = re.sub(r"/\*.*?\*/", "", text, flags=re.S)
    bare = re.sub(r'"[^"]*"', '""', bare)
    return {"groups": groups, "attributes": attrs, "comments": comments,
            "statements": bare.count(";"), "group_count": bare.count("{")}
