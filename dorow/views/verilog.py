"""Verilog view: one module per cell, functional body, specify delays read from the Liberty.

Each (input => output) = (rise, fall) delay is the Liberty cell_rise / cell_fall table
interpolated bilinearly at the plan's nominal point (nominal.input_transition_ns,
nominal.output_load_pf), in ns, rounded to the 1 ps time precision; where the Liberty has
a timing group per sense (an XOR), each edge takes the worse of the two groups. Paths are
unconditional: the Liberty carries no `when`/`sdf_cond`, and a complementary pair switches in
one time step, so a state-dependent path would be picked by event order, not by state.
A cell with complementary inputs (cells.yaml `complements`) drives every output to 1'bx
while a pair is not complementary (the circuit then shorts B to B_N through its pass devices).
Supply pins are ports under `USE_POWER_PINS` (as in the kit's models), else supply nets.
"""
from ..charz import interpolate
from ..functional import load_plan, parse_function, to_verilog
from .liberty import read_liberty

SUPPLIES = (("VPWR", "supply1"), ("VGND", "supply0"), ("VPB", "supply1"), ("VNB", "supply0"))


def specify_delays(lib, cell_name, plan=None):
    """{(input, output): (rise_ns, fall_ns)} at the nominal point, from a read_liberty dict;
    the worst over the timing groups of each (input, output) per edge."""
    nominal = (plan or load_plan())["nominal"]
    s, c = nominal["input_transition_ns"], nominal["output_load_pf"]
    out = {}
    for pin, d in lib["cells"][cell_name]["pins"].items():
        for t in d.get("timing", []):
            rise, fall = (interpolate(t[q]["index_1"], t[q]["index_2"], t[q]["values"], s, c)
                          for q in ("cell_rise", "cell_fall"))
            key = (t["related_pin"], pin)
            r0, f0 = out.get(key, (rise, fall))
            out[key] = (max(r0, rise), max(f0, fall))
    return {k: (round(r, 3), round(f, 3)) for k, (r, f) in out.items()}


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
        for (rel, pin), (rise, fall) in sorted(delays.items()):
            lines.append(f"    ({rel} => {pin}) = ({rise:.3f}, {fall:.3f});")
        lines.append("  endspecify")
    lines += ["endmodule", "`endcelldefine"]
    return lines
