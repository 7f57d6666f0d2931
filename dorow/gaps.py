"""GAPS.md, the one list of figures not yet met: its rows, and which row a missed check names.

A check the build or a test misses is a known gap only where a row of GAPS.md names it;
every other miss fails the build (and a gap marker naming no row fails the test run).
"""
import re

from .paths import REPO

GAPS = REPO / "GAPS.md"


def rows(path=GAPS):
    """{row id: the row's text} of GAPS.md."""
    out = {}
    for line in path.read_text().splitlines():
        m = re.match(r"\|\s*(G\d+)\s*\|(.*)", line)
        if m:
            out[m.group(1)] = m.group(2).strip(" |")
    return out


def row_naming(check, path=GAPS):
    """The id of the GAPS.md row whose text names `check` (e.g. "path check"), or None."""
    return next((rid for rid, text in rows(path).items() if check in text), None)
