"""Function check of sequential cells (R8, R9): one slow transient of a stated event sequence on
the extracted netlist in ngspice, the same events on the Verilog model in Icarus, the outputs
sampled at the end of every step and compared as logic levels, and each against the swing limit
of the rail the cell's ff group names.

The sequence (sequence_steps) covers clear and preset priority (each alone, both active in
either clock phase, one released while the other is still active), clock edges that load 0
and 1, the data pin moving while the clock is high and while it is low with no edge, and the
near-edge cases read from the Liberty (views.verilog.seq_checks at the plan's nominal
transition): clear / preset released recovery + margin before an edge (the edge loads) and
removal + margin after it (the forced value stays), data moved setup + margin before an edge
(loaded) and hold + margin after it (not loaded), and clock, clear and preset pulses of the
Liberty's minimum width + margin (each does its work). Every time is in the plan's
sequence_check section; the result is a FunctionResult (rows with a step name), judged as the
combinational check judges its rows.
"""
import math
from dataclasses import dataclass, field
from pathlib import Path

from .functional import FunctionResult, header, load_plan, parse_function, run_icarus, sampled_outputs
from .views.liberty import read_liberty
from .views.verilog import seq_checks

PS = 1000   # event times are integer picoseconds: Icarus runs at 1 ps, ngspice gets the same times


@dataclass
class SequenceResult(FunctionResult):
    # the Liberty figures the near-edge steps read (ns) and the time each step applied (ns):
    # {name: (liberty_ns, applied_ns)}
    timings: dict = field(default_factory=dict)

    def timing_text(self):
        return "; ".join(f"{k} {v:.3f} ns -> {a:.3f} ns" for k, (v, a) in self.timings.items())


def roles(cell):
    """The pins of a sequential cell's ff group: {"clock": (pin, active edge level 1 for a rising
    edge), "data": pin, "clear": (pin, active level), "preset": (pin, active level), "both":
    (IQ, IQ_N) while clear and preset are both active (clear_preset_var1/2 as 0/1)}. Each
    expression must be a pin or its inverse."""
    ff = cell.ff

    def pin_level(key):
        tree = parse_function(ff[key])
        if tree[0] == "var":
            return tree[1], 1
        if tree[0] == "not" and tree[1][0] == "var":
            return tree[1][1], 0
        raise ValueError(f"{cell.name}: ff {key} {ff[key]!r} is not a pin or its inverse (the sequence check needs one)")
    out = {"clock": pin_level("clocked_on"), "data": pin_level("next_state")}
    if out["data"][1] != 1:
        raise ValueError(f"{cell.name}: ff next_state {ff['next_state']!r}: the sequence check needs a pin")
    out["data"] = out["data"][0]
    for key in ("clear", "preset"):
        if not ff.get(key):
            raise ValueError(f"{cell.name}: the sequence check needs an ff with clear and preset")
        out[key] = pin_level(key)
    levels = {"L": 0, "H": 1}
    both = [ff.get(k) for k in ("clear_preset_var1", "clear_preset_var2")]
    if any(v not in levels for v in both):
        raise ValueError(f"{cell.name}: ff clear_preset_var1/2 {both}: the sequence check needs L or H")
    out["both"] = tuple(levels[v] for v in both)
    return out


def near_edge_times(cell, checks, plan):
    """{name: (liberty_ns, applied_ps)} for every near-edge step: the Liberty figure (seq_checks, a
    negative figure read as 0: the Verilog model samples at the edge itself) plus the plan's margin,
    rounded up to the picosecond so the margin is never cut."""
    sc = plan["sequence_check"]
    r = roles(cell)
    clk, act = r["clock"]
    edge = "posedge" if act else "negedge"
    out = {}

    def put(name, liberty_ns, margin_ns):
        out[name] = (liberty_ns, math.ceil((max(liberty_ns, 0.0) + margin_ns) * PS - 1e-6))

    def need(key):
        if key not in checks:
            raise ValueError(f"{cell.name}: the Liberty has no {' '.join(key)} (the sequence check reads it)")
        return checks[key]
    d = r["data"]
    for dedge, word in (("posedge", "rise"), ("negedge", "fall")):
        setup, hold = need(("setuphold", f"{edge} {clk}", f"{dedge} {d}"))
        put(f"setup {d} {word}", setup, sc["margin_ns"])
        put(f"hold {d} {word}", hold, sc["margin_ns"])
    for key in ("clear", "preset"):
        pin, level = r[key]
        release = "posedge" if level == 0 else "negedge"
        recovery, removal = need(("recrem", f"{release} {pin}", f"{edge} {clk}"))
        put(f"recovery {pin}", recovery, sc["margin_ns"])
        put(f"removal {pin}", removal, sc["margin_ns"])
        put(f"pulse {pin}", need(("width", f"{'negedge' if level == 0 else 'posedge'} {pin}")), sc["pulse_margin_ns"])
    put(f"pulse {clk} high", need(("width", f"posedge {clk}")), sc["pulse_margin_ns"])
    put(f"pulse {clk} low", need(("width", f"negedge {clk}")), sc["pulse_margin_ns"])
    return out


def sequence_steps(cell, times):
    """[(name, [(offset_ps, pin, level), ...], purpose)]: the steps in order, each event at the
    step's lead plus its offset; purpose "load" (the output must change in the step: an edge
    loads, a pulse does its work) or "keep" (the value that would change it was there: data
    differs from the output) or None. Initial levels: sequence_initial."""
    r = roles(cell)
    C, c_on = r["clock"]
    D = r["data"]
    R, r_on = r["clear"]
    S, s_on = r["preset"]
    c_off, r_off, s_off = 1 - c_on, 1 - r_on, 1 - s_on
    t = {k: v[1] for k, v in times.items()}
    up, down = ("rises", "falls") if c_on else ("falls", "rises")

    def ev(pin, level, off=0):
        return (off, pin, level)
    steps = [
        (f"{R} active alone, {C} idle", [], None),
        (f"{D} rises under {R}", [ev(D, 1)], None),
        (f"{C} {up} under {R}: no load", [ev(C, c_on)], "keep"),
        (f"{S} joins {R}, {C} after its edge", [ev(S, s_on)], None),
        (f"{R} released under {S}, {C} after its edge", [ev(R, r_off)], "load"),
        (f"{R} returns under {S}, {C} after its edge", [ev(R, r_on)], "load"),
        (f"{S} released under {R}, {C} after its edge", [ev(S, s_off)], None),
        (f"{C} {down} under {R}", [ev(C, c_off)], None),
        (f"{S} joins {R}, {C} idle", [ev(S, s_on)], None),
        (f"{R} released under {S}, {C} idle", [ev(R, r_off)], "load"),
        (f"{R} returns under {S}, {C} idle", [ev(R, r_on)], "load"),
        (f"{S} released under {R}, {C} idle", [ev(S, s_off)], None),
        (f"{R} released, {C} idle: no load", [ev(R, r_off)], "keep"),
        (f"{C} {up}: loads {D} = 1", [ev(C, c_on)], "load"),
        (f"{D} falls after the edge", [ev(D, 0)], "keep"),
        (f"{C} {down}: no edge", [ev(C, c_off)], "keep"),
        (f"{D} rises, {C} idle", [ev(D, 1)], None),
        (f"{D} falls, {C} idle", [ev(D, 0)], "keep"),
        (f"{C} {up}: loads {D} = 0", [ev(C, c_on)], "load"),
        (f"{D} rises after the edge", [ev(D, 1)], "keep"),
        (f"{S} active alone, {C} after its edge", [ev(S, s_on)], "load"),
        (f"{D} falls under {S}", [ev(D, 0)], None),
        (f"{S} released, {C} after its edge: no load", [ev(S, s_off)], "keep"),
        (f"{R} active alone, {C} after its edge", [ev(R, r_on)], "load"),
        (f"{D} rises under {R}", [ev(D, 1)], None),
        (f"{R} released, {C} after its edge: no load", [ev(R, r_off)], "keep"),
        (f"{C} {down}", [ev(C, c_off)], None),
        (f"{D} falls, {C} idle", [ev(D, 0)], None),
        (f"{S} active alone, {C} idle", [ev(S, s_on)], "load"),
        (f"{S} released, {C} idle: no load", [ev(S, s_off)], "keep"),
        (f"{D} rises, {C} idle", [ev(D, 1)], None),
        (f"{R} active alone, {C} idle", [ev(R, r_on)], "load"),
        # clear released recovery + margin before the edge: the edge loads 1
        (f"{R} released recovery + margin before {C} {up}: loads 1",
         [ev(R, r_off), ev(C, c_on, t[f"recovery {R}"])], "load"),
        (f"{C} {down}", [ev(C, c_off)], None),
        (f"{R} active alone, {C} idle", [ev(R, r_on)], "load"),
        # the edge while clear is active, released removal + margin after it: stays 0
        (f"{C} {up}, {R} released removal + margin after: stays", [ev(C, c_on), ev(R, r_off, t[f"removal {R}"])], "keep"),
        (f"{C} {down}", [ev(C, c_off)], None),
        (f"{D} falls, {C} idle", [ev(D, 0)], None),
        (f"{S} active alone, {C} idle", [ev(S, s_on)], "load"),
        (f"{S} released recovery + margin before {C} {up}: loads 0",
         [ev(S, s_off), ev(C, c_on, t[f"recovery {S}"])], "load"),
        (f"{C} {down}", [ev(C, c_off)], None),
        (f"{S} active alone, {C} idle", [ev(S, s_on)], "load"),
        (f"{C} {up}, {S} released removal + margin after: stays", [ev(C, c_on), ev(S, s_off, t[f"removal {S}"])], "keep"),
        (f"{C} {down}", [ev(C, c_off)], None),
        # data: setup + margin before the edge is loaded, hold + margin after it is not
        (f"{D} rises, {C} idle", [ev(D, 1)], None),
        (f"{D} falls setup + margin before {C} {up}: loads 0", [ev(D, 0), ev(C, c_on, t[f"setup {D} fall"])], "load"),
        (f"{C} {down}", [ev(C, c_off)], None),
        (f"{D} rises setup + margin before {C} {up}: loads 1", [ev(D, 1), ev(C, c_on, t[f"setup {D} rise"])], "load"),
        (f"{C} {down}", [ev(C, c_off)], None),
        (f"{C} {up}, {D} falls hold + margin after: keeps 1", [ev(C, c_on), ev(D, 0, t[f"hold {D} fall"])], "keep"),
        (f"{C} {down}", [ev(C, c_off)], None),
        (f"{C} {up}: loads 0", [ev(C, c_on)], "load"),
        (f"{C} {down}", [ev(C, c_off)], None),
        (f"{C} {up}, {D} rises hold + margin after: keeps 0", [ev(C, c_on), ev(D, 1, t[f"hold {D} rise"])], "keep"),
        (f"{C} {down}", [ev(C, c_off)], None),
        # pulses of the minimum width + margin
        (f"{C} pulse, active phase minimum + margin: loads 1",
         [ev(C, c_on), ev(C, c_off, t[f"pulse {C} {'high' if c_on else 'low'}"])], "load"),
        (f"{C} {up}", [ev(C, c_on)], None),
        (f"{D} falls after the edge", [ev(D, 0)], "keep"),
        (f"{C} idle phase minimum + margin, then {up}: loads 0",
         [ev(C, c_off), ev(C, c_on, t[f"pulse {C} {'low' if c_on else 'high'}"])], "load"),
        (f"{C} {down}", [ev(C, c_off)], None),
        (f"{S} pulse minimum + margin: sets", [ev(S, s_on), ev(S, s_off, t[f"pulse {S}"])], "load"),
        (f"{R} pulse minimum + margin: clears", [ev(R, r_on), ev(R, r_off, t[f"pulse {R}"])], "load"),
    ]
    return steps


def sequence_initial(cell):
    """Input levels at t = 0: clear active (a known state from the start), preset inactive, the
    clock idle (before its active edge), data 0."""
    r = roles(cell)
    return {r["clock"][0]: 1 - r["clock"][1], r["data"]: 0, r["clear"][0]: r["clear"][1],
            r["preset"][0]: 1 - r["preset"][1]}


def reference(cell, initial, events, sample_times):
    """The ff group's behaviour over the events (ideal: each event at its 50 % time, in time
    order): clear and preset force the state while active, both active give clear_preset_var1/2,
    and an active clock edge loads the data while neither is active. Returns (inputs at each
    sample, (IQ, IQ_N) at each sample, [(state, data level) just after each event] in time order);
    the state before the first event is the initial one, None where nothing forces it."""
    r = roles(cell)
    (C, c_on), D = r["clock"], r["data"]
    (R, r_on), (S, s_on) = r["clear"], r["preset"]
    levels = dict(initial)

    def forced():
        clear, preset = levels[R] == r_on, levels[S] == s_on
        if clear and preset:
            return r["both"]
        return (0, 1) if clear else (1, 0) if preset else None
    state = forced() or (None, None)
    inputs, states, after = [], [], []
    queue = sorted(events)
    k = 0
    for ts in sorted(sample_times):
        while k < len(queue) and queue[k][0] <= ts:
            _, pin, level = queue[k]
            was, levels[pin] = levels[pin], level
            f = forced()
            if f:
                state = f
            elif pin == C and was != level and level == c_on:
                state = (levels[D], 1 - levels[D])
            after.append((state, levels[D]))
            k += 1
        inputs.append(dict(levels))
        states.append(state)
    return inputs, states, after


def build_sequence(cell, checks, plan):
    """(initial levels, events [(t_ps, pin, level)], samples [(t_ps, step name)], times) with the
    sequence checked as designed: distinct event times, one pin's ramps never overlapping, every
    event at least settle_ns before its step's sample, and each step's purpose met by the ff
    group's own behaviour (reference): "load" changes the output, "keep" leaves it while the data
    differs from it after one of the step's events (a wrong load would show)."""
    sc = plan["sequence_check"]
    step, lead, settle = (round(sc[k] * PS) for k in ("step_ns", "lead_ns", "settle_ns"))
    ramp = full_ramp_ps(plan)
    if lead - ramp / 2 <= 0:
        raise ValueError(f"sequence_check lead_ns {sc['lead_ns']} is not longer than half a ramp ({ramp} ps)")
    times = near_edge_times(cell, checks, plan)
    steps = [(name, sorted(evs), purpose) for name, evs, purpose in sequence_steps(cell, times)]
    initial = sequence_initial(cell)
    events, samples = [], []
    for k, (name, evs, _) in enumerate(steps):
        for off, pin, level in evs:
            events.append((k * step + lead + off, pin, level))
        last = max([lead + off for off, _, _ in evs], default=0)
        if step - last < settle + ramp:
            raise ValueError(f"{cell.name} step {k} ({name}): its last event {last} ps into a {step} ps step leaves "
                             f"less than settle_ns {sc['settle_ns']} ns after the ramp before its sample")
        samples.append(((k + 1) * step, f"{k:02d} {name}"))
    if len({t for t, _, _ in events}) != len(events):
        raise ValueError(f"{cell.name}: two events of the sequence at one time")
    for pin in initial:
        ts = sorted(t for t, p, _ in events if p == pin)
        for a, b in zip(ts, ts[1:]):
            if b - a < ramp:
                raise ValueError(f"{cell.name}: {pin} ramps at {a} and {b} ps overlap (ramp {ramp} ps)")
    _, states, after = reference(cell, initial, events, [0] + [t for t, _ in samples])
    after = iter(after)
    for k, (name, evs, purpose) in enumerate(steps):
        was, got = states[k], states[k + 1]
        seen = [next(after) for _ in evs]
        if purpose == "load" and got == was:
            raise ValueError(f"{cell.name} step {k} ({name}) is meant to change the output but leaves it at {got}")
        if purpose == "keep" and (got != was or all(d == st[0] for st, d in seen)):
            raise ValueError(f"{cell.name} step {k} ({name}) is meant to keep a value the data differs from")
    return initial, sorted(events), samples, times


def full_ramp_ps(plan):
    """The 0-100 % ramp of every input: the nominal 20-80 % transition (the point the Liberty's
    constraint figures are read at) over the plan's slew thresholds."""
    th = plan["thresholds"]
    frac = (th["slew_upper_threshold_pct"] - th["slew_lower_threshold_pct"]) / 100
    return round(plan["nominal"]["input_transition_ns"] / frac * PS)


def check_sequence(cell, pex_netlist, corner, verilog_path, liberty_path, run_dir, plan=None, pin_nodes=None):
    """The sequence (build_sequence) on the extracted netlist in ngspice and on the Verilog model in
    Icarus; the outputs at the end of every step compared as logic levels (function_check
    high_fraction / low_fraction of VDD) and each within swing.max_offset_v of the rail the ff
    group names. pin_nodes: {port: node} replacing the bench's own connections at the instance
    (a planted case swaps two pins there)."""
    plan = plan or load_plan()
    fc = plan["function_check"]
    if not cell.is_sequential:
        raise ValueError(f"{cell.name} is not sequential; use functional.check_function")
    run_dir = Path(run_dir)
    lib = read_liberty(liberty_path)
    if cell.name not in lib["cells"]:
        raise KeyError(f"{liberty_path}: no cell {cell.name}")
    initial, events, samples, times = build_sequence(cell, seq_checks(lib, cell, plan, rounded=False), plan)
    head, vdd = header(corner, f"sequence check of {cell.name}")
    ramp = full_ramp_ps(plan)
    waves = {}
    for pin in cell.inputs:
        level = initial[pin]
        pts = [f"0 {vdd * level}"]
        for t, p, new in events:
            if p != pin:
                continue
            pts += [f"{(t - ramp / 2) * 1e-12:.6e} {vdd * level}", f"{(t + ramp / 2) * 1e-12:.6e} {vdd * new}"]
            level = new
        waves[pin] = " ".join(pts)
    stop = samples[-1][0]
    # rshunt: every node to ground through this, so a node the layout leaves floating (a cut) reads
    # as a wrong level instead of stopping the run with a singular matrix. Print step a tenth of a
    # ramp; the internal step at most max_step_ns between the ramps.
    volts = sampled_outputs(
        cell, pex_netlist, head, vdd, waves, fc["output_load_pf"],
        f"tran {ramp / 10 * 1e-12:.4e} {stop * 1e-12:.6e} 0 {plan['sequence_check']['max_step_ns'] * 1e-9:.4e}",
        [t * 1e-12 for t, _ in samples], run_dir, f"seq_{cell.name}_{corner}",
        options=[f".option rshunt={plan['sequence_check']['rshunt_ohm']:.3e}"], pin_nodes=pin_nodes)

    got = run_verilog_events(cell, verilog_path, initial, events, [t for t, _ in samples], run_dir)
    inputs, states, _ = reference(cell, initial, events, [t for t, _ in samples])
    state_of = {v: k for k, v in enumerate(cell.ff["state"])}
    res = SequenceResult(cell.name, corner, vdd, fc["high_fraction"] * vdd, fc["low_fraction"] * vdd,
                         plan["swing"]["max_offset_v"],
                         timings={k: (v, a / PS) for k, (v, a) in times.items()})
    rows = []
    for k, ((t, name), ins, st) in enumerate(zip(samples, inputs, states)):
        expected = {pin: st[state_of[_state_var(cell, pin)]] for pin in cell.outputs}
        rows.append({"step": name, "inputs": ins, "t_ns": t / PS,
                     "volts": volts[k],
                     "verilog": got[k], "expected": expected})
    return res.judged(rows)


def _state_var(cell, pin):
    tree = parse_function(cell.outputs[pin])
    if tree[0] != "var" or tree[1] not in cell.ff["state"]:
        raise ValueError(f"{cell.name}: output {pin} = {cell.outputs[pin]!r} is not a state variable")
    return tree[1]


def run_verilog_events(cell, verilog_path, initial, events, sample_times, run_dir):
    """The events (t_ps, pin, level) on the Verilog model in Icarus (with its specify delays);
    the outputs as "0" / "1" / "X" / "Z" at each sample time (ps)."""
    ins, outs = cell.inputs, list(cell.outputs)
    tb = ["`timescale 1ns/1ps", "module tb;"]
    tb += [f"  reg {p};" for p in ins] + [f"  wire {p};" for p in outs]
    tb += [f"  {cell.name} dut ({', '.join(f'.{p}({p})' for p in [*ins, *outs])});", "  initial begin"]
    tb += [f"    {p} = 1'b{initial[p]};" for p in ins]
    # a sample at the time of an event reads the level before it (ngspice: the ramp starts later)
    todo = sorted([(t, 1, k, None) for k, t in enumerate(sample_times)] + [(t, 2, p, v) for t, p, v in events])
    now = 0
    for t, kind, a, b in todo:
        if t > now:
            tb.append(f"    #{(t - now) / PS:.3f};")
            now = t
        if kind == 1:
            tb.append(f'    $display("DOROW {a}' + " %b" * len(outs) + '"' + "".join(f", {p}" for p in outs) + ");")
        else:
            tb.append(f"    {a} = 1'b{b};")
    tb += ["    $finish;", "  end", "endmodule"]
    return run_icarus(cell, tb, verilog_path, run_dir, f"tb_seq_{cell.name}", len(sample_times))
