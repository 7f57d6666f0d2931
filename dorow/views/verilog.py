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


def _module(cell, lib, plan):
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
