"""Leakage per valid input state, free of ngspice's gmin floor (SPEC R4, R11.2: leakage per state).

ngspice puts gmin (default 1e-12 S) across every junction: a node at VDD over a reverse-biased
junction draws gmin * VDD from VPWR, a few pW per node at 1.8 V, which is more than a small cell
leaks (XOR2 tt: 13.8 pW at 1e-12 S, 4.1 pW at 1e-18 S). That current is linear in gmin, so the
VPWR power measured at two gmin values g1 > g2 extrapolates to gmin = 0 as
P0 = (g1 * P(g2) - g2 * P(g1)) / (g1 - g2). The characterization runs both ops per state in its
own session (R7); `leakage_at` runs the ops alone for the check that the figure does not move
when gmin is lowered (test_06), and `leakage_agrees` is that check's gate.
"""
from ..functional import load_plan, state_text, valid_states
from .bench import Bench


def extrapolated(p1, p2, g1, g2):
    """Power at gmin = 0 from the power p1 at gmin g1 and p2 at g2 (straight line through both)."""
    if g1 == g2:
        raise ValueError(f"two different gmin values needed, got {g1} twice")
    return (g1 * p2 - g2 * p1) / (g1 - g2)


def state_leakage(raw, k, gmins):
    """State k's leakage (W) from a bench's measurements at the gmin pair `gmins`."""
    g1, g2 = gmins
    return extrapolated(raw[("leakage", k, g1)], raw[("leakage", k, g2)], g1, g2)


def leakage_at(cell, netlist, corner, run_dir, gmins, plan=None):
    """{state when-text: {gmin: VPWR power in nW}} of every valid state at every gmin in `gmins`,
    one ngspice session (the same ops as in the characterization deck, without the transients)."""
    plan = plan or load_plan()
    states = valid_states(cell)
    bench = Bench(cell, netlist, corner, plan)
    bench.leakage(states, gmins)
    raw = bench.run(run_dir, f"leakage_{cell.name}_{corner}")
    return {state_text(st): {g: raw[("leakage", k, g)] * 1e9 for g in gmins} for k, st in enumerate(states)}


def leakage_agrees(a_nw, b_nw, plan=None):
    """Two leakage figures of one state agree: within the plan's max_relative of the larger, or
    within max_abs_nw."""
    lk = (plan or load_plan())["leakage"]
    diff = abs(a_nw - b_nw)
    return diff <= lk["max_abs_nw"] or diff <= lk["max_relative"] * max(abs(a_nw), abs(b_nw))
