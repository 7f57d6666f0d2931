"""characterize_sequential(): every Liberty entry of a flip-flop in one ngspice session (R7)."""
import math
import time

from ...functional import load_plan, state_text, valid_states
from ...paths import CORNERS
from ...tools import ngspice
from ..leakage import extrapolated
from ..tables import ArcTiming, PowerGroup
from .scenes import Scenes
from .searches import search
from .stimulus import SeqBench
from .tables import ConstraintTiming, InputPower, SeqCellTiming

SENSES = ("positive_unate", "negative_unate")


def reachable_states(cell, roles):
    """[(input state, Q)]: every valid input state; Q both ways where neither asynchronous pin is
    asserted, else the value they force (clear_preset_var1 when both are)."""
    out = []
    for st in valid_states(cell):
        on = [p for p in roles.async_pins if st[p] == roles.asserted(p)]
        if not on:
            out += [(st, 0), (st, 1)]
        else:
            out.append((st, roles.both if len(on) == 2 else roles.forced(on[0])))
    return out


def state_when(cell, roles, st, q):
    """A state over inputs and outputs as a Liberty `when`: `CLK&D&RESET_B&SET_B&Q&!Q_N`."""
    outs = {roles.q: q}
    if roles.qn:
        outs[roles.qn] = 1 - q
    return state_text({**st, **outs})


def async_arc(roles, pin, out):
    """(timing_type, sense) of the group pin -> out: clear where asserting pin drives out to 0,
    preset where to 1; positive_unate where pin and out move the same way when it is asserted."""
    forced = roles.forced(pin) if out == roles.q else 1 - roles.forced(pin)
    asserted = roles.asserted(pin)
    return ("preset" if forced else "clear"), SENSES[0] if (asserted == 1) == (forced == 1) else SENSES[1]


def lap(timing, part, since):
    """Record the seconds since `since` under `part`; the time now."""
    now = time.monotonic()
    timing.seconds[part] = now - since
    return now


def nearest(values, x):
    return min(range(len(values)), key=lambda i: abs(values[i] - x))


def constraint_checks(roles):
    """[(timing_type, constrained pin, related pin, quantity, [check, ...])]: the timing checks
    (Scenes.check_plan's check tuples; a table entry is the worst of its checks)."""
    release = {p: 1 - roles.asserted(p) for p in roles.async_pins}
    q = {1: "rise_constraint", 0: "fall_constraint"}
    out = []
    for kind, ttype in (("setup", "setup_rising"), ("hold", "hold_rising")):
        for level in (1, 0):
            out.append((ttype, roles.data, roles.clock, q[level], [(kind, roles.data, level, 0)]))
    for kind, ttype in (("recovery", "recovery_rising"), ("removal", "removal_rising")):
        for p in roles.async_pins:
            out.append((ttype, p, roles.clock, q[release[p]], [(kind, p, release[p], 0)]))
    for level in (1, 0):          # the clock high, then low: the pulse must store 1 and 0 (the worse)
        out.append(("min_pulse_width", roles.clock, roles.clock, q[level],
                    [("pulse", roles.clock, level, v) for v in (1, 0)]))
    for p in roles.async_pins:    # in either clock phase: the worse
        a = roles.asserted(p)
        out.append(("min_pulse_width", p, p, q[a], [("pulse", p, a, clk) for clk in (0, 1)]))
    return out


def characterize_sequential(cell, netlist, corner, run_dir, plan=None):
    """One ngspice session: rising_edge, clear and preset tables over (related slew, load) on the
    plan's grid with their internal power, the timing checks by bisection, the input pins' internal
    power and capacitance, leakage per reachable state. A SeqCellTiming."""
    plan = plan or load_plan()
    t0 = time.monotonic()
    _, temp, vdd = CORNERS[corner]
    sq = plan["sequential"]
    bench = SeqBench(cell, netlist, corner, plan)
    r = bench.roles
    timing = SeqCellTiming(cell.name, corner, vdd, temp, dict(cell.outputs), list(cell.inputs),
                           ff=dict(cell.ff), clocks=[r.clock])
    slews, loads = plan["grid"]["input_transition_ns"], plan["grid"]["output_load_pf"]
    where = f"{cell.name} {corner}"
    with ngspice.Session(bench.deck(), run_dir, f"charz_{cell.name}_{corner}") as session:
        sc = Scenes(bench, session, where)
        arcs, power = {}, {}

        def record(windows, figs, i, j, load):
            """Table entries at (i, j): a delay or transition the worst over the windows that give
            it (the states the transient visits), an energy their mean."""
            got = {}
            half_cv2 = 0.5 * load * vdd * vdd
            for w, f in zip(windows, figs):
                for o, level in w.outputs.items():
                    edge = "rise" if level else "fall"
                    for qty, v in ((f"cell_{edge}", f["delay"][o]), (f"{edge}_transition", f["transition"][o]),
                                   (f"{edge}_energy", f["energy_pj"] / len(w.outputs) - half_cv2)):
                        got.setdefault((w.pin, o, qty), []).append(v)
            for (pin, o, qty), vals in got.items():
                energy = qty.endswith("_energy")
                group = power[(pin, o)] if energy else arcs[(pin, o)]
                group.tables.setdefault(qty, [[None] * len(loads) for _ in slews])[i][j] = \
                    sum(vals) / len(vals) if energy else max(vals)
        for o in cell.outputs:
            arcs[(r.clock, o)] = ArcTiming(r.clock, o, "non_unate", list(slews), list(loads), {}, timing_type="rising_edge")
            for p in r.async_pins:
                ttype, sense = async_arc(r, p, o)
                arcs[(p, o)] = ArcTiming(p, o, sense, list(slews), list(loads), {}, timing_type=ttype)
        for (p, o) in arcs:
            power[(p, o)] = PowerGroup(p, o, list(slews), list(loads), {})
        # pin capacitance: the worst over every edge of the pin simulated at the slew nearest the
        # nominal one (those that change the outputs at the load nearest the nominal load)
        i_nom = nearest(slews, plan["nominal"]["input_transition_ns"])
        j_nom = nearest(loads, plan["nominal"]["output_load_pf"])
        caps = {}

        def edge_caps(windows, figs):
            for w, f in zip(windows, figs):
                key = (w.pin, "rise" if w.level else "fall")
                caps[key] = max(caps.get(key, 0.0), f["input_charge"] / vdd * 1e12)
        mark = time.monotonic()
        for i, s in enumerate(slews):
            for j, c in enumerate(loads):
                for windows, figs in (sc.clock_to_q(s, c), sc.async_edges(s, c)):
                    record(windows, figs, i, j, c)
                    if (i, j) == (i_nom, j_nom):
                        edge_caps(windows, figs)
        mark = lap(timing, "delay tables", mark)

        def order(key):
            return list(cell.outputs).index(key[1]), cell.inputs.index(key[0])
        timing.arcs = [arcs[k] for k in sorted(arcs, key=order)]
        timing.power = [power[k] for k in sorted(power, key=order)]

        # input pins: internal power per slew (the mean over the states input_toggles visits, each
        # once), their edges' capacitance at the slew nearest the nominal one
        energy = {}
        for i, s in enumerate(slews):
            toggles = sc.input_toggles(s)
            for w, f in toggles:
                energy.setdefault((w.pin, "rise" if w.level else "fall", i), []).append(f["energy_pj"])
            if i == i_nom:
                edge_caps(*zip(*toggles))
        timing.input_power = [
            InputPower(p, list(slews), {f"{e}_energy": [[sum(energy[(p, e, i)]) / len(energy[(p, e, i)])
                                                         for i in range(len(slews))]] for e in ("rise", "fall")})
            for p in cell.inputs]
        timing.pin_capacitance = {p: (caps.get((p, "rise"), math.nan), caps.get((p, "fall"), math.nan))
                                  for p in cell.inputs}
        mark = lap(timing, "input power", mark)

        # timing checks
        index = sq["constraint_index_ns"]
        groups = {}
        for ttype, pin, related, qty, checks in constraint_checks(r):
            pulse = ttype == "min_pulse_width"
            g = groups.setdefault((pin, ttype), ConstraintTiming(
                pin, related, ttype, list(index), None if pulse else list(index),
                related_output_pin=r.q if pulse else None))
            if pulse:
                row = []
                for s in index:
                    found = [search(sc, chk, (s, s)) for chk in checks]
                    timing.trials += sum(n for _, _, n in found)
                    row.append(max(x for x, _, _ in found))
                g.tables[qty] = [row]
            else:
                tab = []
                for s_rel in index:
                    row = []
                    for s_pin in index:
                        x, _, n = search(sc, checks[0], (s_rel, s_pin))
                        timing.trials += n
                        row.append(x)
                    tab.append(row)
                g.tables[qty] = tab
        timing.constraints = list(groups.values())
        mark = lap(timing, "timing checks", mark)

        # leakage per reachable state (Gear for the quiet holds, then back to the plan's transient setup)
        g1, g2 = plan["leakage"]["gmin_s"]
        session.send(["option method=gear"])
        for st, q in reachable_states(cell, r):
            p1, p2 = (sc.leakage_state(st, q, g) for g in (g1, g2))
            timing.leakage.append((state_when(cell, r, st, q), extrapolated(p1, p2, g1, g2) * 1e9))
        session.send(["option method=trap", f"option gmin={plan['leakage']['transient_gmin_s']:.6e}"])
        lap(timing, "leakage", mark)
    timing.wall_seconds = time.monotonic() - t0
    return timing
