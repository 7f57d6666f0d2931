"""The test ladder's shared parts: the gap marker (GAPS.md rows only), nokit, run folders."""
import os
import re
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parent.parent
GAPS = REPO / "GAPS.md"


def gap_rows():
    from dorow.gaps import rows
    return rows(GAPS)


def plant_slots(item):
    """The (check, term, side) slots of tests/checks.yaml that a test's plant marks name; a mark
    plant(check, term, side, ...) names one slot per side."""
    out = []
    for mark in item.iter_markers("plant"):
        if len(mark.args) < 3 or mark.kwargs:
            raise pytest.UsageError(f"{item.nodeid}: plant mark {mark.args} {mark.kwargs} needs check, term and a side")
        check, term, *sides = mark.args
        out += [(check, term, side) for side in sides]
    return out


def pytest_collection_modifyitems(config, items):
    from dorow import checks
    rows = gap_rows()
    registry = checks.load()
    listing = []
    for item in items:
        gap = None
        for mark in item.iter_markers("gap"):
            row = mark.args[0] if mark.args else None
            if row not in rows:
                raise pytest.UsageError(f"{item.nodeid}: gap marker names {row!r}, which is not a row of GAPS.md")
            # strict: a gap that starts passing must leave GAPS.md
            item.add_marker(pytest.mark.xfail(reason=f"GAPS.md {row}: {rows[row]}", strict=True))
            gap = row
        slots = plant_slots(item)
        for slot in slots:
            problem = registry.slot_problem(*slot)
            if problem:
                raise pytest.UsageError(f"{item.nodeid}: plant mark {slot}: {problem}")
        if "planted" in getattr(item, "fixturenames", ()) and not slots:
            raise pytest.UsageError(f"{item.nodeid} records planted cases but names no slot of tests/checks.yaml "
                                    f"(@pytest.mark.plant(check, term, side, ...))")
        listing.append({"id": item.nodeid, "gap": gap, "plants": [list(s) for s in slots]})
    out = os.environ.get(checks.COLLECT_ENV)
    if out:     # `python -m dorow gaps` collects the ladder to see which tests exist and what they plant
        checks.write_listing(out, listing)


def pytest_sessionfinish(session, exitstatus):
    # Nothing is ever skipped: only a GAPS.md row may stand for a figure not yet met.
    reporter = session.config.pluginmanager.get_plugin("terminalreporter")
    if reporter and reporter.stats.get("skipped"):
        reporter.write_line("FAILED: tests were skipped; only GAPS.md rows may stand for a figure not yet met")
        session.exitstatus = 1


@pytest.fixture
def run_dir(request):
    """One run folder per test (never shared between parallel jobs)."""
    from dorow.paths import run_dir as make
    name = re.sub(r"[^A-Za-z0-9_.-]+", "-", request.node.nodeid.split("::", 1)[-1])[:80]
    d = make(f"test-{Path(request.node.fspath).stem}-{name}")
    for p in d.iterdir():
        if p.is_file():
            p.unlink()
    return d


def copy_files(rels, dest, src=REPO):
    """The files `rels` (paths relative to src) copied into a fresh folder dest; returns dest."""
    import shutil
    if dest.exists():
        shutil.rmtree(dest)
    for rel in rels:
        if (src / rel).is_file():
            (dest / rel).parent.mkdir(parents=True, exist_ok=True)
            shutil.copy2(src / rel, dest / rel)
    return dest


def case_from(base, replacements, out):
    """A test case written as a base file plus line replacements: the line numbers stay the base's."""
    text = Path(base).read_text()
    for old, new in replacements:
        assert old in text, f"case base {base} lacks {old!r}"
        text = text.replace(old, new, 1)
    Path(out).write_text(text)
    return Path(out)


# -- the library, built stage by stage, once per session ----------------------------------
# Each rung asks for the stage it checks; a stage runs its jobs side by side on the cores we
# have (dorow.build.pool_map), each in its own run folder.

class Stages:
    def __init__(self):
        self.memo = {}

    def _once(self, key, fn):
        if key not in self.memo:
            self.memo[key] = fn()
        return self.memo[key]

    def prepare(self, tpl):
        from dorow import build
        return self._once(("prepare", tpl), lambda: build.prepare(tpl))

    def physical(self, tpl):
        from dorow import build, cells
        self.prepare(tpl)
        names = [c.name for c in cells.load()]
        return self._once(("physical", tpl), lambda: dict(zip(names, build.pool_map(build.physical, [(tpl, n) for n in names]))))

    def timing(self, tpl):
        from dorow import build, cells
        from dorow.paths import CI_CORNERS
        self.physical(tpl)
        jobs = [(tpl, c.name, k) for c in cells.load() for k in CI_CORNERS]
        return self._once(("timing", tpl), lambda: dict(zip([(c, k) for _, c, k in jobs], build.pool_map(build.timing, jobs))))

    def views(self, tpl):
        from dorow import build
        from dorow.paths import CI_CORNERS
        return self._once(("views", tpl), lambda: build.views(tpl, self.timing(tpl), CI_CORNERS))

    def functions(self, tpl):
        from dorow import build
        from dorow.paths import CI_CORNERS
        self.views(tpl)
        return self._once(("functions", tpl), lambda: build.function_checks(tpl, CI_CORNERS))

    def bench(self):
        """The central cells' benches (dorow.bench) on both templates' libraries."""
        from dorow import build
        for t in build.BENCH_TEMPLATES:
            self.views(t)
        return self._once(("bench",), build.benches)

    def datasheets(self, tpl):
        """As the main job writes them: with the function checks and the benches' sections."""
        from dorow import build, cells
        from dorow.views import datasheet

        def make():
            extras = build.bench_sections(self.bench()).get(tpl) if tpl in build.BENCH_TEMPLATES else None
            datasheet.write_all(tpl, cells.load(), self.timing(tpl), self.physical(tpl),
                                self.prepare(tpl), build.lib_dir(tpl), self.functions(tpl), extras)
            return build.lib_dir(tpl) / "datasheet"
        self.views(tpl)
        return self._once(("datasheets", tpl), make)

    def dense(self):
        """The dense test cells (tests/cases/dense, SPEC R2): each retargeted hd272 -> hs333 with its
        z3 proof, and signed off on both templates (between taps and in an array beside the
        library's logic cells, LVS against its hand CDL). {case: {"retarget": Result,
        "hd272": sign-off, "hs333": sign-off}}"""
        from dorow import build, cells
        from dorow.paths import run_dir
        from dorow.retarget import retarget

        def make():
            for t in build.TEMPLATES:
                self.prepare(t)
            cases = cells.load_cases()
            def move(c):    # CP-SAT and z3 free the interpreter while they solve: the cases run side by side
                return retarget(c.source_mag, "hd272", "hs333", run_dir(f"dense-{c.name}-retarget"), kind=c.kind)
            out = {c.name: {"retarget": r} for c, r in zip(cases, build.pool_map(move, [(c,) for c in cases]))}
            jobs = [(c, t) for c in cases for t in build.TEMPLATES]

            def one(c, t):
                folder = c.folder if t == build.SOURCE else run_dir(f"dense-{c.name}-retarget")
                rd = run_dir(f"dense-{c.name}-{t}-signoff")
                for old in rd.glob("*.gds"):
                    old.unlink()
                return build.signoff([folder, build.mag_dir(t)], c.name, c.cdl, rd / f"{c.name}.gds", rd,
                                     tap_gds=build.lib_dir(t) / "gds" / "dorow_tap_1.gds")
            for (c, t), r in zip(jobs, build.pool_map(one, jobs)):
                out[c.name][t] = r
            return out
        return self._once(("dense",), make)

    def block(self, tpl):
        from dorow import build
        from dorow.block import build_block
        from dorow.paths import run_dir
        self.views(tpl)
        return self._once(("block", tpl), lambda: build_block(tpl, build.lib_dir(tpl), run_dir(f"{tpl}-block")))


STAGES = Stages()
FAULTS = []  # (planted case, check, caught?, must be caught?) for the summary


@pytest.fixture(scope="session")
def stages():
    from dorow.errors import NoKitError
    from dorow.paths import pdk_root
    try:
        pdk_root()
    except NoKitError as e:
        pytest.fail(str(e), pytrace=False)
    return STAGES


@pytest.fixture
def planted():
    """Record a planted case and whether its check caught it (printed in the summary).
    R11.1: a case just past a limit must be caught (must_catch=True, the default); a case just
    inside must pass (must_catch=False). Returns `caught` for the test to assert."""
    def record(fault, check, caught, must_catch=True):
        FAULTS.append((fault, check, bool(caught), must_catch))
        return caught
    return record


def _worst_delays(timing, corner):
    """The worst rise and fall delay over every arc of a cell at the plan's nominal point."""
    from dorow.build import worst_delays
    return f"{corner.split('_')[0]} worst " + ", ".join(
        f"{q.split('_')[1]} {v * 1e3:.1f} ps ({arc})" for q, v, arc in worst_delays(timing))


def _sequential_lines(tpl, cell):
    """A sequential cell's figures per CI corner from its Liberty at the plan's nominal point."""
    from dorow import build
    from dorow.functional import load_plan
    from dorow.paths import CI_CORNERS
    from dorow.views import datasheet, liberty
    out = []
    for k in CI_CORNERS:
        path = build.lib_dir(tpl) / liberty.liberty_filename(tpl, k)
        if not path.is_file():
            continue
        figs = datasheet.sequential_figures(liberty.read_liberty(path)["cells"][cell.name], load_plan())
        out.append(f"{tpl} {cell.name} {k.split('_')[0]} Liberty: " + "; ".join(
            f"{name} {' / '.join(f'{v:.1f}' for v in values)} {unit}" for name, (unit, values) in figs.items()))
    return out


def pytest_terminal_summary(terminalreporter):
    tr = terminalreporter
    memo = STAGES.memo
    if not memo and not FAULTS:
        return
    tr.section("dorow sign-off summary")
    from dorow import cells
    from dorow.paths import CI_CORNERS
    for tpl in ("hd272", "hs333"):
        phys = memo.get(("physical", tpl))
        if not phys:
            continue
        prep = memo.get(("prepare", tpl)) or {}
        tim = memo.get(("timing", tpl)) or {}
        func = memo.get(("functions", tpl)) or {}
        for c in cells.load():
            p = phys.get(c.name, {})
            r = prep.get(c.name)
            line = (f"{tpl} {c.name}: DRC Magic {p.get('drc_magic')}, KLayout {p.get('drc_klayout')}; "
                    f"LVS {'match' if p.get('lvs_match') else 'MISMATCH'}")
            if r is not None:
                line += f"; CP-SAT {r.sites} sites (from {r.src_sites}, lower bound {r.lower_bound_sites}), z3 width-1 {r.z3}"
            for k in CI_CORNERS:  # delays at the plan's nominal point, as in the Verilog
                t = (tim.get((c.name, k)) or {}).get("timing")
                if t and t.arcs:
                    line += "; " + _worst_delays(t, k)
                td = (tim.get((c.name, k)) or {}).get("tap_dc")
                if td:
                    line += f"; {k.split('_')[0]} tap DC {'pass' if td.passed else 'FAIL'}"
                fr = func.get((c.name, k))
                if fr is not None:  # worst output levels against the swing limit
                    line += (f"; {k.split('_')[0]} outputs high >= {fr.lowest_high_v:.3f} V, low <= {fr.highest_low_v:.3f} V "
                             f"(worst {fr.worst_offset_v * 1e3:.1f} mV off a rail, limit {fr.swing_limit_v * 1e3:.0f} mV"
                             f"{'' if fr.swing_passed else ', FAIL'})")
            tr.write_line(line)
            if c.is_sequential and memo.get(("views", tpl)):
                for line in _sequential_lines(tpl, c):
                    tr.write_line(line)
    for name, d in (memo.get(("dense",)) or {}).items():
        r = d["retarget"]
        sides = "; ".join(f"{t} DRC Magic {d[t]['drc_magic']}, KLayout {d[t]['drc_klayout']}, "
                          f"LVS {'match' if d[t]['lvs_match'] else 'MISMATCH'}" for t in ("hd272", "hs333"))
        z3 = "; ".join(f"z3 at {r.sites - 1 if c == 'width-1' else r.sites} sites {v} ({n} rlimit, {t:.1f} s)"
                       for c, (v, n, t) in r.z3_checks.items())
        tr.write_line(f"dense case {name}: {r.devices} devices, hd272 {r.src_sites} sites -> hs333 {r.sites} sites "
                      f"(CP-SAT; lower bound {r.lower_bound_sites}); {z3}; {sides}")
    figs = memo.get(("bench",))
    if figs:
        for (tpl, k), r in figs["path"].items():
            tr.write_line(f"path check {tpl} {k} (inv_1 -> xor2 -> xor2 -> inv_1, STA vs ngspice, "
                          f"limit {r.max_relative * 100:.0f} %): {r.text()}: {'pass' if r.passed else 'FAIL'}")
    if figs and figs.get("kit_dff"):
        from dorow.bench import kitdff
        for line in kitdff.summary_lines(figs["kit_dff"]):
            tr.write_line(f"flip-flop beside the kit, {line}")
    b = memo.get(("block", "hs333"))
    if b:
        tr.write_line(f"block hs333 ({sum(b.cells_placed.values())} cells): DRC Magic {b.drc_magic}, KLayout {b.drc_klayout}; "
                      f"LVS {'match' if b.lvs_match else 'MISMATCH'}; OpenRCX timing {b.timing_text()}; "
                      f"antennas {b.antenna_text()}")
    for fault, check, caught, must_catch in FAULTS:
        if must_catch:
            tr.write_line(f"planted fault: {fault} -> {check}: {'caught' if caught else 'NOT CAUGHT'}")
        else:
            tr.write_line(f"planted inside the limit: {fault} -> {check}: "
                          f"{'passed, as it must' if not caught else 'WRONGLY FAILED'}")
