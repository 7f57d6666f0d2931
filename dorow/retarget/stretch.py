"""Stage `stretch`: the y stage. Every shape's y edges become variables of one system of
difference constraints (hard), and the row stretches where it disturbs the drawing least (cost).

Design: a stretch that need not be a straight line. The anchors of the template (rail edges,
nwell edge, row top) are fixed at their target values; between them the row stretches along a
staircase through stretchable shapes (wires, poly between devices) wherever no straight line
is free of fixed-height shapes. The hard constraints, each from the source drawing:

  1. A fixed-height shape (diffusion, so device W; a contact or device body; a landing spot) keeps its height;
     any other shape keeps at least its height.
  2. Every shape edge keeps at least its distance from the anchor below it and the anchor
     above it (a shape beyond the row edge moves with it).
  3. Two interacting shapes that overlap or touch in x (so y alone keeps them apart, or one
     encloses the other, or they are tiles of one polygon) keep at least every distance
     between their y edges, in the order they had; equal edges stay equal.
  4. Two tiles of one polygon (same group component) closer in x than the group's width keep
     their y edges as in 3, so a cross-section through them never drops below the width.
  5. Two interacting shapes side by side in x, closer than their spacing window and apart in
     y, keep at least their y gap (the x stage then needs no more x than the source had). A
     landing spot and met1 count as interacting within the reach of the spot's met1 pad.

So every y distance that any rule reads is kept or grows, and every y rule the source met is
met by construction. Shapes side by side that overlap in y are left free in y: the x stage
reads their target y and keeps the full spacing wherever they still overlap.

Where the row stretches (the cost): each grid unit a kept distance of 3-5 or a shape's height
grows costs 1; each grid unit by which two contacts (fixed-size shapes) within the rules' reach
of each other change their y offset costs CONTACT_PAIR_COST. So the staircase runs through
wires and gate poly and leaves clusters of contacts as they were drawn: the layers the kit
derives around contacts (NPC grown around poly contacts and cut back from diffusion contacts)
keep the shape the source had. CP-SAT finds the least cost, then the lowest placement of that
cost (deterministic, count-limited). If the hard constraints cannot all hold, the cycle that
breaks them (Bellman-Ford) names the source lines it runs through.
"""
import re

import networkx as nx

from ortools.sat.python import cp_model

from ..errors import InputError
from ..template import um
from .shapes import PIN_GROUP, longest_paths, near_pairs

ROW_BOTTOM = "row_bottom"
CONTACT_PAIR_COST = 100     # per grid unit of a near contact pair's y offset, against 1 for a wire's
RAIL_BELOW, RAIL_ABOVE, ROW_TOP = "rail_bottom_inner", "rail_top_inner", "row_top"


def anchor_targets(src_tpl, dst_tpl):
    """[(name, source nm, target nm)] of the template anchors, lowest first, with the target
    values the y stage keeps. A rail edge only bounds the shapes next to it: shapes above the
    VGND rail need not move down with a narrower rail, and shapes in the VPWR rail band move
    with the row top even if the rail's inner edge moves further (a narrower rail): either only
    widens a spacing. Raises InputError if the anchors would squeeze the row anywhere."""
    src, dst = src_tpl.data["anchors"], dst_tpl.data["anchors"]
    names = sorted((k for k in src if k != "_line"), key=lambda k: src[k])
    if set(names) != {k for k in dst if k != "_line"}:
        raise InputError(dst_tpl.path, dst_tpl.line("anchors"), "anchors differ from the source template's")
    shifts = {name: um(dst[name]) - um(src[name]) for name in names}
    if RAIL_BELOW in shifts:
        shifts[RAIL_BELOW] = max(0, shifts[RAIL_BELOW])
    if RAIL_ABOVE in shifts:
        shifts[RAIL_ABOVE] = min(shifts[RAIL_ABOVE], shifts[ROW_TOP])
    out, prev = [], 0
    for name in names:
        if shifts[name] < prev:
            raise InputError(dst_tpl.path, dst_tpl.line("anchors"),
                             f"anchor {name} moves less than the one below it: rows can only stretch")
        prev = shifts[name]
        out.append((name, um(src[name]), um(src[name]) + shifts[name]))
    return out


def _anchors(src_tpl, dst_tpl, grid):
    """[(name, source y, target y)] in grid units, the row bottom first."""
    out = [(ROW_BOTTOM, 0, 0)]
    for name, a, t in anchor_targets(src_tpl, dst_tpl):
        out.append((name, a // grid, t // grid))
    return out


def constraints(shapes, rules, comps, anchors, src_name):
    """The y constraint graph: an edge u -> v of weight d means y[v] - y[u] >= d."""
    g = nx.MultiDiGraph()

    def at_least(u, v, d, why, cost=0):
        g.add_edge(u, v, weight=d, why=why, cost=cost)

    def keep(u, pu, v, pv, why, cost=1):
        """Keep the source distance pv - pu (or equality) between two edges, in its order; each
        grid unit it grows costs `cost`."""
        if pu == pv:
            at_least(u, v, 0, why)
            at_least(v, u, 0, why)
        elif pu < pv:
            at_least(u, v, pv - pu, why, cost)
        else:
            at_least(v, u, pu - pv, why, cost)

    for name, _, _ in anchors:
        g.add_node(("A", name))
    for s in shapes:
        where = f"{s.layer} ({src_name}:{s.line})"
        h = s.sy2 - s.sy1
        at_least(s.B, s.T, h, f"{where} keeps its height", cost=0 if s.fixed_height else 1)
        if s.fixed_height:
            at_least(s.T, s.B, -h, f"{where} keeps its height (device W or contact)")
        for node, y in ((s.B, s.sy1), (s.T, s.sy2)):
            below = [a for a in anchors if a[1] <= y]
            above = [a for a in anchors if a[1] >= y]
            if not below or not above:      # beyond the row edge: moves with it
                name, ay, _ = anchors[0] if not below else anchors[-1]
                why = f"{where} moves with the {name} anchor"
                at_least(("A", name), node, y - ay, why)
                at_least(node, ("A", name), ay - y, why)
                continue
            for name, ay, _ in dict.fromkeys((below[-1], above[0])):
                keep(("A", name), ay, node, y, f"{where} keeps its distance from the {name} anchor", cost=0)
    for a, b in near_pairs(shapes, "x", rules.reach):
        if not rules.related(a, b):
            continue
        xgap = max(b.x1 - a.x2, a.x1 - b.x2)
        why = f"{a.layer} ({src_name}:{a.line}) and {b.layer} ({src_name}:{b.line})"
        polygon = any(xgap < rules.group_width(grp) for grp in comps.shared(a, b))
        if xgap <= 0 or polygon:
            for ea, pa in ((a.B, a.sy1), (a.T, a.sy2)):
                for eb, pb in ((b.B, b.sy1), (b.T, b.sy2)):
                    keep(ea, pa, eb, pb, f"{why} keep their y order and distances")
            continue
        window = rules.window(a, b)
        if PIN_GROUP in a.groups + b.groups and "m1" in a.groups + b.groups:
            window = rules.pad_reach()      # a landing spot's met1 pad keeps its clearance in y
        if xgap >= window:
            continue
        if b.sy1 >= a.sy2:      # b above a
            at_least(a.T, b.B, b.sy1 - a.sy2, f"{why} keep their y gap", cost=1)
        elif a.sy1 >= b.sy2:
            at_least(b.T, a.B, a.sy1 - b.sy2, f"{why} keep their y gap", cost=1)
    return g


def contact_pairs(shapes, reach):
    """Pairs of fixed-size shapes (contacts, labels) closer than `reach` (Euclidean, source):
    the clusters the stretch should leave as drawn."""
    fixed = [s for s in shapes if s.fixed]
    out = []
    for a, b in near_pairs(fixed, "x", reach):
        dx = max(b.x1 - a.x2, a.x1 - b.x2, 0)
        dy = max(b.sy1 - a.sy2, a.sy1 - b.sy2, 0)
        if dx * dx + dy * dy < reach * reach:
            out.append((a, b))
    return out


def solve(shapes, rules, comps, src_tpl, dst_tpl, src_path):
    """Set every shape's y1, y2 to the least-cost placement; returns the constraint graph."""
    from .solve import cpsat_solver
    grid = dst_tpl.grid_nm
    anchors = _anchors(src_tpl, dst_tpl, grid)
    g = constraints(shapes, rules, comps, anchors, getattr(src_path, "name", str(src_path)))
    source = "S"
    # the anchors are fixed: S -> A (t) and A -> S (-t)
    for name, _, t in anchors:
        g.add_edge(source, ("A", name), weight=t, why=f"{name} anchor at its target", cost=0)
        g.add_edge(("A", name), source, weight=-t, why=f"{name} anchor at its target", cost=0)
    lowest, cycle = longest_paths(g, source)
    if cycle:
        lines = [int(m) for w in cycle for m in re.findall(r"\.mag:(\d+)", w)]
        raise InputError(src_path, min(lines) if lines else None,
                         "no y stretch keeps every y distance; these constraints form a cycle: " + "; ".join(cycle))
    # the hard constraints hold (the lowest placement meets them); now the least-cost one
    m = cp_model.CpModel()
    lo = min(lowest.values())
    hi = max(lowest.values()) + max(t for _, _, t in anchors) + 1
    y = {n: m.NewIntVar(lo, hi, str(n)) for n in g.nodes}
    m.Add(y[source] == 0)
    cost = []
    for u, v, d in g.edges(data=True):
        m.Add(y[v] - y[u] >= d["weight"])
        if d["cost"]:
            cost.append(d["cost"] * (y[v] - y[u]))
    for a, b in contact_pairs(shapes, rules.reach):
        offset = b.sy1 - a.sy1
        moved = m.NewIntVar(0, hi - lo, f"moved_{a.idx}_{b.idx}")
        m.Add(moved >= y[b.B] - y[a.B] - offset)
        m.Add(moved >= offset - (y[b.B] - y[a.B]))
        cost.append(CONTACT_PAIR_COST * moved)
    for n, v in lowest.items():
        m.AddHint(y[n], v)
    m.Minimize(sum(cost))
    solver = cpsat_solver()
    status = solver.Solve(m)
    if status not in (cp_model.OPTIMAL, cp_model.FEASIBLE):
        raise InputError(src_path, None, f"the y stage's CP-SAT stopped without a placement ({solver.StatusName(status)})")
    # of the least-cost placements, the lowest: one answer, whatever the solver's path
    m.Add(sum(cost) <= int(solver.ObjectiveValue()))
    m.Minimize(sum(y.values()))
    status = solver.Solve(m)
    if status not in (cp_model.OPTIMAL, cp_model.FEASIBLE):
        raise InputError(src_path, None, f"the y stage's CP-SAT stopped without a placement ({solver.StatusName(status)})")
    for s in shapes:
        s.y1, s.y2 = solver.Value(y[s.B]), solver.Value(y[s.T])
    return g
