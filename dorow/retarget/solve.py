"""Stage `solve`: minimum width in sites with OR-Tools CP-SAT (R2.3), re-proved with z3 (R2.4).

Seeds are fixed and every limit is a count (CP-SAT deterministic time and conflicts, z3
rlimit), so the same input gives the same answer on any machine.
"""
from dataclasses import dataclass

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


def _solver():
    s = cp_model.CpSolver()
    s.parameters.random_seed = CPSAT_SEED
    s.parameters.num_workers = 1
    s.parameters.max_deterministic_time = CPSAT_MAX_DETERMINISTIC_TIME
    s.parameters.max_number_of_conflicts = CPSAT_MAX_CONFLICTS
    return s


def minimise(problem):
    lb_units = lower_bound(problem)
    lb_sites = max(1, -(-lb_units // problem.site))
    sites_max = max(problem.src_sites, lb_sites) + MAX_EXTRA_SITES
    m, var, sites = _model(problem, sites_max=sites_max)
    m.Add(sites >= lb_sites)
    m.Minimize(sites)
    s = _solver()
    status = s.Solve(m)
    if status == cp_model.INFEASIBLE:
        raise InputError(problem.cell, None, f"no layout within {sites_max} sites: the pin tracks cannot be met")
    if status != cp_model.OPTIMAL:
        raise InputError(problem.cell, None, f"CP-SAT stopped at its count limit ({s.StatusName(status)})")
    best = int(s.Value(sites))
    # second pass at the minimum width: pack every shape to the left, for a stable drawing
    m2, var2, _ = _model(problem, sites_fixed=best)
    m2.Minimize(sum(v for n, v in var2.items() if n not in (ORIGIN, WIDTH)))
    s2 = _solver()
    status2 = s2.Solve(m2)
    if status2 not in (cp_model.OPTIMAL, cp_model.FEASIBLE):
        raise InputError(problem.cell, None, f"CP-SAT second pass failed ({s2.StatusName(status2)})")
    x = {n: int(s2.Value(v)) for n, v in var2.items()}
    return Solution(sites=best, x=x, lower_bound_sites=lb_sites, status="OPTIMAL")


def z3_check(problem, sites):
    """z3 on the same constraints with the width fixed at `sites`: 'sat', 'unsat' or 'unknown'."""
    import z3
    z3.set_param("smt.random_seed", Z3_SEED)
    z3.set_param("rlimit", Z3_RLIMIT)
    solver = z3.Solver()
    var = {n: z3.Int(str(n)) for n in problem.graph.nodes}
    solver.add(var[ORIGIN] == 0)
    for n in problem.graph.nodes:
        solver.add(var[n] >= 0)
    for u, v, data in problem.graph.edges(data=True):
        solver.add(var[v] - var[u] >= data["weight"])
    solver.add(var[WIDTH] == sites * problem.site)
    for shape, pitch, offset in problem.pin_tracks:
        k = z3.Int(f"track_{shape.idx}")
        solver.add(k >= 0, var[shape.L] + var[shape.R] == 2 * offset + 2 * pitch * k)
    return str(solver.check())


def prove(problem, solution):
    """R2.4: width - 1 site is UNSAT, and the CP-SAT width itself is SAT for z3."""
    solution.z3_at_width = z3_check(problem, solution.sites)
    solution.z3 = z3_check(problem, solution.sites - 1) if solution.sites > 1 else "unsat"
    return solution
