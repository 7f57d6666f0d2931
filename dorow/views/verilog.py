"""Verilog view: one module per cell, functional body, specify delays read from the Liberty.

Each (input => output) = (rise, fall) delay is the Liberty cell_rise / cell_fall table
interpolated bilinearly at the plan's nominal point (nominal.input_transition_ns,
nominal.output_load_pf), in ns, rounded to the 1 ps time precision.
Supply pins are ports under `USE_POWER_PINS` (as in the kit's models), else supply nets.
"""
from ..charz import interpolate
from ..functional import load_plan, parse_function, to_verilog
from .liberty import read_liberty

SUPPLIES = (("VPWR", "supply1"), ("VGND", "supply0"), ("VPB", "supply1"), ("VNB", "supply0"))


def specify_delays(lib, cell_name, plan=None):
    """{(input, output): (rise_ns, fall_ns)} at the nominal point, from a read_liberty dict."""
    nominal = (plan or load_plan())["nominal"]
    s, c = nominal["input_transition_ns"], nominal["output_load_pf"]
    out = {}
    for pin, d in lib["cells"][cell_name]["pins"].items():
        for rel, t in d.get("timing", {}).items():
            rise, fall = (interpolate(t[q]["index_1"], t[q]["index_2"], t[q]["values"], s, c)
                          for q in ("cell_rise", "cell_fall"))
            out[(rel, pin)] = (round(rise, 3), round(fall, 3))
    return out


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
    for pin, func in cell.outputs.items():
        lines.append(f"  assign {pin} = {to_verilog(parse_function(func))};")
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
