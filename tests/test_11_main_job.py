"""Rung 11: the main job tells what it does (README "The two commands"): one line per finished job
(template, cell, stage, seconds) and a closing table of every cell with where the results are."""
import re

from dorow import build, cells
from dorow.paths import CI_CORNERS

TEMPLATES = ("hd272", "hs333")


def test_one_line_per_finished_job(monkeypatch):
    lines = []
    monkeypatch.setattr(build, "PROGRESS", lambda what, s: lines.append((what, s)))
    jobs = [("hs333", c.name) for c in cells.load()]
    out = build.pool_map(lambda t, n: n.upper(), jobs, label=lambda t, n: f"{t} {n} stage")
    assert out == [n.upper() for _, n in jobs]
    assert sorted(w for w, _ in lines) == sorted(f"hs333 {n} stage" for _, n in jobs)
    assert all(s >= 0 for _, s in lines)


def test_quiet_without_a_printer(monkeypatch, capsys):
    monkeypatch.setattr(build, "PROGRESS", None)
    build.pool_map(lambda x: x, [(1,), (2,)], label=lambda x: f"job {x}")
    assert capsys.readouterr().out == ""


def test_closing_table(stages):
    summary = {"templates": {t: {"physical": stages.physical(t), "timing": stages.timing(t),
                                 "retarget": stages.prepare(t)} for t in TEMPLATES}}
    rows = build.closing_table(summary)
    print("\n".join(rows))
    for t in TEMPLATES:
        for c in cells.load():
            row = next((r for r in rows if r.startswith(f"| {t} | {c.name} |")), None)
            assert row, f"no row for {t} {c.name}"
            fields = [f.strip() for f in row.strip("|").split("|")]
            p = stages.physical(t)[c.name]
            assert int(fields[2]) == round(build.cell_width_um(t, c.name) / build.templates.load(t).site_w)
            assert fields[3] == f"{p['drc_magic']['tapped']}/{p['drc_magic']['array']}"
            assert fields[5] == ("match" if p["lvs_match"] else "MISMATCH")
            tim = stages.timing(t).get((c.name, CI_CORNERS[0]), {}).get("timing")
            if c.has_logic:
                worst = build.worst_delays(tim)
                assert re.findall(r"\d+\.\d", fields[6]) == [f"{v * 1e3:.1f}" for _, v, _ in worst]
            else:
                assert fields[6] == "-"
            r = stages.prepare(t)[c.name]
            assert fields[7] == ("-" if r is None else f"{r.src_sites} sites, {r.z3}")
    assert any(r.startswith("results: ") and str(build.lib_dir("hs333")) in r for r in rows)
