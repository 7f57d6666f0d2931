"""Stage `solve`: minimum width in sites with OR-Tools CP-SAT (R2.3), re-proved with z3 (R2.4).

z3's proof has two checks, each under its own count limit: one site less is unsat on the
constraint graph projected onto the nodes the width and the pin tracks read (the same
constraints, exactly, see `projection`), and CP-SAT's placement at its width is sat on the whole
graph with every position given (so every constraint holds for it). On the whole graph with
every position free, z3 runs past 50 M counts on the 36- and 38-device flip-flop cases (with set
and reset, with scan); the projected check needs about two thousand.

Seeds are fixed and every limit is a count (CP-SAT deterministic time and conflicts, z3
rlimit), so the same input gives the same answer on any machine.
"""
import time
from dataclasses import dataclass, field

import networkx as nx
from ortools.sat.python import cp_model

from ..errors import InputError
from .constrain import ORIGIN, WIDTH, lower_bound
from .shapes import longest_paths

CPSAT_SEED = 20261216
CPSAT_MAX_DETERMINISTIC_TIME = 60.0     # deterministic seconds (a count of work, not wall time)
CPSAT_MAX_CONFLICTS = 2_000_000
Z3_SEED = 20261216
Z3_RLIMIT = 10_000_000
MAX_EXTRA_SITES = 16                     # search bound above the source width


@dataclass
class Solution:
    sites: int
    x: dict               # node -> position (grid units)
    lower_bound_sites: int
    status: str           # OPTIMAL
    z3: str = "not run"   # unsat (width - 1 site impossible) | sat | unknown
    z3_at_width: str = "not run"
    seconds: dict = field(default_factory=dict)   # cpsat, z3: wall seconds of each
    z3_rlimit_used: int = 0                      # z3's count of work, both checks (limit Z3_RLIMIT each)
    z3_checks: dict = field(default_factory=dict)  # check -> (verdict, rlimit count, seconds)


def _model(problem, sites_fixed=None, sites_max=None, pins=None):
    """The CP-SAT model; `pins`: the pins whose track constraint it holds (default: every pin)."""
    m = cp_model.CpModel()
    g = problem.graph
    ub = problem.site * (sites_max if sites_max is not None else sites_fixed)
    var = {n: m.NewIntVar(0, ub, str(n)) for n in g.nodes}
    m.Add(var[ORIGIN] == 0)
    for u, v, data in g.edges(data=True):
        m.Add(var[v] - var[u] >= data["weight"])
    sites = m.NewIntVar(1, ub // problem.site, "sites")
    m.Add(var[WIDTH] == sites * problem.site)
    if sites_fixed is not None:
        m.Add(sites == sites_fixed)
    _tracks(m, var, problem, ub, pins)
    return m, var, sites


def _tracks(m, var, problem, ub, pins=None):
    """Each pin (of `pins`, default all) has one landing spot whose centre is on an li1 track."""
    for pin, spots, pitch, offset in problem.pin_tracks:
        if pins is not None and pin not in pins:
            continue
        on_track = []
        for spot in spots:
            # this landing spot's centre on an li1 track: L + R = 2 * (offset + k * pitch)
            on = m.NewBoolVar(f"on_track_{spot.idx}")
            k = m.NewIntVar(0, ub // pitch + 1, f"track_{spot.idx}")
            m.Add(var[spot.L] + var[spot.R] == 2 * offset + 2 * pitch * k).OnlyEnforceIf(on)
            on_track.append(on)
        m.AddBoolOr(on_track)       # a pin needs one landing spot on a track


def _fits(problem, sites, least):
    """CP-SAT's status for a layout exactly `sites` wide: each pair's strongest constraint, the
    tracks, and the least solution of the constraints alone (`least`, longest paths) as a hint."""
    m = cp_model.CpModel()
    ub = problem.site * sites
    var = {n: m.NewIntVar(0, ub, str(n)) for n in problem.graph.nodes}
    m.Add(var[ORIGIN] == 0)
    m.Add(var[WIDTH] == ub)
    for (u, v), w in _strongest(problem).items():
        m.Add(var[v] - var[u] >= w)
    _tracks(m, var, problem, ub)
    for n, value in least.items():
        m.AddHint(var[n], value)
    return cpsat_solver().Solve(m)


def _untrackable(problem, sites_max):
    """InputError naming the pins none of whose landing spots can reach an li1 track (each alone,
    or all of them when only together they cannot)."""
    alone = []
    for pin, spots, _, _ in problem.pin_tracks:
        m = _model(problem, sites_max=sites_max, pins={pin})[0]
        if cpsat_solver().Solve(m) == cp_model.INFEASIBLE:
            alone.append((pin, spots))
    named = alone or [(pin, spots) for pin, spots, _, _ in problem.pin_tracks]
    lines = sorted(s.line for _, spots in named for s in spots)
    what = ", ".join(f"{pin} (label line{'s' if len(spots) > 1 else ''} {', '.join(str(s.line) for s in spots)})"
                     for pin, spots in named)
    together = "" if alone else " together"
    return InputError(problem.src_path or problem.cell, lines[0] if lines else None,
                      f"no layout within {sites_max} sites: no landing spot of pin{'s' if len(named) > 1 else ''} "
                      f"{what} can reach an li1 track{together}")


def cpsat_solver():
    """A CP-SAT solver with our fixed seed, one worker and count limits (never seconds)."""
    s = cp_model.CpSolver()
    s.parameters.random_seed = CPSAT_SEED
    s.parameters.num_workers = 1
    s.parameters.max_deterministic_time = CPSAT_MAX_DETERMINISTIC_TIME
    s.parameters.max_number_of_conflicts = CPSAT_MAX_CONFLICTS
    return s


def minimise(problem):
    t0 = time.perf_counter()
    lb_units = lower_bound(problem)
    lb_sites = max(1, -(-lb_units // problem.site))
    sites_max = max(problem.src_sites, lb_sites) + MAX_EXTRA_SITES
    # the least width: each width from the graph's lower bound up, until one fits; every width
    # below it is infeasible (a definite answer, never a stop at the count limit)
    least, _ = longest_paths(problem.graph, ORIGIN)
    best = None
    for n in range(lb_sites, sites_max + 1):
        status = _fits(problem, n, least)
        if status in (cp_model.OPTIMAL, cp_model.FEASIBLE):
            best = n
            break
        if status != cp_model.INFEASIBLE:
            raise InputError(problem.src_path or problem.cell, None,
                             f"CP-SAT stopped at its count limit at {n} sites ({cp_model.CpSolver().StatusName(status)})")
    if best is None:
        raise _untrackable(problem, sites_max)
    # second pass at the minimum width: the least total width of the shapes that may grow
    # (wires and diffusion: less capacitance), then every shape packed to the left, for one
    # stable drawing; the weight puts a grid unit of shape width above any packing
    m2, var2, _ = _model(problem, sites_fixed=best)
    grow = [s for s in problem.shapes if not s.fixed]
    weight = len(var2) * best * problem.site + 1
    m2.Minimize(weight * sum(var2[s.R] - var2[s.L] for s in grow)
                + sum(v for n, v in var2.items() if n not in (ORIGIN, WIDTH)))
    s2 = cpsat_solver()
    status2 = s2.Solve(m2)
    if status2 not in (cp_model.OPTIMAL, cp_model.FEASIBLE):
        raise InputError(problem.cell, None, f"CP-SAT second pass failed ({s2.StatusName(status2)})")
    x = {n: int(s2.Value(v)) for n, v in var2.items()}
    return Solution(sites=best, x=x, lower_bound_sites=lb_sites, status="OPTIMAL",
                    seconds={"cpsat": time.perf_counter() - t0})


def projection(problem):
    """The constraint graph projected onto the nodes the width and the tracks read (the origin,
    the width, each landing spot's left edge): {(u, v): d} meaning x[v] - x[u] >= d, where d is
    the longest path from u to v in the whole graph.

    The same constraints, smaller (exact): with those nodes fixed, the rest of a system of
    difference constraints is satisfiable exactly when no cycle through the fixed nodes has a
    positive weight, and every such cycle is made of longest paths between them. The whole
    graph has no positive cycle of its own (lower_bound). Longest paths: Dijkstra on the weights
    reduced by the least solution from the origin (Johnson), all of them >= 0."""
    keys = [ORIGIN, WIDTH] + [s.L for _, spots, _, _ in problem.pin_tracks for s in spots]
    pot, cycle = longest_paths(problem.graph, ORIGIN)
    if cycle:
        lower_bound(problem)            # raises, naming the rules on the cycle
    reduced = nx.DiGraph()
    reduced.add_weighted_edges_from((u, v, pot[v] - pot[u] - w) for (u, v), w in _strongest(problem).items())
    out = {}
    for u in keys:
        dist = nx.single_source_dijkstra_path_length(reduced, u)
        for v in keys:
            if v != u and v in dist:
                out[(u, v)] = pot[v] - pot[u] - dist[v]
    return out


def _name(node):
    """An SMT-LIB symbol for a graph node: ('L', 12) -> L_12, ORIGIN -> ORIGIN."""
    return node if isinstance(node, str) else "_".join(str(p) for p in node)


def _smt(d):
    return str(d) if d >= 0 else f"(- {-d})"


def _z3_run(nodes, constraints, rlimit):
    """Integer difference logic in SMT-LIB text, solved by z3 in a context of its own (the verdict
    and the count owe nothing to earlier checks): nodes, constraints as SMT-LIB terms ->
    (verdict, rlimit count used). The text is parsed by z3 itself, so the model is built at
    C++ speed however many constraints the cell has."""
    import z3
    z3.set_param("smt.random_seed", Z3_SEED)
    z3.set_param("rlimit", rlimit)
    ctx = z3.Context()
    solver = z3.SolverFor("QF_IDL", ctx=ctx)
    text = "".join(f"(declare-fun {_name(n)} () Int)\n" for n in nodes)
    text += "".join(f"(assert {c})\n" for c in constraints)
    solver.from_string(text)
    verdict = str(solver.check())
    stats = solver.statistics()
    used = int(stats.get_key_value("rlimit count")) if "rlimit count" in stats.keys() else 0
    return verdict, used


def _track_lefts(spot, pitch, offset, width):
    """Left edges (grid units) at which a landing spot's centre is on an li1 track inside the cell."""
    w = spot.x2 - spot.x1
    return [offset + pitch * k - w // 2 for k in range(width // pitch + 1)
            if (2 * offset + 2 * pitch * k - w) % 2 == 0 and 0 <= offset + pitch * k - w // 2 <= width - w]


def _common(problem, sites, edges):
    """The constraints both checks share: origin 0, width fixed, every edge, each pin's tracks."""
    width = sites * problem.site
    out = [f"(= {ORIGIN} 0)", f"(= (- {WIDTH} {ORIGIN}) {width})"]
    out += [f"(>= (- {_name(v)} {_name(u)}) {_smt(d)})"
            for (u, v), d in sorted(edges.items(), key=lambda e: (str(e[0][0]), str(e[0][1])))]
    for _, spots, pitch, offset in problem.pin_tracks:
        choices = [f"(= (- {_name(s.L)} {ORIGIN}) {c})" for s in spots for c in _track_lefts(s, pitch, offset, width)]
        out.append(f"(or {' '.join(choices)})" if len(choices) > 1 else choices[0] if choices else "false")
    return out


def _strongest(problem):
    out = {}
    for u, v, data in problem.graph.edges(data=True):
        out[(u, v)] = max(out.get((u, v), data["weight"]), data["weight"])
    return out


def z3_check(problem, sites, rlimit=Z3_RLIMIT, edges=None):
    """z3 on the projected constraints (`edges`, default projection(problem)) with the width fixed
    at `sites`: ('sat' | 'unsat' | 'unknown', the rlimit count it used).

    Integer difference logic, which z3 decides by graph search: every constraint is
    x[v] - x[u] >= d, the origin is 0, and a pin's track is a choice among its landing spots and
    the finitely many tracks inside the cell (a spot's left edge equal to one of them). Limited
    by a count (rlimit), never by seconds."""
    edges = projection(problem) if edges is None else edges
    nodes = sorted({n for e in edges for n in e} | {ORIGIN, WIDTH}, key=str)
    return _z3_run([_name(n) for n in nodes], _common(problem, sites, edges), rlimit)


def z3_check_full(problem, sites, rlimit=Z3_RLIMIT, fixed=None):
    """z3 on the whole constraint graph at `sites`, every node a variable; `fixed`: {node: value}
    to pin (CP-SAT's placement: z3 then confirms it meets every constraint)."""
    nodes = sorted(problem.graph.nodes, key=str)
    extra = [f"(= (- {_name(n)} {ORIGIN}) {_smt(v)})" for n, v in sorted((fixed or {}).items(), key=lambda kv: str(kv[0]))]
    return _z3_run([_name(n) for n in nodes], _common(problem, sites, _strongest(problem)) + extra, rlimit)


def prove(problem, solution):
    """R2.4: width - 1 site is UNSAT on the projected constraints, and CP-SAT's placement at its
    width meets every constraint of the whole graph for z3 (SAT with every position given)."""
    t0 = time.perf_counter()
    edges = projection(problem)
    t1 = time.perf_counter()
    solution.z3_at_width, used = z3_check_full(problem, solution.sites, fixed=solution.x)
    t2 = time.perf_counter()
    solution.z3, used_below = z3_check(problem, solution.sites - 1, edges=edges) if solution.sites > 1 else ("unsat", 0)
    t3 = time.perf_counter()
    solution.z3_rlimit_used = used + used_below
    solution.z3_checks = {"width": (solution.z3_at_width, used, t2 - t1),
                          "width-1": (solution.z3, used_below, t3 - t2)}
    solution.seconds["projection"] = t1 - t0
    solution.seconds["z3"] = t3 - t0
    return solution
