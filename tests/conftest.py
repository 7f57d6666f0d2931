"""The test ladder's shared parts: the gap marker (GAPS.md rows only), nokit, run folders."""
import os
import re
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parent.parent
GAPS = REPO / "GAPS.md"


def gap_rows():
    rows = {}
    for line in GAPS.read_text().splitlines():
        m = re.match(r"\|\s*(G\d+)\s*\|(.*)", line)
        if m:
            rows[m.group(1)] = m.group(2).strip(" |")
    return rows


def pytest_collection_modifyitems(config, items):
    rows = gap_rows()
    for item in items:
        for mark in item.iter_markers("gap"):
            row = mark.args[0] if mark.args else None
            if row not in rows:
                raise pytest.UsageError(f"{item.nodeid}: gap marker names {row!r}, which is not a row of GAPS.md")
            # strict: a gap that starts passing must leave GAPS.md
            item.add_marker(pytest.mark.xfail(reason=f"GAPS.md {row}: {rows[row]}", strict=True))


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


def case_from(base, replacements, out):
    """A test case written as a base file plus line replacements: the line numbers stay the base's."""
    text = Path(base).read_text()
    for old, new in replacements:
        assert old in text, f"case base {base} lacks {old!r}"
        text = text.replace(old, new, 1)
    Path(out).write_text(text)
    return Path(out)
