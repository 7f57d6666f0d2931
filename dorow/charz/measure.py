"""characterize(): leakage per valid state and NLDM tables for every arc, in one ngspice run."""
import math
import time

from ..functional import load_plan, state_sdf_cond, state_text, valid_states
from ..paths import CORNERS
from .bench import Bench
from .events import SENSES, events_of
from .leakage import state_leakage
from .tables import DELAY_QUANTITIES, ENERGY_QUANTITIES, ArcTiming, CellTiming, PowerGroup, event_figures


def nominal_indices(plan):
    """The grid point nearest the plan's nominal (slew, load): where gate-input capacitance is read."""
    slews, loads = plan["grid"]["input_transition_ns"], plan["grid"]["output_load_pf"]
    nominal = plan["nominal"]
    i = min(range(len(slews)), key=lambda i: abs(slews[i] - nominal["input_transition_ns"]))
    j = min(range(len(loads)), key=lambda j: abs(loads[j] - nominal["output_load_pf"]))
    return i, j


def held_states(cell, pin):
    """Every state the inputs other than pin's pair can be held in (valid states, each once)."""
    pair = {pin, cell.partner(pin)}
    out = []
    for st in valid_states(cell):
        held = {p: v for p, v in st.items() if p not in pair}
        if held not in out:
            out.append(held)
    return out


def group_key(cell, events, pin, out, ev):
    """The timing group of arc pin -> out measured in event ev: (pin, out, sense, held), held None
    where the arc has one sense in every held state (no `when`), else the held state's items."""
    sense = ev.sense(pin, out)
    found = [e.others for e in events if (pin, out) in e.arcs and e.sense(pin, out) == sense]
    if len(found) == len(held_states(cell, pin)):
        return (pin, out, sense, None)
    return (pin, out, sense, tuple(ev.others.items()))


def group_states(cell, events):
    """{group key: (when, sdf_cond, [held states])} of every arc of the cell's events (group_key)."""
    out = {}
    for ev in events:
        for pin, o in ev.arcs:
            key = group_key(cell, events, pin, o, ev)
            when, sdf = (None, None) if key[3] is None else (state_text(ev.others), state_sdf_cond(ev.others))
            out.setdefault(key, (when, sdf, []))[2].append(ev.others)
    return out


def characterize(cell, netlist, corner, run_dir, plan=None):
    """One ngspice process: leakage per valid input state (at gmin = 0, charz.leakage), NLDM
    tables for every arc, pin capacitances (plan `nominal`). A sequential cell (cell.is_sequential)
    goes to charz.sequential.characterize_sequential, which returns a SeqCellTiming."""
    if cell.is_sequential:      # its own session and benches (charz.sequential)
        from .sequential import characterize_sequential
        return characterize_sequential(cell, netlist, corner, run_dir, plan)
    plan = plan or load_plan()
    t0 = time.monotonic()
    _, temp, vdd = CORNERS[corner]
    timing = CellTiming(cell.name, corner, vdd, temp, dict(cell.outputs), list(cell.inputs))
    if not cell.outputs:        # taps and fills: no timing
        timing.wall_seconds = time.monotonic() - t0
        return timing
    slews = plan["grid"]["input_transition_ns"]
    loads = plan["grid"]["output_load_pf"]
    nominal = plan["nominal"]
    states = valid_states(cell)
    events = events_of(cell)
    bench = Bench(cell, netlist, corner, plan)
    gmins = plan["leakage"]["gmin_s"]
    bench.leakage(states, gmins)
    for k, ev in enumerate(events):
        for i, s in enumerate(slews):
            for j, c in enumerate(loads):
                bench.transient(f"a{k}_{i}_{j}", ev, s, c)
    # diffusion inputs: the charge their source delivers at exactly the nominal slew and load
    diffusion = set(cell.diffusion_inputs)
    cap_events = [k for k, ev in enumerate(events) if diffusion & set(ev.pins)]
    for k in cap_events:
        bench.transient(f"n{k}", events[k], nominal["input_transition_ns"], nominal["output_load_pf"])
    raw = bench.run(run_dir, f"charz_{cell.name}_{corner}")

    for k, state in enumerate(states):     # extrapolated to gmin = 0 (charz.leakage)
        timing.leakage.append((state_text(state), state_leakage(raw, k, gmins) * 1e9))

    def blank():
        return [[None] * len(loads) for _ in slews]

    groups, power, caps = {}, {}, {}
    i_nom, j_nom = nominal_indices(plan)
    # the groups and their states first: energy is a mean over them
    for key, (when, sdf, vectors) in group_states(cell, events).items():
        pin, out, sense = key[:3]
        g = ArcTiming(pin, out, sense, list(slews), list(loads), {q: blank() for q in DELAY_QUANTITIES},
                      when=when, sdf_cond=sdf)
        g.vectors = vectors
        groups[key] = g
        power[key] = PowerGroup(pin, out, list(slews), list(loads), {q: blank() for q in ENERGY_QUANTITIES},
                                vectors, when=when, sdf_cond=sdf)
    for k, ev in enumerate(events):
        keys = {(pin, out): group_key(cell, events, pin, out, ev) for pin, out in ev.arcs}   # once per event
        for i, s in enumerate(slews):
            for j, c in enumerate(loads):
                where = f"{cell.name} {corner} {ev.related_pin} event when {ev.when or '-'} slew {s} ns load {c} pF"
                fig = event_figures(raw, f"a{k}_{i}_{j}", ev, vdd, c, plan, where)
                for (pin, out), f in fig["arcs"].items():
                    key = keys[(pin, out)]
                    tabs = groups[key].tables
                    for q in DELAY_QUANTITIES:       # worst over the group's states
                        old = tabs[q][i][j]
                        tabs[q][i][j] = f[q] if old is None else max(old, f[q])
                    pg = power[key]
                    for q in ENERGY_QUANTITIES:      # mean over the group's states
                        pg.tables[q][i][j] = (pg.tables[q][i][j] or 0.0) + fig["energy"][out][q] / len(pg.vectors)
                if (i, j) == (i_nom, j_nom):
                    for pin, (r, f) in fig["capacitance"].items():
                        if pin not in diffusion:
                            r0, f0 = caps.get(pin, (0.0, 0.0))
                            caps[pin] = (max(r0, r), max(f0, f))
    for k in cap_events:
        ev = events[k]
        where = f"{cell.name} {corner} {ev.related_pin} event when {ev.when or '-'} at the nominal point"
        fig = event_figures(raw, f"n{k}", ev, vdd, nominal["output_load_pf"], plan, where)
        for pin, (r, f) in fig["capacitance"].items():
            if pin in diffusion:
                r0, f0 = caps.get(pin, (0.0, 0.0))
                caps[pin] = (max(r0, r), max(f0, f))

    def order(key):
        pin, out, sense, held = key
        rank = [list(cell.outputs).index(out), cell.inputs.index(pin)]
        # state order (valid_states), then sense; a group without `when` first
        first = min((k for k, st in enumerate(states) if held is not None
                     and all(st[p] == v for p, v in held)), default=-1)
        return rank + [first, SENSES.index(sense)]
    timing.arcs = [groups[k] for k in sorted(groups, key=order)]
    timing.power = [power[k] for k in sorted(power, key=order)]
    timing.pin_capacitance = {p: caps.get(p, (math.nan, math.nan)) for p in cell.inputs}
    timing.wall_seconds = time.monotonic() - t0
    return timing
