"""Stage `solve`: minimum width in sites with OR-Tools CP-SAT (R2.3), re-proved with z3 (R2.4).

Seeds are fixed and every limit is a count (CP-SAT deterministic time and conflicts, z3
rlimit), so the same input gives the same answer on any machine.
"""
import time
from dataclasses import dataclass, field

from ortools.sat.python import cp_model

from ..errors import InputError
from .constrain import ORIGIN, WIDTH, lower_bound

CPSAT_SEED = 20261216
CPSAT_MAX_DETERMINISTIC_TIME = 60.0     # deterministic seconds (a count of work, not wall time)
CPSAT_MAX_CONFLICTS = 2_000_000
Z3_SEED = 20261216
Z3_RLIMIT = 50_000_000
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


def _model(problem, sites_fixed=None, sites_max=None):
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
    for shape, pitch, offset in problem.pin_tracks:
        k = m.NewIntVar(0, ub // pitch + 1, f"track_{shape.idx}")
        # the pin label's centre sits on an li1 track: L + R = 2 * (offset + k * pitch)
        m.Add(var[shape.L] + var[shape.R] == 2 * offset + 2 * pitch * k)
    return m, var, sites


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
    m, var, sites = _model(problem, sites_max=sites_max)
    m.Add(sites >= lb_sites)
    m.Minimize(sites)
    s = cpsat_solver()
    status = s.Solve(m)
    if status == cp_model.INFEASIBLE:
        raise InputError(problem.cell, None, f"no layout within {sites_max} sites: the pin tracks cannot be met")
    if status != cp_model.OPTIMAL:
        raise InputError(problem.cell, None, f"CP-SAT stopped at its count limit ({s.StatusName(status)})")
    best = int(s.Value(sites))
    # second pass at the minimum width: pack every shape to the left, for a stable drawing
    m2, var2, _ = _model(problem, sites_fixed=best)
    m2.Minimize(sum(v for n, v in var2.items() if n not in (ORIGIN, WIDTH)))
    s2 = cpsat_solver()
    status2 = s2.Solve(m2)
    if status2 not in (cp_model.OPTIMAL, cp_model.FEASIBLE):
        raise InputError(problem.cell, None, f"CP-SAT second pass failed ({s2.StatusName(status2)})")
    x = {n: int(s2.Value(v)) for n, v in var2.items()}
    return Solution(sites=best, x=x, lower_bound_sites=lb_sites, status="OPTIMAL",
                    seconds={"cpsat": time.perf_counter() - t0})


def z3_check(problem, sites, rlimit=Z3_RLIMIT):
    """z3 on the same constraints with the width fixed at `sites`: ('sat' | 'unsat' | 'unknown',
    the rlimit count it used).

    Stated in integer difference logic, which z3 decides by graph search rather than general
    integer arithmetic: every constraint is x[v] - x[u] >= d, the origin is 0, and a pin's track
    is a choice among the finitely many tracks inside the cell (x[L] equal to one of them).
    Limited by a count (rlimit), never by seconds."""
    import z3
    z3.set_param("smt.random_seed", Z3_SEED)
    z3.set_param("rlimit", rlimit)
    ctx = z3.Context()      # a context of its own: the verdict and the count owe nothing to earlier checks
    solver = z3.SolverFor("QF_IDL", ctx=ctx)
    var = {n: z3.Int(str(n), ctx) for n in problem.graph.nodes}
    width = sites * problem.site
    solver.add(var[ORIGIN] == 0)
    strongest = {}
    for u, v, data in problem.graph.edges(data=True):
        strongest[(u, v)] = max(strongest.get((u, v), data["weight"]), data["weight"])
    for n in problem.graph.nodes:
        solver.add(var[n] - var[ORIGIN] >= 0)
    for (u, v), w in sorted(strongest.items(), key=lambda e: (str(e[0][0]), str(e[0][1]))):
        solver.add(var[v] - var[u] >= w)
    solver.add(var[WIDTH] - var[ORIGIN] == width)
    for shape, pitch, offset in problem.pin_tracks:
        w = shape.x2 - shape.x1     # a label keeps its width: L + R = 2 L + w
        lefts = [offset + pitch * k - w // 2 for k in range(width // pitch + 1)
                 if (2 * offset + 2 * pitch * k - w) % 2 == 0]
        solver.add(z3.Or([var[shape.L] - var[ORIGIN] == c for c in lefts if 0 <= c <= width - w] or
                         [z3.BoolVal(False, ctx)]))
        solver.add(var[shape.R] - var[shape.L] == w)
    verdict = str(solver.check())
    stats = solver.statistics()
    used = int(stats.get_key_value("rlimit count")) if "rlimit count" in stats.keys() else 0
    return verdict, used


def prove(problem, solution):
    """R2.4: width - 1 site is UNSAT, and the CP-SAT width itself is SAT for z3."""
    t0 = time.perf_counter()
    solution.z3_at_width, used = z3_check(problem, solution.sites)
    solution.z3, used_below = z3_check(problem, solution.sites - 1) if solution.sites > 1 else ("unsat", 0)
    solution.z3_rlimit_used = used + used_below
    solution.seconds["z3"] = time.perf_counter() - t0
    return solution
