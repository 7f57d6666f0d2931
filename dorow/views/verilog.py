"""Verilog view: one module per cell, functional body, specify delays read from the Liberty.

Each (input => output) = (rise, fall) delay is the Liberty cell_rise / cell_fall table
interpolated bilinearly at the plan's nominal point (nominal.input_transition_ns,
nominal.output_load_pf), in ns, rounded to the 1 ps time precision; one path per Liberty timing
group's (related pin, output, when), each edge the worse of the groups that share them. Where
the Liberty has `when` / `sdf_cond` the path is conditional, `if (<sdf_cond>) (A => X) = ...;`,
with the group's sdf_cond as the condition (the SDF COND a back-annotation would name): a state-
dependent arc of a differential cell is conditioned on the other pair, which is stable while its
own pair switches, so the path a simulator picks is the one the Liberty describes.
A cell with complementary inputs (cells.yaml `complements`) drives every output to 1'bx
while a pair is not complementary (the circuit then shorts B to B_N through its pass devices).
Supply pins are ports under `USE_POWER_PINS` (as in the kit's models), else supply nets.

A sequential cell (cells.yaml kind seq) gets a behavioural body from its row's ff group (clear,
preset, clear_preset_var1/2, clocked_on, next_state; seq_body) and a specify block from the
Liberty's sequential groups (seq_paths, seq_checks): edge paths from rising_edge / falling_edge,
level paths from clear / preset, and the timing checks $setuphold, $recrem and $width from the
constraint tables at the nominal transition on both pins, each with the notifier.
"""
from ..charz import interpolate
from ..functional import load_plan, parse_function, to_verilog
from .liberty import read_liberty

SUPPLIES = (("VPWR", "supply1"), ("VGND", "supply0"), ("VPB", "supply1"), ("VNB", "supply0"))


def specify_delays(lib, cell_name, plan=None):
    """{(input, output, condition): (rise_ns, fall_ns)} at the nominal point, from a read_liberty
    dict; condition is the timing group's sdf_cond (None: unconditional); per key the worst over
    its timing groups (both senses of an unconditional XOR arc) per edge."""
    nominal = (plan or load_plan())["nominal"]
    s, c = nominal["input_transition_ns"], nominal["output_load_pf"]
    out = {}
    for pin, d in lib["cells"][cell_name]["pins"].items():
        for t in d.get("timing", []):
            if t.get("when") and not t.get("sdf_cond"):
                raise ValueError(f"{cell_name} {t['related_pin']} -> {pin} when {t['when']}: no sdf_cond for the "
                                 f"Verilog path condition")
            rise, fall = (interpolate(t[q]["index_1"], t[q]["index_2"], t[q]["values"], s, c)
                          for q in ("cell_rise", "cell_fall"))
            key = (t["related_pin"], pin, t.get("sdf_cond") if t.get("when") else None)
            r0, f0 = out.get(key, (rise, fall))
            out[key] = (max(r0, rise), max(f0, fall))
    return {k: (round(r, 3), round(f, 3)) for k, (r, f) in out.items()}


def specify_line(rel, pin, cond, rise, fall):
    """One module path: `(A => X) = (r, f);`, conditional `if (cond) (A => X) = (r, f);`."""
    path = f"({rel} => {pin}) = ({rise:.3f}, {fall:.3f});"
    return f"if ({cond}) {path}" if cond else path


def complementary_guard(cell):
    """`(A ^ A_N) & (B ^ B_N)`: 1 while every pair is complementary, x if a pin is x/z ('' if none)."""
    return " & ".join(f"({q} ^ {p})" for p, q in cell.complements.items())


def write_verilog(library_name, cells, liberty_path, plan=None):
    lib = read_liberty(liberty_path)
    if lib["name"] != library_name:
        raise ValueError(f"{liberty_path} holds library {lib['name']!r}, not {library_name!r}")
    out = [f"// {library_name}: dorow cell models; specify delays from {liberty_path.name if hasattr(liberty_path, 'name') else liberty_path}",
           "// (cell_rise, cell_fall interpolated at the characterization plan's nominal slew and load)",
           "`timescale 1ns/1ps", ""]
    for cell in cells:
        out += _module(cell, lib, plan) + [""]
    return "\n".join(out)


def _module_head(cell):
    """`celldefine, the port list (supplies under USE_POWER_PINS, as the kit's models) and the
    port declarations."""
    signals = [*cell.inputs, *cell.outputs]
    supplies = [n for n, _ in SUPPLIES]
    lines = ["`celldefine", f"module {cell.name} ("]
    if signals:
        lines.append(",\n".join(f"    {p}" for p in signals))
    lines += ["`ifdef USE_POWER_PINS", ("   ," if signals else "    ") + ", ".join(supplies)]
    lines += ["`endif", ");"]
    lines += [f"  input {p};" for p in cell.inputs] + [f"  output {p};" for p in cell.outputs]
    lines.append("`ifdef USE_POWER_PINS")
    lines += [f"  inout {n};" for n in supplies]
    lines.append("`else")
    lines += [f"  {kind} {n};" for n, kind in SUPPLIES]
    lines.append("`endif")
    return lines


def _module(cell, lib, plan):
    if cell.is_sequential:
        return _seq_module(cell, lib, plan)
    lines = _module_head(cell)
    guard = complementary_guard(cell)
    if guard:
        lines.append("  // complementary pairs: an output is x while a pair is not complementary")
    for pin, func in cell.outputs.items():
        expr = to_verilog(parse_function(func))
        lines.append(f"  assign {pin} = ({guard}) ? {expr} : 1'bx;" if guard else f"  assign {pin} = {expr};")
    if cell.outputs:
        if cell.name not in lib["cells"]:
            raise KeyError(f"{cell.name} not in the Liberty file")
        delays = specify_delays(lib, cell.name, plan)
        lines.append("  specify")
        for (rel, pin, cond), (rise, fall) in sorted(delays.items(), key=lambda kv: (kv[0][0], kv[0][1], kv[0][2] or "")):
            lines.append(f"    {specify_line(rel, pin, cond, rise, fall)}")
        lines.append("  endspecify")
    lines += ["endmodule", "`endcelldefine"]
    return lines


# ---- sequential cells ----------------------------------------------------------------------
# Liberty clear_preset_var (the state while clear and preset are both active) as Verilog: L, H,
# X, N (no change). T (toggle) has no level to force.
PRESET_VAR = {"L": "1'b0", "H": "1'b1", "X": "1'bx", "N": None}
EDGE = {"rising": "posedge", "falling": "negedge"}
UNATE = {"positive_unate": "+", "negative_unate": "-"}


def _at_nominal(table, x, y=None):
    """A Liberty table (read_liberty form) at x (index_1) and y (index_2): bilinear on a 2-D
    table, linear on a 1-D one (index_2 None), the value of a scalar (index_1 None)."""
    if table["index_1"] is None:
        return table["values"][0][0]
    if table["index_2"] is None:
        row = table["values"][0]
        return interpolate(table["index_1"], [0.0, 1.0], [[v, v] for v in row], x, 0.0)
    return interpolate(table["index_1"], table["index_2"], table["values"], x, y)


def ff_roles(cell):
    """{"clock": (pin, edge), "data": next_state Verilog expression, "clear" / "preset": Verilog
    expression true while active (absent: none), "var1", "var2", "state": (IQ, IQ_N)} from the
    cell table's ff group. The clock must be a pin or its inverse (edge posedge / negedge)."""
    ff = cell.ff
    tree = parse_function(ff["clocked_on"])
    if tree[0] == "var":
        clock = (tree[1], "posedge")
    elif tree[0] == "not" and tree[1][0] == "var":
        clock = (tree[1][1], "negedge")
    else:
        raise ValueError(f"{cell.name}: ff clocked_on {ff['clocked_on']!r} is not a pin or its inverse")
    out = {"clock": clock, "data": to_verilog(parse_function(ff["next_state"])), "state": tuple(ff["state"])}
    for key in ("clear", "preset"):
        if ff.get(key):
            out[key] = to_verilog(parse_function(ff[key]))
    for key in ("clear_preset_var1", "clear_preset_var2"):
        v = ff.get(key, "X")
        if v not in PRESET_VAR:
            raise ValueError(f"{cell.name}: ff {key} {v!r} is none of {sorted(PRESET_VAR)}")
        out[key[-4:]] = v
    return out


def seq_body(cell):
    """The behavioural body of a sequential cell: state regs IQ, IQ_N; clear forces IQ = 0 and
    preset IQ = 1 while active, both active give clear_preset_var1/2; a level-sensitive block, so
    when one lets go while the other is still active the other takes effect at once; the clock
    edge loads next_state only while neither is active. The notifier of the timing checks drives
    the state to x (a simulator that applies the checks; Icarus parses and ignores them)."""
    r = ff_roles(cell)
    iq, iqn = r["state"]
    clk, edge = r["clock"]
    idle = " && ".join(f"!({r[k]})" for k in ("clear", "preset") if k in r)
    lines = [f"  reg {iq}, {iqn};", "  reg notifier;",
             f"  always @({edge} {clk})"]
    load = f"begin {iq} <= {r['data']}; {iqn} <= !({r['data']}); end"
    lines.append(f"    if ({idle}) {load}" if idle else f"    {load}")
    forced = []
    if "clear" in r and "preset" in r:
        both = [f"{q} <= {PRESET_VAR[r[v]]};" for q, v in ((iq, "var1"), (iqn, "var2")) if PRESET_VAR[r[v]]]
        forced.append((f"({r['clear']}) && ({r['preset']})", " ".join(both) or ";"))
    if "clear" in r:
        forced.append((r["clear"], f"{iq} <= 1'b0; {iqn} <= 1'b1;"))
    if "preset" in r:
        forced.append((r["preset"], f"{iq} <= 1'b1; {iqn} <= 1'b0;"))
    if forced:
        sens = " or ".join(sorted({p for k in ("clear", "preset") if k in r for p in _pins(cell.ff[k])}))
        lines.append(f"  always @({sens})")
        for k, (cond, act) in enumerate(forced):
            lines.append(f"    {'if' if k == 0 else 'else if'} ({cond}) begin {act} end")
    lines.append(f"  always @(notifier) begin {iq} <= 1'bx; {iqn} <= 1'bx; end")
    for pin, func in cell.outputs.items():
        lines.append(f"  assign {pin} = {to_verilog(parse_function(func))};")
    return lines


def _pins(expr):
    tree = parse_function(expr)
    out = set()

    def walk(t):
        if t[0] == "var":
            out.add(t[1])
        elif t[0] != "const":
            for x in t[1:]:
                walk(x)
    walk(tree)
    return out


def _output_polarity(cell, pin):
    """"+" if output `pin` is the ff's first state variable, "-" if the second, "" otherwise."""
    tree = parse_function(cell.outputs[pin])
    state = cell.ff["state"]
    return {state[0]: "+", state[1]: "-"}.get(tree[1], "") if tree[0] == "var" else ""


def seq_paths(lib, cell, plan=None):
    """Module paths of a sequential cell, {(related, output, timing_type): (rise, fall)} in ns at
    the plan's nominal point (cell_rise / cell_fall interpolated at nominal.input_transition_ns and
    nominal.output_load_pf), rounded to 1 ps; an edge the Liberty group lacks is None (a clear or
    preset group moves its output one way only). Per key the worst over its groups."""
    nominal = (plan or load_plan())["nominal"]
    s, c = nominal["input_transition_ns"], nominal["output_load_pf"]
    out = {}
    for pin in cell.outputs:
        for t in lib["cells"][cell.name]["pins"][pin].get("timing", []):
            key = (t["related_pin"], pin, t["timing_type"])
            old = out.get(key, (None, None))
            new = tuple(None if q not in t else _at_nominal(t[q], s, c) for q in ("cell_rise", "cell_fall"))
            out[key] = tuple(a if b is None else b if a is None else max(a, b) for a, b in zip(old, new))
    return {k: tuple(None if v is None else round(v, 3) for v in rf) for k, rf in out.items()}


def seq_checks(lib, cell, plan=None, rounded=True):
    """Timing checks of a sequential cell from the Liberty constraint tables, each in ns rounded to
    1 ps: {("setuphold", clock edge, data edge): (setup, hold), ("recrem", release edge, clock edge):
    (recovery, removal), ("width", edge): minimum pulse}. 2-D tables (index_1 the related pin's
    transition, index_2 the constrained pin's) at the plan's nominal.input_transition_ns on both;
    min_pulse_width 1-D over the pin's own transition at the same point (rise_constraint: the high
    pulse, $width(posedge ...); fall_constraint: the low pulse, $width(negedge ...)). An edge of
    the constrained pin: rise_constraint posedge, fall_constraint negedge. rounded False: the
    figures as interpolated (the sequence check's near-edge times)."""
    s = (plan or load_plan())["nominal"]["input_transition_ns"]
    pairs = {"setup": ("setuphold", 0), "hold": ("setuphold", 1), "recovery": ("recrem", 0), "removal": ("recrem", 1)}
    found = {}
    for pin, d in lib["cells"][cell.name]["pins"].items():
        for t in d.get("timing", []):
            kind, _, when = (t["timing_type"] or "").rpartition("_")
            for q, edge in (("rise_constraint", "posedge"), ("fall_constraint", "negedge")):
                if q not in t:
                    continue
                v = _at_nominal(t[q], s, s)
                v = round(v, 3) if rounded else v
                if t["timing_type"] == "min_pulse_width":
                    found[("width", f"{edge} {pin}")] = v
                elif kind in pairs and when in EDGE:
                    check, slot = pairs[kind]
                    # $setuphold(clock, data, ...); $recrem(release, clock, ...): the order Verilog names
                    ref = (f"{EDGE[when]} {t['related_pin']}", f"{edge} {pin}")
                    key = (check, *(ref if check == "setuphold" else ref[::-1]))
                    found.setdefault(key, [None, None])[slot] = v
    for key, v in found.items():
        if isinstance(v, list) and None in v:
            raise ValueError(f"{cell.name}: the Liberty has only one of the {key[0]} pair for {key[1]}, {key[2]}")
    return {k: tuple(v) if isinstance(v, list) else v for k, v in found.items()}


def _delay_text(rise, fall):
    """(r, f) where the Liberty has both edges; one figure (every transition) where it has one."""
    if rise is None or fall is None:
        return f"{rise if fall is None else fall:.3f}"
    return f"({rise:.3f}, {fall:.3f})"


def seq_specify(lib, cell, plan=None):
    """The specify block's lines of a sequential cell (see seq_paths, seq_checks)."""
    r = ff_roles(cell)
    clk, edge = r["clock"]
    lines = []
    for (rel, pin, ttype), (rise, fall) in sorted(seq_paths(lib, cell, plan).items()):
        pol = _output_polarity(cell, pin)
        if ttype in ("rising_edge", "falling_edge"):
            if rel != clk:
                raise ValueError(f"{cell.name}: {ttype} group of {pin} related to {rel}, not the clock {clk}")
            lines.append(f"({EDGE[ttype.split('_')[0]]} {rel} => ({pin} {pol}: {r['data']})) = {_delay_text(rise, fall)};")
        elif ttype in ("clear", "preset"):
            sense = next(t["sense"] for t in lib["cells"][cell.name]["pins"][pin]["timing"]
                         if (t["related_pin"], t["timing_type"]) == (rel, ttype))
            lines.append(f"({rel} {UNATE.get(sense, '')}=> {pin}) = {_delay_text(rise, fall)};")
        else:
            raise ValueError(f"{cell.name}: timing group {ttype} of {pin} has no Verilog path")
    for key, v in sorted(seq_checks(lib, cell, plan).items()):
        if key[0] == "width":
            lines.append(f"$width({key[1]}, {v:.3f}, 0, notifier);")
        else:
            lines.append(f"${key[0]}({key[1]}, {key[2]}, {v[0]:.3f}, {v[1]:.3f}, notifier);")
    return lines


def _seq_module(cell, lib, plan):
    if cell.name not in lib["cells"]:
        raise KeyError(f"{cell.name} not in the Liberty file")
    nom = (plan or load_plan())["nominal"]
    lines = _module_head(cell) + seq_body(cell)
    lines += ["  // specify, ns, rounded to 1 ps: paths = Liberty cell_rise, cell_fall (one figure where the",
              "  // group has one edge) at input transition {0} ns, load {1} pF; timing checks = the".format(
                  nom["input_transition_ns"], nom["output_load_pf"]),
              f"  // constraint tables at transition {nom['input_transition_ns']} ns on the related and the constrained pin:",
              "  // $setuphold setup_rising / hold_rising, $recrem recovery_rising / removal_rising, $width",
              "  // min_pulse_width (posedge: high pulse, negedge: low pulse). Icarus parses the timing checks",
              "  // and ignores them (warning \"Timing checks are not supported\"); notifier then never moves.",
              "  specify"]
    lines += [f"    {line}" for line in seq_specify(lib, cell, plan)]
    lines += ["  endspecify", "endmodule", "`endcelldefine"]
    return lines
