"""The checks of the ladder and their planted cases (SPEC R11.1): tests/checks.yaml, the tests
the ladder collects, and the table docs/checks.md written from both.

A check applies one verdict to many items; for every term of its verdict and every side of its
limit it needs a planted case (a slot). A planted test names the slots it fills with
@pytest.mark.plant(check, term, side, ...), one slot per side. Which tests exist, and what they
plant, is read from the collected ladder (`collect`), never from a hand-kept list.
"""
import json
import os
import subprocess
import sys
import tempfile
from dataclasses import dataclass, field
from pathlib import Path

from .errors import DorowError, InputError
from .paths import REPO

REGISTRY = Path("tests") / "checks.yaml"
TABLE = Path("docs") / "checks.md"
SIDES = ("past", "past above", "past below", "inside")
COLLECT_ENV = "DOROW_COLLECT_LISTING"     # conftest writes the collected tests here


@dataclass
class Check:
    name: str
    what: str
    spec: str
    over: str
    tests: list
    terms: dict                      # term -> [sides]

    def slots(self):
        return [(self.name, term, side) for term, sides in self.terms.items() for side in sides]


@dataclass
class Registry:
    path: Path
    checks: dict = field(default_factory=dict)

    def slot_problem(self, check, term, side):
        """Why (check, term, side) is not a slot of the registry; None when it is."""
        c = self.checks.get(check)
        if c is None:
            return f"no check {check!r} in {self.path}"
        if term not in c.terms:
            return f"check {check!r} has no term {term!r} ({', '.join(c.terms)})"
        if side not in c.terms[term]:
            return f"check {check!r} term {term!r} has no side {side!r} ({', '.join(c.terms[term])})"
        return None

    def slots(self):
        return [s for c in self.checks.values() for s in c.slots()]


def load(root=REPO):
    """tests/checks.yaml of the project at `root`, every entry checked (file and line on error)."""
    from .template import read_yaml
    path = Path(root) / REGISTRY
    lines = {}
    data = read_yaml(path, lines, "check table")
    reg = Registry(path)
    for name, row in (data.get("checks") or {}).items():
        if name == "_line":
            continue
        line = lines.get(("checks", name))
        row = {k: v for k, v in row.items() if k != "_line"} if isinstance(row, dict) else row
        if not isinstance(row, dict):
            raise InputError(path, line, f"check {name}: not a mapping")
        row["terms"] = {k: v for k, v in (row.get("terms") or {}).items() if k != "_line"}
        try:
            c = Check(name=name, **row)
        except TypeError as e:
            raise InputError(path, line, f"check {name}: {e}") from None
        for term, sides in c.terms.items():
            bad = [s for s in sides or [] if s not in SIDES]
            if not sides or bad:
                raise InputError(path, line, f"check {name} term {term!r}: sides {sides}, each one of {SIDES}")
        reg.checks[name] = c
    return reg


# ---- the collected ladder ---------------------------------------------------------------------

def write_listing(path, listing):
    Path(path).write_text(json.dumps(listing, indent=0))


def collect(root=REPO):
    """Collect the ladder of the project at `root` (pytest --collect-only, nothing run): one
    {"id", "gap", "plants"} per test. A collection that fails is an error naming its output."""
    root = Path(root).resolve()
    with tempfile.TemporaryDirectory(prefix="dorow-collect-") as tmp:
        out = Path(tmp) / "collected-tests.json"
        env = dict(os.environ, **{COLLECT_ENV: str(out)}, PYTHONPATH=str(root))
        env.pop("PYTEST_ADDOPTS", None)
        p = subprocess.run([sys.executable, "-m", "pytest", "--collect-only", "-q", "-p", "no:cacheprovider",
                            "--rootdir", str(root), str(root / "tests")], cwd=root, env=env, capture_output=True,
                           text=True)
        if p.returncode != 0 or not out.is_file():
            raise DorowError(f"collecting the tests of {root} failed (exit {p.returncode}):\n"
                             f"{(p.stdout + p.stderr)[-3000:]}")
        return json.loads(out.read_text())


def function_id(test_id):
    """A test id without its parameters (tests/x.py::test_y[a-b] -> tests/x.py::test_y)."""
    return test_id.split("[", 1)[0]


def fills(listing):
    """{(check, term, side): [test ids]} from the collected tests' plant marks."""
    out = {}
    for t in listing:
        for slot in t["plants"]:
            out.setdefault(tuple(slot), []).append(t["id"])
    return out


def missing_slots(registry, listing):
    """[(check, term, side, what is missing)]: every slot no collected test fills (a test marked as
    a known gap fills nothing: it is not shown caught), and every check whose own tests are not
    collected (a check that no longer runs cannot be planted)."""
    filled = fills([t for t in listing if not t.get("gap")])
    gap_rows = {}
    for t in listing:
        for slot in t["plants"]:
            if t.get("gap"):
                gap_rows.setdefault(tuple(slot), set()).add(t["gap"])
    functions = {function_id(t["id"]) for t in listing}
    out = []
    for c in registry.checks.values():
        gone = [t for t in c.tests if t not in functions]
        if gone:
            out.append((c.name, "", "", f"the check's tests are not collected: {', '.join(gone)}"))
        for slot in c.slots():
            if not filled.get(slot):
                known = sorted(gap_rows.get(slot, ()))
                out.append((*slot, "no planted case" + (f" shown caught: its tests are marked as known gap "
                                                        f"{', '.join(known)}" if known else "")))
    return out


def _compact(ids):
    """Test ids grouped by function: `tests/x.py::test_y[a, b]`."""
    groups = {}
    for t in ids:
        f, _, params = t.partition("[")
        groups.setdefault(f, []).append(params.rstrip("]"))
    def params_text(params):
        named = [p for p in params if p]
        return ", ".join(named) if len(named) <= 6 else f"{len(named)} cases"
    return "<br>".join(f"`{f}`" if params == [""] else f"`{f}` [{params_text(params)}]"
                       for f, params in groups.items())


def table(registry, listing):
    """docs/checks.md: every check, its slots and the planted tests filling each."""
    filled = fills(listing)
    lines = ["# Checks and their planted cases (SPEC R11.1)", "",
             "Written by `python -m dorow gaps` from tests/checks.yaml and the collected tests; do not edit.",
             "Each check applies one verdict to many items; each slot (a term of its verdict, a side of its",
             "limit) lists the planted tests in which one item alone is past the limit (must fail) or just",
             "inside it (must pass). A slot without a test is a row of GAPS.md.", ""]
    for c in registry.checks.values():
        lines += [f"## {c.name}", "", f"{c.what}. SPEC {c.spec}. Over: {c.over}.", "",
                  "Applied by: " + ", ".join(f"`{t}`" for t in c.tests), "",
                  "| term | side | planted tests |", "|---|---|---|"]
        for _, term, side in c.slots():
            ids = filled.get((c.name, term, side))
            lines.append(f"| {term} | {side} | {_compact(ids) if ids else '**none**'} |")
        lines.append("")
    return "\n".join(lines)
