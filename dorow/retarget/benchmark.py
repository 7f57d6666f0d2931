"""The retargeter's benchmark (`make benchmark`, SPEC R2.7): every library cell and every test
cell retargeted hd272 -> hs333 one after another in this one process, one thread, printing
each cell's seconds per stage and the total. A benchmark, never a timed test: the figures are
printed and recorded (README), not asserted.

Mission limit: every cell in under 10 minutes (R2.7); our aim: under 60 s. Each of z3's two
checks is counted and timed on its own (our aim: under 30 s a check on one core): width - 1 on the
projected constraints, and CP-SAT's placement at the width on the whole graph.

`--whole` also runs z3 at width - 1 on the whole graph, every node a variable (the proof before
the projection), and prints its count or "unknown" past WHOLE_RLIMIT.
"""
import os
import shutil
import time
from pathlib import Path

from .. import cells as cell_table
from ..paths import CASES, run_dir
from . import STAGES, retarget
from .solve import Z3_RLIMIT, z3_check_full

MISSION_LIMIT_S = 600.0
AIM_S = 60.0
Z3_AIM_S = 30.0
COLUMNS = [*STAGES, "cpsat", "z3"]
WHOLE_RLIMIT = 50_000_000          # the whole-graph proof's count limit before the projection


def inputs():
    """(name, .mag path, kind) of every library cell and every test cell the project drew."""
    out = [(c.name, c.source_mag, c.kind) for c in cell_table.load()]
    out += [(c.name, c.source_mag, c.kind) for c in cell_table.load_cases()]
    out += [(p.stem, p, "logic") for p in sorted((CASES / "mag").glob("*.mag"))]
    return out


def run(out_dir, whole=False):
    rows, t0 = [], time.perf_counter()
    for name, mag, kind in inputs():
        res = retarget(mag, "hd272", "hs333", Path(out_dir) / name, kind=kind)
        rows.append((name, res))
    total = time.perf_counter() - t0
    if whole:       # after the timed run: the old proof, for the record
        for name, res in rows:
            t = time.perf_counter()
            verdict, used = z3_check_full(res.stages["problem"], res.sites - 1, rlimit=WHOLE_RLIMIT) \
                if res.sites > 1 else ("unsat", 0)
            res.z3_checks["whole width-1"] = (verdict, used, time.perf_counter() - t)
    return rows, total


def table(rows, total):
    checks = ["width-1", "width"] + (["whole width-1"] if any("whole width-1" in r.z3_checks for _, r in rows) else [])
    head = ["cell", "devices", "sites hd272 -> hs333", "lower bound", *(f"z3 {c}: verdict, count, s" for c in checks),
            *COLUMNS, "total"]
    lines = ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]

    def check(r, c):
        verdict, used, secs = r.z3_checks.get(c, ("not run", 0, 0.0))
        return f"{verdict}, {used}, {secs:.2f}"
    for name, r in rows:
        st = r.stage_seconds
        lines.append(f"| {name} | {r.devices} | {r.src_sites} -> {r.sites} | {r.lower_bound_sites} | "
                     + " | ".join(check(r, c) for c in checks) + " | "
                     + " | ".join(f"{st.get(c, 0.0):.2f}" for c in COLUMNS) + f" | {r.seconds:.2f} |")
    per_stage = {c: sum(r.stage_seconds.get(c, 0.0) for _, r in rows) for c in COLUMNS}
    lines.append("| all | " + f"{sum(r.devices for _, r in rows)} | | | " + " | " * len(checks)
                 + " | ".join(f"{per_stage[c]:.2f}" for c in COLUMNS) + f" | {total:.2f} |")
    slowest = max(((name, c, r.z3_checks[c]) for name, r in rows for c in ("width-1", "width") if c in r.z3_checks),
                  key=lambda t: t[2][2])
    lines += ["", f"total {total:.1f} s for {len(rows)} cells on one core "
                  f"(mission limit {MISSION_LIMIT_S:.0f} s: {'met' if total < MISSION_LIMIT_S else 'NOT MET'}; "
                  f"aim {AIM_S:.0f} s: {'met' if total < AIM_S else 'not met'})",
              f"slowest z3 check: {slowest[0]} {slowest[1]} {slowest[2][2]:.1f} s, count {slowest[2][1]} "
              f"(aim under {Z3_AIM_S:.0f} s a check; rlimit {Z3_RLIMIT} a check)"]
    return lines


def main(argv=None):
    os.environ.setdefault("OMP_NUM_THREADS", "1")
    out = run_dir("benchmark-retarget")
    shutil.rmtree(out)
    rows, total = run(out, whole="--whole" in (argv or []))
    for line in table(rows, total):
        print(line)
    return 0
