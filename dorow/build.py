"""Build and sign off the library: the main job (`make library`, `python -m dorow build`).

Stages, in the order CI climbs them (R9): prepare (source cells / retarget, LEF) ->
physical (GDS, Magic + KLayout DRC in context, LVS, extraction) -> timing (ngspice per cell
per corner) -> views (Liberty, Verilog, datasheet) -> block. Each job runs in its own run
folder; jobs run side by side on the cores this session has.
"""
import contextlib
import json
import shutil
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import asdict, is_dataclass
from pathlib import Path

from . import cells as cell_table
from . import gaps, magfile
from . import template as templates
from .paths import BUILD, CI_CORNERS, CORNERS, LIB, run_dir, threads
from .retarget import retarget
from .views import lef as lef_view

SOURCE = "hd272"
TARGETS = ("hs333",)
TEMPLATES = (SOURCE,) + TARGETS


def lib_dir(tpl_name):
    return BUILD / "lib" / tpl_name


def mag_dir(tpl_name):
    return lib_dir(tpl_name) / "mag"


def library_name(tpl_name):
    return f"dorow_{tpl_name}"


# The main job prints one line per finished job; the test ladder leaves this None (quiet).
PROGRESS = None
_progress_lock = threading.Lock()


def progress(what, seconds):
    """One line per finished job: template, cell, stage, seconds (and time since the start)."""
    if PROGRESS is not None:
        with _progress_lock:
            PROGRESS(what, seconds)


@contextlib.contextmanager
def timed(what):
    """A job run in the main thread, reported through progress() when it ends."""
    t0 = time.perf_counter()
    yield
    progress(what, time.perf_counter() - t0)


def pool_map(fn, jobs, label=None):
    """Run fn(*job) for every job on the cores we have; results in job order. With `label`
    (job -> "template cell stage"), each finished job is reported through progress()."""
    jobs = list(jobs)

    def one(job):
        t0 = time.perf_counter()
        out = fn(*job)
        if label is not None:
            progress(label(*job), time.perf_counter() - t0)
        return out
    with ThreadPoolExecutor(max_workers=max(1, min(threads(), len(jobs) or 1))) as ex:
        return list(ex.map(one, jobs))


# -- stage 1: prepare ---------------------------------------------------------------------

def prepare(tpl_name, cells=None):
    """Cell .mag and LEF for one template; for a target, the retargeter makes them.
    Returns {cell: retarget Result or None}."""
    cells = cells or cell_table.load()
    tpl = templates.load(tpl_name)
    out = mag_dir(tpl_name)
    out.mkdir(parents=True, exist_ok=True)
    info = {}
    lefs = []
    for c in cells:
        t0 = time.perf_counter()
        if tpl_name == SOURCE:
            shutil.copyfile(c.source_mag, out / f"{c.name}.mag")
            cell = magfile.read(out / f"{c.name}.mag")
            (out / f"{c.name}.lef").write_text(lef_view.cell_lef(cell, tpl))
            info[c.name] = None
        else:
            info[c.name] = retarget(c.source_mag, SOURCE, tpl_name, out, kind=c.kind)
        progress(f"{tpl_name} {c.name} {'source .mag + LEF' if tpl_name == SOURCE else 'retarget + LEF'}",
                 time.perf_counter() - t0)
        lefs.append((out / f"{c.name}.lef").read_text())
    (lib_dir(tpl_name) / f"{library_name(tpl_name)}.lef").write_text(lef_view.library_lef(lefs))
    from .views import techlef
    techlef.write_tech_lef(tpl, lib_dir(tpl_name))
    if tpl_name != SOURCE:
        (lib_dir(tpl_name) / "retarget_report.md").write_text(retarget_report(tpl_name, info))
    # GDS of every cell, each job writing only its own file
    from .tools import magic
    gds_dir = lib_dir(tpl_name) / "gds"
    gds_dir.mkdir(parents=True, exist_ok=True)
    pool_map(lambda name: magic.write_gds([out], name, gds_dir / f"{name}.gds", run_dir(f"{tpl_name}-{name}-gds")),
             [(c.name,) for c in cells], label=lambda name: f"{tpl_name} {name} GDS")
    return info


def retarget_report(tpl_name, info):
    """R2.6: every forced change (cell, device, old, new, rule), and each cell's widths."""
    lines = [f"# Retarget report: {SOURCE} -> {tpl_name}", "",
             "Forced changes to devices (R2.6): a device keeps W and L unless a rule forces a change.", "",
             "| cell | device | size | old um | new um | rule |", "|---|---|---|---|---|---|"]
    forced = [(name, f) for name, r in info.items() for f in r.forced]
    for name, (shape, what, old, new, rule) in forced:
        lines.append(f"| {name} | {shape.layer} line {shape.line} | {what} | {old / 1000:.3f} | {new / 1000:.3f} | {rule} |")
    if not forced:
        lines.append("| (none) | | | | | |")
    lines += ["", "Widths (CP-SAT minimum, z3 proof of width - 1 site):", "",
              "| cell | source sites | target sites | graph lower bound | z3 at width - 1 | z3 at width | grid snaps |",
              "|---|---|---|---|---|---|---|"]
    for name, r in info.items():
        lines.append(f"| {name} | {r.src_sites} | {r.sites} | {r.lower_bound_sites} | {r.z3} | {r.z3_at_width} | {len(r.snapped)} |")
    return "\n".join(lines) + "\n"


# -- stage 2: physical sign-off -----------------------------------------------------------

def physical(tpl_name, cell_name, tap_cell="dorow_tap_1"):
    """GDS; Magic full DRC and the KLayout deck on the cell alone, tapped and in an array;
    LVS against the hand CDL; PEX netlist for simulation."""
    from .tools import magic
    rd = run_dir(f"{tpl_name}-{cell_name}-physical")
    mags = [mag_dir(tpl_name)]
    gds_dir = lib_dir(tpl_name) / "gds"
    out = signoff(mags, cell_name, cell_table.by_name(cell_name).cdl, gds_dir / f"{cell_name}.gds", rd,
                  tap_cell=tap_cell, tap_gds=gds_dir / f"{tap_cell}.gds")
    spice_dir = lib_dir(tpl_name) / "spice"
    spice_dir.mkdir(parents=True, exist_ok=True)
    pex = magic.extract_pex(mags, cell_name, rd / "pex")
    shutil.copyfile(pex, spice_dir / f"{cell_name}.pex.spice")
    out["pex"] = str(spice_dir / f"{cell_name}.pex.spice")
    return out


def signoff(mag_dirs, cell_name, cdl, gds, rd, tap_cell="dorow_tap_1", tap_gds=None, others=None, contexts=None):
    """One cell's DRC (Magic full style and the kit's KLayout deck, per context) and netgen LVS
    against its hand CDL. `mag_dirs` hold the cell, the tap and the neighbours (`others`, default:
    every other logic cell of the table); a missing `gds` or `tap_gds` is written from its .mag."""
    from .tools import klayout_drc, magic, netgen
    rd = Path(rd)
    gds, tap_gds = Path(gds), Path(tap_gds) if tap_gds else rd / "gds" / f"{tap_cell}.gds"
    for name, path in ((cell_name, gds), (tap_cell, tap_gds)):
        if not path.is_file():
            magic.write_gds(mag_dirs, name, path, rd / "gds")
    out = {"drc_magic": {}, "drc_klayout": {}, "drc_magic_rules": {}, "drc_klayout_rules": {}}
    for context in contexts or magic.CONTEXTS:
        res = magic.drc(mag_dirs, cell_name, rd / f"magic-{context}", context, tap_cell=tap_cell, others=others)
        out["drc_magic"][context] = res.count
        out["drc_magic_rules"][context] = res.by_rule
        ctx_gds = rd / f"{cell_name}__{context}.gds"
        top = klayout_drc.build_context(gds, cell_name, context, ctx_gds, tap_cell=tap_cell,
                                        tap_gds=tap_gds, mag_dirs=mag_dirs, others=others)
        kres = klayout_drc.drc(ctx_gds, top, rd / f"klayout-{context}")
        out["drc_klayout"][context] = kres.count
        out["drc_klayout_rules"][context] = kres.by_rule
    lvs_spice = magic.extract_lvs(mag_dirs, cell_name, rd / "lvs")
    lvs = netgen.lvs(lvs_spice, cell_name, cdl, cell_name, rd / "netgen")
    out["lvs_match"] = lvs.match
    out["lvs_summary"] = lvs.summary
    out["gds"] = str(gds)
    return out


def jsonable(obj):
    if is_dataclass(obj):
        return jsonable(asdict(obj))
    if isinstance(obj, dict):
        return {str(k): jsonable(v) for k, v in obj.items()}
    if isinstance(obj, (list, tuple)):
        return [jsonable(v) for v in obj]
    if isinstance(obj, Path):
        return str(obj)
    return obj


# -- stage 3: timing ----------------------------------------------------------------------

def timing(tpl_name, cell_name, corner):
    """ngspice on the extracted netlist: NLDM tables (logic cells), the function check
    against the Verilog model (done in `views`, which owns the Verilog), tap DC test."""
    from . import charz, functional
    c = cell_table.by_name(cell_name)
    pex = lib_dir(tpl_name) / "spice" / f"{cell_name}.pex.spice"
    rd = run_dir(f"{tpl_name}-{cell_name}-{corner}-timing")
    if c.kind == "tap":
        return {"tap_dc": functional.tap_dc_test(pex, corner, rd)}
    result = charz.characterize(c, pex, corner, rd)
    result.width_um = cell_width_um(tpl_name, cell_name)
    return {"timing": result}


def cell_width_um(tpl_name, cell_name):
    cell = magfile.read(mag_dir(tpl_name) / f"{cell_name}.mag")
    return int(cell.prop("FIXED_BBOX").split()[2]) * 5 / 1000.0


# -- stage 4: views -----------------------------------------------------------------------

def views(tpl_name, timings, corners):
    """Liberty per corner, Verilog (delays from the tt Liberty), datasheets."""
    from .views import liberty, verilog
    tpl = templates.load(tpl_name)
    cells = cell_table.load()
    out = {}
    for corner in corners:
        results = [timings[(c.name, corner)]["timing"] for c in cells if (c.name, corner) in timings
                   and "timing" in timings[(c.name, corner)]]
        widths = {c.name: cell_width_um(tpl_name, c.name) for c in cells}
        # cells without arcs (tap) still belong in the Liberty: area and power pins
        for c in cells:
            if c.kind == "tap":
                from .charz import CellTiming
                first = results[0]
                results.append(CellTiming(cell=c.name, corner=corner, vdd=first.vdd, temperature=first.temperature,
                                          functions={}, inputs=[], width_um=widths[c.name]))
        path = lib_dir(tpl_name) / liberty.liberty_filename(tpl_name, corner)
        path.write_text(liberty.write_liberty(liberty.library_name(tpl_name, corner), corner, tpl, results, widths=widths))
        out[corner] = path
    tt = out.get("tt_025C_1v80") or next(iter(out.values()))
    v = lib_dir(tpl_name) / f"{library_name(tpl_name)}.v"
    v.write_text(verilog.write_verilog(liberty.library_name(tpl_name, "tt_025C_1v80"), cells, tt))
    out["verilog"] = v
    return out


def function_checks(tpl_name, corners):
    """R8/R9: ngspice on the extracted netlist matches the Verilog model in every valid input
    state, and every output sits within the plan's swing limit of its rail."""
    from . import functional
    verilog = lib_dir(tpl_name) / f"{library_name(tpl_name)}.v"
    jobs = [(c, corner) for c in cell_table.load() if c.has_logic for corner in corners]

    def one(c, corner):
        pex = lib_dir(tpl_name) / "spice" / f"{c.name}.pex.spice"
        rd = run_dir(f"{tpl_name}-{c.name}-{corner}-function")
        if c.is_sequential:     # clock-edge sequences, released near the Liberty's constraints
            from . import sequences
            from .views import liberty
            lib = lib_dir(tpl_name) / liberty.liberty_filename(tpl_name, corner)
            return (c.name, corner), sequences.check_sequence(c, pex, corner, verilog, lib, rd)
        return (c.name, corner), functional.check_function(c, pex, corner, verilog, rd)
    return dict(pool_map(one, jobs, label=lambda c, corner: f"{tpl_name} {c.name} function+swing {corner}"))


# -- stage 5: the central cells' benches (both templates) ----------------------------------

BENCH_TEMPLATES = ("hd272", "hs333")


def reports_dir():
    return BUILD / "lib" / "reports"


def benches():
    """Sizing, beside the kit, path check (dorow.bench) on the built libraries; reports into
    build/lib/reports/."""
    from . import bench
    return bench.run_all(BENCH_TEMPLATES, reports_dir().parent, run_dir("bench"))


def bench_sections(figs):
    """{template: {cell: datasheet lines}} from the benches' figures."""
    from . import bench
    plan = bench.common.load_plan()
    cell, dff = plan["kit_compare"]["cell"], plan["kit_compare_dff"]["cell"]
    out = {t: {cell: bench.datasheet_section(figs, t).splitlines()} for t in BENCH_TEMPLATES}
    for t in BENCH_TEMPLATES:
        if t in figs.get("kit_dff", {}):
            section = bench.kitdff.datasheet_section(figs["kit_dff"][t], t, plan)
            out[t][dff] = section.splitlines() if isinstance(section, str) else list(section)
    return out


def bench_lines(figs):
    """One line per path check (template, corner): STA against ngspice."""
    return [f"path check {t} {k}: {r.text()}" for (t, k), r in figs["path"].items()]


# -- the main job -------------------------------------------------------------------------

# what a block flow reads (R4: the technology LEF with our SITE, the cell LEF, Liberty per corner, Verilog)
COMMITTED_VIEWS = ("{lib}_tech.tlef", "{lib}.lef", "{lib}__tt_025C_1v80.lib", "{lib}__ss_100C_1v60.lib", "{lib}.v",
                   "retarget_report.md")


def committed_views(tpl_name):
    lib = library_name(tpl_name)
    names = [n.format(lib=lib) for n in COMMITTED_VIEWS]
    names += [f"datasheet/{c.name}.md" for c in cell_table.load()]
    return [n for n in names if (lib_dir(tpl_name) / n).exists() or (LIB / tpl_name / n).exists()]


def update_committed_reports():
    """build/lib/reports/*.md -> lib/reports/ (the central cells' sizing and kit reports)."""
    for src in sorted(reports_dir().glob("*.md")):
        dst = LIB / "reports" / src.name
        dst.parent.mkdir(parents=True, exist_ok=True)
        shutil.copyfile(src, dst)


def update_committed(tpl_name):
    for name in committed_views(tpl_name):
        src = lib_dir(tpl_name) / name
        if src.exists():
            dst = LIB / tpl_name / name
            dst.parent.mkdir(parents=True, exist_ok=True)
            shutil.copyfile(src, dst)


def build_all(tpl_names=TEMPLATES, corners=CI_CORNERS, with_block=True, log=print):
    t0 = time.perf_counter()
    summary = {"templates": {}, "cores": threads()}
    cells = cell_table.load()
    for t in tpl_names:
        info = prepare(t, cells)
        phys = dict(zip([c.name for c in cells], pool_map(physical, [(t, c.name) for c in cells],
                                                                      label=lambda t, n: f"{t} {n} DRC+LVS+PEX")))
        jobs = [(t, c.name, corner) for c in cells for corner in corners]
        tim = dict(zip([(c, k) for _, c, k in jobs],
                       pool_map(timing, jobs, label=lambda t, n, k: f"{t} {n} ngspice {k}")))
        with timed(f"{t} all cells Liberty + Verilog"):
            paths = views(t, tim, corners)
        func = function_checks(t, corners)
        summary["templates"][t] = {"retarget": info, "physical": phys, "timing": tim, "function": func,
                                   "views": paths}
    extras = {}
    if all(t in tpl_names for t in BENCH_TEMPLATES):
        with timed("hd272+hs333 dorow_xor2_1 benches (sizing, beside the kit, path check)"):
            figs = benches()
        summary["bench"] = figs
        extras = bench_sections(figs)
        for line in bench_lines(figs):
            log(line)
    from .views import datasheet
    for t, s in summary["templates"].items():
        with timed(f"{t} all cells datasheets"):
            datasheet.write_all(t, cells, s["timing"], s["physical"], s["retarget"], lib_dir(t), s["function"],
                                extras.get(t))
    if with_block:
        from .block import build_block
        for t in TARGETS:
            if t in tpl_names:
                b = build_block(t, lib_dir(t), run_dir(f"{t}-block"))
                summary["block"] = b
                log(f"block {t}: {b.cells_placed}; DRC magic {b.drc_magic} klayout {b.drc_klayout}; "
                    f"LVS {'match' if b.lvs_match else 'MISMATCH'}; router DRC {b.drt_violations}")
                log(f"block {t} timing (OpenRCX SPEF): {b.timing_text()}")
                log(f"block {t} antenna: {b.antenna_text()}")
    summary["seconds"] = time.perf_counter() - t0
    (BUILD / "results.json").write_text(json.dumps(jsonable(summary), indent=1, default=str))
    return summary


SIGNOFF_CONTEXTS = ("tapped", "array")


def failures(summary):
    """Every sign-off miss of a build: the main job fails on any of them."""
    out = []
    for t, s in summary["templates"].items():
        for name, p in s["physical"].items():
            for ctx in SIGNOFF_CONTEXTS:
                if p["drc_magic"][ctx]:
                    out.append(f"{t} {name}: Magic DRC {ctx} {p['drc_magic_rules'][ctx]}")
            for ctx, n in p["drc_klayout"].items():
                if n:
                    out.append(f"{t} {name}: KLayout DRC {ctx} {p['drc_klayout_rules'][ctx]}")
            if not p["lvs_match"]:
                out.append(f"{t} {name}: LVS {p['lvs_summary']}")
        for (name, corner), r in s["function"].items():
            if not r.passed:
                out.append(f"{t} {name} {corner}: function/swing check {r.problems}")
        for (name, corner), r in s["timing"].items():
            if "tap_dc" in r and not r["tap_dc"].passed:
                out.append(f"{t} {name} {corner}: tap DC test {r['tap_dc']}")
        tpl = templates.load(t)
        lef_text = (lib_dir(t) / f"{library_name(t)}.lef").read_text()
        for name in s["physical"]:
            out += lef_view.pin_problems(lef_text, magfile.read(mag_dir(t) / f"{name}.mag"), tpl)
    out += [text for check, text in _bench_misses(summary) if not gaps.row_naming(check)]
    b = summary.get("block")
    out += [f"block: {problem}" for problem in (b.problems() if b is not None else [])]
    return out


def _bench_misses(summary):
    from . import bench
    return bench.failures(summary["bench"]) if "bench" in summary else []


def known_gaps(summary):
    """The misses a row of GAPS.md names: reported, not failed (no release while one stands)."""
    return [f"{gaps.row_naming(check)}: {text}" for check, text in _bench_misses(summary) if gaps.row_naming(check)]


def worst_delays(timing):
    """[(quantity, ns, "related->pin")] for cell_rise and cell_fall: the worst over every arc at the
    plan's nominal point (the point the Verilog specify delays use)."""
    from .charz import interpolate
    from .functional import load_plan
    nom = load_plan()["nominal"]
    out = []
    for q in ("cell_rise", "cell_fall"):     # a clear or preset arc may have one edge only
        v, a = max(((interpolate(a.index_1, a.index_2, a.tables[q], nom["input_transition_ns"], nom["output_load_pf"]), a)
                    for a in timing.arcs if a.tables.get(q)), key=lambda va: va[0])
        out.append((q, v, f"{a.related_pin}->{a.pin}"))
    return out


def retarget_text(result):
    """A target cell's retarget figures for the closing table; "-" for a source cell."""
    return f"{result.src_sites} sites, {result.z3}" if result is not None else "-"


def closing_table(summary):
    """The main job's last words: one row per template and cell, and where the results are."""
    rows = ["| template | cell | sites | Magic DRC tapped/array | KLayout DRC | LVS | tt worst rise / fall (ps, arc) "
            "| retarget: source sites, z3 at width - 1 |",
            "|---|---|---|---|---|---|---|---|"]
    for t, s in summary["templates"].items():
        tpl = templates.load(t)
        for name, p in s["physical"].items():
            sites = round(cell_width_um(t, name) / tpl.site_w)
            kl = "/".join(str(p["drc_klayout"][c]) for c in sorted(p["drc_klayout"]))
            tim = (s["timing"].get((name, "tt_025C_1v80")) or {}).get("timing")
            delay = ", ".join(f"{v * 1e3:.1f} ({arc})" for _, v, arc in worst_delays(tim)) if tim and tim.arcs else "-"
            rows.append(f"| {t} | {name} | {sites} | {p['drc_magic']['tapped']}/{p['drc_magic']['array']} | "
                        f"{kl} ({'/'.join(sorted(p['drc_klayout']))}) | {'match' if p['lvs_match'] else 'MISMATCH'} | {delay} | "
                        f"{retarget_text(s.get('retarget', {}).get(name))} |")
    where = [f"results: {lib_dir(t)}/ (LEF, tech LEF, Liberty per corner, Verilog, GDS, spice/, datasheet/)"
             for t in summary["templates"]]
    if "bench" in summary:
        where.append(f"bench reports: {reports_dir()}/")
    if "block" in summary:
        where.append(f"block: {summary['block'].run_dir}/")
    where.append(f"every figure: {BUILD / 'results.json'}; `make library UPDATE=1` copies the views into {LIB}/")
    return rows + where


def printer(start):
    """progress() lines for the main job: time since `start`, the job, its own seconds."""
    return lambda what, seconds: print(f"[{time.perf_counter() - start:7.1f} s] {what}: {seconds:.1f} s", flush=True)


def main(args):
    global PROGRESS
    tpls = tuple(args.templates.split(","))
    corners = CI_CORNERS if args.corners == "ci" else tuple(CORNERS)
    PROGRESS = printer(time.perf_counter())
    print(f"dorow build: templates {', '.join(tpls)}, corners {', '.join(corners)}, {threads()} cores; "
          f"one line per finished job (template, cell, stage, seconds)", flush=True)
    summary = build_all(tpls, corners, with_block=not args.no_block)
    print(f"built {', '.join(tpls)} in {summary['seconds']:.0f} s on {summary['cores']} cores")
    for line in closing_table(summary):
        print(line)
    for line in known_gaps(summary):
        print(f"KNOWN GAP (GAPS.md {line})")
    bad = failures(summary)
    for line in bad:
        print(f"SIGN-OFF FAILED: {line}")
    if bad:
        return 1
    if args.update:
        for t in tpls:
            update_committed(t)
        if "bench" in summary:
            update_committed_reports()
    return 0
