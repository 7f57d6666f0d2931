"""characterize(): leakage per valid state and NLDM tables for every arc, in one ngspice run."""
import math
import time

from ..functional import load_plan, state_text, valid_states
from ..paths import CORNERS
from .bench import Bench
from .events import SENSES, events_of
from .tables import DELAY_QUANTITIES, ENERGY_QUANTITIES, ArcTiming, CellTiming, PowerGroup, event_figures


def nominal_indices(plan):
    """The grid point nearest the plan's nominal (slew, load): where gate-input capacitance is read."""
    slews, loads = plan["grid"]["input_transition_ns"], plan["grid"]["output_load_pf"]
    nominal = plan["nominal"]
    i = min(range(len(slews)), key=lambda i: abs(slews[i] - nominal["input_transition_ns"]))
    j = min(range(len(loads)), key=lambda j: abs(loads[j] - nominal["output_load_pf"]))
    return i, j


def characterize(cell, netlist, corner, run_dir, plan=None):
    """One ngspice process: leakage per valid input state, NLDM tables for every arc,
    pin capacitances (plan `pin_capacitance`)."""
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
    bench.leakage(states)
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

    for k, state in enumerate(states):
        timing.leakage.append((state_text(state), raw[("leakage", k)] * 1e9))

    def blank():
        return [[None] * len(loads) for _ in slews]

    groups, power, caps = {}, {}, {}
    i_nom, j_nom = nominal_indices(plan)
    for ev in events:              # the groups and their states first: energy is a mean over them
        for pin in ev.pins:
            for out in ev.senses:
                key = (pin, out, ev.sense(pin, out))
                g = groups.setdefault(key, ArcTiming(pin, out, key[2], list(slews), list(loads),
                                                     {q: blank() for q in DELAY_QUANTITIES}))
                g.vectors.append(ev.others)
                pg = power.setdefault((pin, out), PowerGroup(pin, out, list(slews), list(loads),
                                                             {q: blank() for q in ENERGY_QUANTITIES}))
                pg.vectors.append(ev.others)
    for k, ev in enumerate(events):
        for i, s in enumerate(slews):
            for j, c in enumerate(loads):
                where = f"{cell.name} {corner} {ev.related_pin} event when {ev.when or '-'} slew {s} ns load {c} pF"
                fig = event_figures(raw, f"a{k}_{i}_{j}", ev, vdd, c, plan, where)
                for (pin, out), f in fig["arcs"].items():
                    tabs = groups[(pin, out, ev.sense(pin, out))].tables
                    for q in DELAY_QUANTITIES:       # worst over the states of this sense
                        old = tabs[q][i][j]
                        tabs[q][i][j] = f[q] if old is None else max(old, f[q])
                    pg = power[(pin, out)]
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
        pin, out = key[0], key[1]
        rank = [list(cell.outputs).index(out), cell.inputs.index(pin)]
        return rank + ([SENSES.index(key[2])] if len(key) > 2 else [])
    timing.arcs = [groups[k] for k in sorted(groups, key=order)]
    timing.power = [power[k] for k in sorted(power, key=order)]
    timing.pin_capacitance = {p: caps.get(p, (math.nan, math.nan)) for p in cell.inputs}
    timing.wall_seconds = time.monotonic() - t0
    return timing
