"""The retargeter's benchmark (`make benchmark`, SPEC R2.7): every library cell and every test
cell retargeted hd272 -> hs333 one after another in this one process, one thread, printing
each cell's seconds per stage and the total. A benchmark, never a timed test: the figures are
printed and recorded (README), not asserted.

Mission limit: every cell in under 10 minutes (R2.7); our aim: under 60 s. z3's proof of each
cell is timed on its own (our aim: under 30 s a cell on one core).
"""
import os
import shutil
import time
from pathlib import Path

from .. import cells as cell_table
from ..paths import CASES, run_dir
from . import STAGES, retarget
from .solve import Z3_RLIMIT

MISSION_LIMIT_S = 600.0
AIM_S = 60.0
Z3_AIM_S = 30.0
COLUMNS = [*STAGES, "cpsat", "z3"]


def inputs():
    """(name, .mag path, kind) of every library cell and every test cell the project drew."""
    out = [(c.name, c.source_mag, c.kind) for c in cell_table.load()]
    out += [(c.name, c.source_mag, c.kind) for c in cell_table.load_cases()]
    out += [(p.stem, p, "logic") for p in sorted((CASES / "mag").glob("*.mag"))]
    return out


def run(out_dir):
    rows, t0 = [], time.perf_counter()
    for name, mag, kind in inputs():
        res = retarget(mag, "hd272", "hs333", Path(out_dir) / name, kind=kind)
        rows.append((name, res))
    return rows, time.perf_counter() - t0


def table(rows, total):
    head = ["cell", "devices", "sites hd272 -> hs333", "z3 width-1 / width", "z3 rlimit used", *COLUMNS, "total"]
    lines = ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    for name, r in rows:
        st = r.stage_seconds
        lines.append(f"| {name} | {r.devices} | {r.src_sites} -> {r.sites} | {r.z3} / {r.z3_at_width} | {r.z3_rlimit_used} | "
                     + " | ".join(f"{st.get(c, 0.0):.2f}" for c in COLUMNS) + f" | {r.seconds:.2f} |")
    per_stage = {c: sum(r.stage_seconds.get(c, 0.0) for _, r in rows) for c in COLUMNS}
    lines.append("| all | " + f"{sum(r.devices for _, r in rows)} | | | | "
                 + " | ".join(f"{per_stage[c]:.2f}" for c in COLUMNS) + f" | {total:.2f} |")
    worst_z3 = max(rows, key=lambda nr: nr[1].stage_seconds.get("z3", 0.0))
    lines += ["", f"total {total:.1f} s for {len(rows)} cells on one core "
                  f"(mission limit {MISSION_LIMIT_S:.0f} s: {'met' if total < MISSION_LIMIT_S else 'NOT MET'}; "
                  f"aim {AIM_S:.0f} s: {'met' if total < AIM_S else 'not met'})",
              f"slowest z3 proof: {worst_z3[0]} {worst_z3[1].stage_seconds.get('z3', 0.0):.1f} s "
              f"(aim under {Z3_AIM_S:.0f} s a cell); z3 rlimit {Z3_RLIMIT} a check"]
    return lines


def main(argv=None):
    os.environ.setdefault("OMP_NUM_THREADS", "1")
    out = run_dir("benchmark-retarget")
    shutil.rmtree(out)
    rows, total = run(out)
    for line in table(rows, total):
        print(line)
    return 0
