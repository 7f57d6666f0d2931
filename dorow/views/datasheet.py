"""One-page datasheet per cell and template: function, pins, area, sign-off, timing and
energy at stated points, beside the kit's own cell (R4, R5.2). A sequential cell gets its
clear / preset priority, clock-to-output delays, timing checks, pin capacitances and leakage
per corner, and its sequence check's result, in place of the combinational tables."""
from ..charz import interpolate
from ..functional import load_plan, parse_function
from ..kitref import kit_area, kit_cell
from ..paths import CI_CORNERS
from .liberty import liberty_filename, plan_notes, read_liberty

COMPARE_SLEW_NS = 0.05            # the kit reference figures' input slew (RECIPES)
COMPARE_LOADS_PF = (0.005, 0.020)  # 5 fF and 20 fF


def _at(table, slew, load):
    return interpolate(table["index_1"], table["index_2"], table["values"], slew, load)


def figures(cell_data, slew=COMPARE_SLEW_NS, loads=COMPARE_LOADS_PF):
    """Worst propagation delay (ns) per load over every timing group, internal energy per
    cycle (pJ) at the first load (the largest over the output pins' internal_power groups), pin
    capacitances (pF), leakage (nW), area (um2) of one Liberty cell (read_liberty form)."""
    out = {"area": cell_data["area"], "leakage_nw": cell_data["cell_leakage_power"], "tpd": {}, "energy": None,
           "caps": {}}
    for name, pin in cell_data["pins"].items():
        if pin["direction"] == "input":
            out["caps"][name] = pin.get("capacitance")
        for t in pin.get("timing", []):
            if "cell_rise" not in t and "cell_fall" not in t:   # a timing check (setup, width ...)
                continue
            for load in loads:
                worst = max(_at(t[k], slew, load) for k in ("cell_rise", "cell_fall") if k in t)
                out["tpd"][load] = max(out["tpd"].get(load, 0.0), worst)
        # energy per output transition: output pins only (the kit's hs input-pin power is a
        # 1-D, load-independent table)
        for p in pin.get("internal_power", []) if pin["direction"] == "output" else []:
            if "rise_power" in p and "fall_power" in p:
                e = _at(p["rise_power"], slew, loads[0]) + _at(p["fall_power"], slew, loads[0])
                out["energy"] = e if out["energy"] is None else max(out["energy"], e)
    return out


LEAKAGE_LIMIT_TOPICS = ("leakage", "limits")   # method notes every logic cell's datasheet states


def _inputs_section(cell, plan):
    """How the characterization drove a differential cell's inputs (the plan's method notes)."""
    lines = ["## How the inputs were driven", ""]
    for pin, partner in cell.complements.items():
        lines.append(f"- {pin} is always the inverse of {partner}: the two switch together, same slew, "
                     "opposite ways; only states in which every pair is complementary are applied")
    if cell.diffusion_inputs:
        lines.append(f"- {', '.join(cell.diffusion_inputs)} drive pass-device diffusions: their capacitance is what "
                     "a driver delivers, including the load it charges through the pass device")
    lines += [f"- {note}" for note in plan_notes(plan) if note.split(":", 1)[0] not in LEAKAGE_LIMIT_TOPICS]
    return lines + [""]


def _leakage_limits_section(cell, libs, plan):
    """Leakage per valid state and each pin's limits per corner, as the Liberty files hold them,
    with how they were found (the plan's leakage and limits notes)."""
    lines = ["## Leakage and limits (each corner's Liberty)", ""]
    lines += [f"- {note}" for note in plan_notes(plan, LEAKAGE_LIMIT_TOPICS)]
    lines += ["", "| corner | state | leakage pW |", "|---|---|---|"]
    for corner, d in sorted(libs.items()):
        lines += [f"| {corner} | {when} | {nw * 1e3:.3f} |" for when, nw in d["leakage"].items()]
    lines += ["", "| corner | pin | direction | max_transition ns | max_capacitance fF |", "|---|---|---|---|---|"]
    for corner, d in sorted(libs.items()):
        for name, pin in d["pins"].items():
            cap = f"{pin['max_capacitance'] * 1e3:.3f}" if "max_capacitance" in pin else ""
            lines.append(f"| {corner} | {name} | {pin['direction']} | {pin.get('max_transition', float('nan')):.3f} | {cap} |")
    return lines + [""]


def _levels_section(functions, what="every valid input state"):
    """Worst output levels of the function check per corner against the swing limit (R8)."""
    lines = [f"## Output levels (function check on the extracted netlist, {what})", "",
             "| corner | lowest high V | below VDD mV | highest low V | above 0 mV | limit mV | verdict |",
             "|---|---|---|---|---|---|---|"]
    for corner, r in sorted(functions.items()):
        lines.append(f"| {corner} | {r.lowest_high_v:.4f} | {(r.vdd - r.lowest_high_v) * 1e3:.1f} | "
                     f"{r.highest_low_v:.4f} | {r.highest_low_v * 1e3:.1f} | {r.swing_limit_v * 1e3:.1f} | "
                     f"{'pass' if r.passed else 'FAIL'} |")
    return lines + [""]


def priority_text(cell):
    """The ff group's behaviour in words, from the cell table's ff row (clear, preset,
    clear_preset_var1/2, clocked_on, next_state) and the outputs naming its state variables."""
    ff = cell.ff
    iq, iqn = ff["state"]
    outs = {f: o for o, f in cell.outputs.items()}

    def state(v1, v2):
        return ", ".join(f"{outs[q]} = {v}" for q, v in ((iq, v1), (iqn, v2)) if q in outs)
    level = {"L": 0, "H": 1, "X": "x", "N": "unchanged"}

    def active(key):        # "!RESET_B" -> "RESET_B low"
        tree = parse_function(ff[key])
        if tree[0] == "var":
            return f"{tree[1]} high"
        if tree[0] == "not" and tree[1][0] == "var":
            return f"{tree[1][1]} low"
        return ff[key]
    parts = []
    if ff.get("clear"):
        parts.append(f"{active('clear')} (clear) forces {state(0, 1)}")
    if ff.get("preset"):
        parts.append(f"{active('preset')} (preset) forces {state(1, 0)}" + (" while clear is inactive" if ff.get("clear") else ""))
    if ff.get("clear") and ff.get("preset"):
        v1, v2 = (level.get(ff.get(k, "X"), ff.get(k)) for k in ("clear_preset_var1", "clear_preset_var2"))
        won = " (clear wins)" if (v1, v2) == (0, 1) else " (preset wins)" if (v1, v2) == (1, 0) else ""
        parts.append(f"both active: {state(v1, v2)}{won}; when one lets go while the other is active, the other "
                     "takes effect at once")
    parts.append(f"otherwise {outs.get(iq, iq)} takes {ff['next_state']} at the rising edge of {ff['clocked_on']}"
                 if not ff["clocked_on"].startswith("!") else
                 f"otherwise {outs.get(iq, iq)} takes {ff['next_state']} at the falling edge of {ff['clocked_on'][1:]}")
    return "; ".join(parts) + "."


def _nominal_at(table, slew, other):
    """A Liberty table at (slew, other) on a 2-D table, at slew on a 1-D one."""
    if table["index_2"] is None:
        row = table["values"][0]
        return interpolate(table["index_1"], [0.0, 1.0], [[v, v] for v in row], slew, 0.0)
    return interpolate(table["index_1"], table["index_2"], table["values"], slew, other)


def sequential_figures(cell_data, plan):
    """{figure: (unit, [values])} of one sequential Liberty cell at the plan's nominal point, in
    file order: each edge and clear / preset delay (rise / fall), setup, hold, recovery, removal
    (per edge of the constrained pin), min pulse widths (high / low) in ps; the input
    capacitances (fF); leakage mean / min / max over the states (pW)."""
    nom = plan["nominal"]
    slew, load = nom["input_transition_ns"], nom["output_load_pf"]
    out = {}

    def put(name, unit, word, v):
        out.setdefault(f"{name}, {word}", (unit, []))
        out[f"{name}, {word}"][1].append(v)
    pins = cell_data["pins"]
    for name, pin in pins.items():
        for t in pin.get("timing", []):
            if t["timing_type"] in ("rising_edge", "falling_edge", "clear", "preset"):
                words = [w for q, w in (("cell_rise", "rise"), ("cell_fall", "fall")) if q in t]
                for q in ("cell_rise", "cell_fall"):
                    if q in t:
                        put(f"{t['related_pin']} -> {name} ({t['timing_type']})", "ps", " / ".join(words),
                            _nominal_at(t[q], slew, load) * 1e3)
    for name, pin in pins.items():
        for t in pin.get("timing", []):
            kind = (t["timing_type"] or "").rsplit("_", 1)[0]
            qs = [q for q in ("rise_constraint", "fall_constraint") if q in t]
            for q in qs:
                v = _nominal_at(t[q], slew, slew) * 1e3
                if t["timing_type"] == "min_pulse_width":
                    put(f"min pulse {name}", "ps", " / ".join("high" if x.startswith("rise") else "low" for x in qs), v)
                elif kind in ("setup", "hold", "recovery", "removal"):
                    put(f"{kind} {name} to {t['related_pin']}", "ps",
                        f"{name} " + " / ".join(x.split("_")[0] for x in qs), v)
    ins = [(n, p["capacitance"]) for n, p in pins.items() if p["direction"] == "input" and "capacitance" in p]
    if ins:
        out[f"capacitance {', '.join(n for n, _ in ins)}"] = ("fF", [c * 1e3 for _, c in ins])
    leak = list(cell_data["leakage"].values())
    if leak:
        out["leakage over the states, mean / min / max"] = ("pW", [cell_data["cell_leakage_power"] * 1e3,
                                                                    min(leak) * 1e3, max(leak) * 1e3])
    return out


def _sequential_section(cell, libs, plan, functions):
    """The sequential figures per corner (Liberty at the nominal point) and the sequence check."""
    nom = plan["nominal"]
    corners = sorted(libs)
    figs = {c: sequential_figures(libs[c], plan) for c in corners}
    names = list(dict.fromkeys(f for c in corners for f in figs[c]))
    lines = [f"## Sequential figures (each corner's Liberty; delays at {nom['input_transition_ns'] * 1e3:.0f} ps input "
             f"transition and {nom['output_load_pf'] * 1e3:.0f} fF, timing checks at {nom['input_transition_ns'] * 1e3:.0f} ps "
             "on both pins)", "", "| figure | " + " | ".join(corners) + " |", "|---|" + "---|" * len(corners)]
    for f in names:
        unit = next(figs[c][f][0] for c in corners if f in figs[c])
        lines.append(f"| {f} {unit} | " + " | ".join(" / ".join(f"{v:.1f}" for v in figs[c][f][1]) if f in figs[c] else ""
                                                     for c in corners) + " |")
    lines.append("")
    for corner, r in sorted((functions or {}).items()):
        lines.append(f"- sequence check {corner}: {len(r.rows)} steps on the extracted netlist against the Verilog "
                     f"model, {'pass' if r.passed else 'FAIL'}" + (f" ({len(r.problems)} problems)" if r.problems else ""))
    if functions:
        lines += ["- its near-edge steps sit at the Liberty's setup, hold, recovery or removal + margin from the clock "
                  "edge, its pulses at min_pulse_width + margin; each must do its work", ""]
    return lines


def render(tpl_name, cell, lib_dir, phys, retarget_info, functions=None, extra=None):
    """functions: {corner: FunctionResult} of this cell; extra: markdown lines added at the end
    (the benches' section of a central cell)."""
    plan = load_plan()
    libs = {c: read_liberty(lib_dir / liberty_filename(tpl_name, c))["cells"][cell.name] for c in CI_CORNERS
            if (lib_dir / liberty_filename(tpl_name, c)).is_file()}
    family = "hd" if tpl_name.startswith("hd") else "hs"
    kit_name = cell.area_kit_hd if family == "hd" else cell.area_kit_hs
    ours = {c: figures(d) for c, d in libs.items()}
    kit = figures(kit_cell(family, kit_name)) if kit_name and cell.is_combinational else None
    tt = ours.get("tt_025C_1v80")
    lines = [f"# {cell.name} ({tpl_name})", "", cell.description, ""]
    if cell.is_sequential:
        lines += ["Function: " + priority_text(cell), ""]
    elif cell.outputs:
        lines += ["Function: " + ", ".join(f"{o} = {f}" for o, f in cell.outputs.items()), ""]
    lines += ["| pin | direction | capacitance tt (pF) |", "|---|---|---|"]
    for name in cell.inputs:
        lines.append(f"| {name} | input | {tt['caps'].get(name, 0):.5f} |" if tt else f"| {name} | input | |")
    for name in cell.outputs:
        lines.append(f"| {name} | output | |")
    lines += ["| VPWR, VGND | power, ground (met1 rails) | |", "| VPB, VNB | n-well, p-substrate | |", ""]
    p = phys or {}
    lines += ["## Sign-off", "",
              f"- Magic DRC (full) errors, alone / tapped / array: {p.get('drc_magic')}",
              f"- KLayout kit deck items, alone / tapped / array: {p.get('drc_klayout')}",
              f"- netgen LVS against cells/cdl/{cell.name}.cdl: {'match' if p.get('lvs_match') else 'MISMATCH'}"]
    if retarget_info is not None:
        lines.append(f"- retargeted from hd272: {retarget_info.src_sites} -> {retarget_info.sites} sites "
                     f"(CP-SAT minimum; z3 at one site less: {retarget_info.z3})")
    lines.append("")
    if cell.complements or cell.diffusion_inputs:
        lines += _inputs_section(cell, plan)
    if cell.is_sequential:
        if libs:
            lines += _sequential_section(cell, libs, plan, functions)
        if functions:
            lines += _levels_section(functions, "every step of the sequence")
    elif functions:
        lines += _levels_section(functions)
    if cell.has_logic and libs and not cell.is_sequential:
        lines += _leakage_limits_section(cell, libs, plan)
    if tt and cell.has_logic and not cell.is_sequential:
        slew_ps = COMPARE_SLEW_NS * 1000
        lines += [f"## Beside the kit (Liberty figures, {slew_ps:.0f} ps input slew)", "",
                  f"| | area um2 | worst tpd @{COMPARE_LOADS_PF[0] * 1000:.0f} fF ps | @{COMPARE_LOADS_PF[1] * 1000:.0f} fF ps "
                  f"| internal energy/cycle @{COMPARE_LOADS_PF[0] * 1000:.0f} fF fJ | leakage nW |", "|---|---|---|---|---|---|"]
        for label, f in [(f"{cell.name} tt", tt)] + [(f"{cell.name} ss", ours[c]) for c in ours if c != "tt_025C_1v80"] + \
                        ([(f"kit {kit_name} tt", kit)] if kit else []):
            e = f"{f['energy'] * 1000:.2f}" if f["energy"] is not None else "-"
            lines.append(f"| {label} | {f['area']:.3f} | {f['tpd'][COMPARE_LOADS_PF[0]] * 1000:.1f} | "
                         f"{f['tpd'][COMPARE_LOADS_PF[1]] * 1000:.1f} | {e} | {f['leakage_nw']:.4f} |")
        lines += ["", f"Thresholds: delay {plan['thresholds']['input_threshold_pct']}%-{plan['thresholds']['output_threshold_pct']}%, "
                  f"slew {plan['thresholds']['slew_lower_threshold_pct']}-{plan['thresholds']['slew_upper_threshold_pct']}%; "
                  "internal energy excludes the load's C*V^2.", ""]
    elif kit_name:
        area = libs[next(iter(libs))]["area"] if libs else float("nan")
        lines += ["## Beside the kit", "", "| | area um2 |", "|---|---|",
                  f"| {cell.name} | {area:.3f} |", f"| kit {kit_name} (LEF) | {kit_area(family, kit_name):.3f} |", ""]
    lines += list(extra or [])
    return "\n".join(lines)


def write_all(tpl_name, cells, timings, phys, info, lib_dir, functions=None, extras=None):
    """functions: {(cell, corner): FunctionResult}; extras: {cell: markdown lines}."""
    out = lib_dir / "datasheet"
    out.mkdir(parents=True, exist_ok=True)
    for c in cells:
        own = {k: r for (n, k), r in (functions or {}).items() if n == c.name}
        (out / f"{c.name}.md").write_text(render(tpl_name, c, lib_dir, phys.get(c.name), (info or {}).get(c.name),
                                                 own, (extras or {}).get(c.name)))
