"""Benches of the PTL XOR2 (SPEC R5.1, R5.2, R11.2): our own ngspice benches, sharing no
measurement code with the characterizer, so that they are the independent simulation R11.2 asks.

  sizing      R5.1: pass-device and pull-up sizes swept on the CDL topology (tt, ss)
  kitcompare  R5.2: our extracted cell beside the kit's xor2_1 / xnor2_1 (SPICE, extracted
              layout, Liberty); our bench against our Liberty
  pathcheck   inv_1 -> xor2 -> xor2 -> inv_1 timed by OpenSTA on our Liberty against ngspice
  libcheck    R11.2: every Liberty entry type of every combinational cell of the cell table (both
              templates, the CI corners) against our own simulation between table indices
  seqcheck    R11.2: the same for every sequential cell (delay, clear / preset, power, capacitance,
              leakage per state, setup / hold, recovery / removal, min_pulse_width, limits)
  common      the plan (bench_plan.yaml), copies and decks, raw files, measurements, Liberty reading

Entry point: run_all() runs every bench (jobs side by side, one single-threaded ngspice each)
and writes <lib_root>/reports/dorow_xor2_1_sizing.md, dorow_xor2_1_vs_kit.md and one
<cell>_vs_liberty.md per logic cell (combinational and sequential).
"""
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from .. import cells as cell_table
from ..paths import BUILD, threads
from ..paths import run_dir as make_run_dir
from . import common, kitcompare, kitdff, libcheck, pathcheck, seqcheck, sizing

TEMPLATES = ("hd272", "hs333")
REPORTS = ("dorow_xor2_1_sizing.md", "dorow_xor2_1_vs_kit.md", kitdff.REPORT) + tuple(
    libcheck.report_name(c.name) for c in libcheck.logic_cells()) + tuple(
    seqcheck.report_name(c.name) for c in seqcheck.sequential_cells())


def run_all(templates=TEMPLATES, lib_root=None, run_dir=None, plan=None, xor_netlist=None):
    """Every bench for the built libraries under lib_root (default build/lib/<template>).

    Returns {"sizing": {corner: [SizeFigures]}, "kit": {tpl: bench}, "liberty_check": {tpl: [LibertyCheck]},
    "path": {(tpl, corner): PathResult}, "liberty_entries": {(cell, tpl, corner): entries.CellCheck},
    "sequential_entries": {(cell, tpl, corner): entries.CellCheck}, "reports": {name: path},
    "seconds": s} and writes the reports into <lib_root>/reports/. xor_netlist replaces the extracted
    dorow_xor2_1 netlist (before the layout exists: the hand CDL); the reports then say so, and the
    Liberty entries (which need every cell's layout and Liberty) are not run.
    """
    plan = plan or common.load_plan()
    lib_root = Path(lib_root or BUILD / "lib")
    run_dir = Path(run_dir or make_run_dir("bench"))
    t0 = time.perf_counter()
    jobs = [("sizing", c) for c in plan["sizing"]["corners"]]
    jobs += [("kit", t) for t in templates]
    jobs += [("path", (t, c)) for t in templates for c in plan["path"]["corners"]]
    jobs += [("path_no_skew", (t, plan["path"]["corners"][0])) for t in templates]
    if xor_netlist is None:
        jobs += [("liberty", job) for job in libcheck.jobs(templates)]
        jobs += [("sequential", job) for job in seqcheck.jobs(templates)]
    # the flip-flop beside the kit: one job per template and corner (the kit's runs are shared)
    dff_corners = plan["kit_compare_dff"]["corners"]
    jobs += [("kit_dff", (t, k)) for t in templates for k in dff_corners]

    def one(job):
        kind, arg = job
        if kind == "sizing":
            return sizing.simulate(arg, run_dir / f"sizing-{arg}", plan)
        if kind == "kit":
            return kitcompare.simulate(arg, lib_root / arg, run_dir / f"kit-{arg}", plan, xor_netlist)
        if kind == "liberty":
            cell, tpl, corner = arg
            return libcheck.check(cell_table.by_name(cell), tpl, corner, lib_root / tpl,
                                  run_dir / f"libent-{cell}-{tpl}-{corner}", plan)
        if kind == "kit_dff":
            tpl, corner = arg
            return kitdff.simulate(tpl, lib_root / tpl, run_dir / f"kitdff-{tpl}-{corner}", plan, netlist=xor_netlist and
                                   cell_table.by_name(plan["kit_compare_dff"]["cell"]).cdl, corners=[corner])
        if kind == "sequential":
            cell, tpl, corner = arg
            return seqcheck.check(cell_table.by_name(cell), tpl, corner, lib_root / tpl,
                                  run_dir / f"seqent-{cell}-{tpl}-{corner}", plan)
        tpl, corner = arg
        spec = pathcheck.MAIN if kind == "path" else pathcheck.NO_SKEW
        return pathcheck.check(tpl, lib_root / tpl, corner, run_dir / f"{kind}-{tpl}-{corner}", plan=plan,
                               xor_netlist=xor_netlist, spec=spec)

    with ThreadPoolExecutor(max_workers=max(1, min(threads(), len(jobs)))) as ex:
        results = dict(zip(jobs, ex.map(one, jobs)))
    out = {"sizing": {c: results[("sizing", c)] for c in plan["sizing"]["corners"]},
           "kit": {t: results[("kit", t)] for t in templates},
           "path": {arg: results[("path", arg)] for kind, arg in jobs if kind == "path"},
           "path_no_skew": {arg: results[("path_no_skew", arg)] for kind, arg in jobs if kind == "path_no_skew"},
           "liberty_entries": {arg: results[("liberty", arg)] for kind, arg in jobs if kind == "liberty"},
           "sequential_entries": {arg: results[("sequential", arg)] for kind, arg in jobs if kind == "sequential"},
           "kit_dff": {t: kitdff_merged([results[("kit_dff", (t, k))] for k in dff_corners]) for t in templates}}
    out["liberty_check"] = {
        t: kitcompare.liberty_check(out["kit"][t], lib_root / t / f"dorow_{t}__{plan['kit_compare']['corner']}.lib",
                                    plan) for t in templates}
    reports = lib_root / "reports"
    reports.mkdir(parents=True, exist_ok=True)
    texts = {REPORTS[0]: sizing.report(out["sizing"], plan),
             REPORTS[1]: kitcompare.report(out["kit"], out["liberty_check"], out["path"], plan, out["path_no_skew"]),
             REPORTS[2]: kitdff.report(out["kit_dff"], plan)}
    checks = list(out["liberty_entries"].values())
    for cell in dict.fromkeys(c.cell for c in checks):
        texts[libcheck.report_name(cell)] = libcheck.report(cell, checks, plan)
    seq = list(out["sequential_entries"].values())
    for cell in dict.fromkeys(c.cell for c in seq):
        texts[seqcheck.report_name(cell)] = seqcheck.report(cell, seq, plan)
    out["reports"] = {}
    for name, text in texts.items():
        (reports / name).write_text(text)
        out["reports"][name] = reports / name
    out["seconds"] = time.perf_counter() - t0
    return out


def kitdff_merged(per_corner):
    """One template's kitdff.simulate() figures from its jobs of one corner each."""
    out = dict(per_corner[0], corners={}, seconds=0.0)
    for f in per_corner:
        out["corners"].update(f["corners"])
        out["seconds"] += f["seconds"]
    return out


def datasheet_section(figures, tpl_name, plan=None):
    """The markdown section for dorow_xor2_1's datasheet of one template, from run_all()'s figures."""
    return kitcompare.datasheet_section(figures["kit"][tpl_name], figures["liberty_check"].get(tpl_name), plan)


def failures(figures):
    """Every gate of the benches that missed, as (check, text): the check's name is what a
    GAPS.md row names when the miss is a known gap."""
    out = []
    for (tpl, corner), r in figures["path"].items():
        if not r.passed:
            out.append(("path check", f"{tpl} {corner} path check: {r.text()}"))
    for tpl, checks in figures["liberty_check"].items():
        for c in checks:
            if not c.passed:
                out.append(("bench vs Liberty", f"{tpl} bench vs Liberty {c.related}->{c.pin} {c.sense} {c.quantity}: "
                                                f"Liberty {c.liberty_ps:.1f} ps, bench {c.bench_ps:.1f} ps"))
    for (cell, tpl, corner), c in figures.get("liberty_entries", {}).items():
        for e in c.misses():
            out.append((e.check, f"{tpl} {corner} {cell} {e.check}: {e.text()}"))
    for (cell, tpl, corner), c in figures.get("sequential_entries", {}).items():
        for e in c.misses():
            out.append((e.check, f"{tpl} {corner} {cell} {e.check}: {e.text()}"))
    if figures.get("kit_dff"):
        out += kitdff.failures(figures["kit_dff"])
    return out


def width_ok(sites, max_sites):
    """The width goal: a cell at most max_sites sites wide."""
    return sites <= max_sites


def tpd_ok(ours_ns, kit_ns):
    """The delay goal: our worst delay not above the kit cell's."""
    return ours_ns <= kit_ns

