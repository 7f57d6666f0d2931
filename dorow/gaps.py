"""GAPS.md, the one list of what is not done: figures not met, and every SPEC item not yet built.

GAPS.md has two parts. The first, kept by hand, holds one row per figure the library does not
meet yet (G1 ...); a check the build or a test misses is a known gap only where such a row
names it (every other miss fails the build, and a gap marker naming no row fails the test run).
The second is written by `python -m dorow gaps` and never edited: one row per deliverable of
docs/deliverables.yaml whose evidence is missing, and one per planted-case slot of
tests/checks.yaml that no collected test fills. The generator decides from the project's state
(the cell table, the committed files, the collected tests), never from a hand-kept flag, so a
cell that lands removes its row in the same commit and a missing one always shows.
"""
import re
from dataclasses import dataclass
from pathlib import Path

from . import checks
from .errors import InputError
from .paths import REPO

GAPS = REPO / "GAPS.md"
DELIVERABLES = Path("docs") / "deliverables.yaml"
GENERATED = "## Not yet built"


def rows(path=GAPS):
    """{row id: the row's text} of the hand-kept rows (G1 ...) of GAPS.md."""
    out = {}
    for line in Path(path).read_text().splitlines():
        m = re.match(r"\|\s*(G\d+)\s*\|(.*)", line)
        if m:
            out[m.group(1)] = m.group(2).strip(" |")
    return out


def row_naming(check, path=GAPS):
    """The id of the GAPS.md row whose text names `check` (e.g. "path check"), or None."""
    return next((rid for rid, text in rows(path).items() if check in text), None)


# ---- the deliverables and their evidence ---------------------------------------------------

@dataclass
class Missing:
    row: str        # the row id (the deliverable's id, or the slot's)
    spec: str
    what: str
    missing: str


def load_deliverables(root=REPO):
    from .template import read_yaml
    path = Path(root) / DELIVERABLES
    lines = {}
    data = read_yaml(path, lines, "deliverables list")
    seen = set()
    for k, d in enumerate(data.get("deliverables") or []):
        line = d.get("_line") if isinstance(d, dict) else None
        if not isinstance(d, dict) or not {"id", "spec", "what", "evidence"} <= set(d):
            raise InputError(path, line, f"deliverable {k + 1}: needs id, spec, what and evidence")
        if d["id"] in seen:
            raise InputError(path, line, f"deliverable {d['id']} listed twice")
        seen.add(d["id"])
        for e in d["evidence"]:
            kinds = {"cell", "test", "file", "corner"} & set(e)
            if len(kinds) != 1 or set(e) - {"cell", "test", "file", "corner", "param", "_line"}:
                raise InputError(path, e.get("_line", line), f"deliverable {d['id']}: evidence {dict(e)} must be "
                                                             f"one of cell, test (with an optional param), file, corner")
    return data


def _tokens(test_id):
    """The parameters of a test id, split at '-' (tests/x.py::f[hd272-dorow_inv_1-tt] -> {...})."""
    return set(test_id.partition("[")[2].rstrip("]").split("-")) - {""}


class State:
    """The project at `root` as the generator sees it: files, cell table, collected tests."""

    def __init__(self, root, listing):
        from . import cells
        self.root = Path(root)
        self.data = load_deliverables(root)
        self.templates = self.data["templates"]
        self.table = {c.name: c for c in cells.load(self.root / "cells" / "cells.yaml")}
        # a test marked as a gap is a known failure: it shows nothing done
        self.tests = [t["id"] for t in listing if not t.get("gap")]
        self.functions = {}
        for t in self.tests:
            self.functions.setdefault(checks.function_id(t), []).append(t)

    def has_file(self, rel):
        return (self.root / rel).is_file()

    def text(self, rel):
        p = self.root / rel
        return p.read_text() if p.is_file() else None

    def test_found(self, test_id, *tokens):
        """Is a test collected (function id: any parameter; full id: exactly) whose parameters hold
        every token? A token that is a template name must be the test's template where it has one."""
        ids = [test_id] if "[" in test_id and test_id in self.tests else self.functions.get(test_id, [])
        for t in ids:
            params = _tokens(t)
            want = {x for x in tokens if x}
            tpl_params = params & set(self.templates)
            tpl_want = want & set(self.templates)
            if (want - set(self.templates)) <= params and (not tpl_params or tpl_params >= tpl_want):
                return True
        return False

    # -- evidence kinds -----------------------------------------------------------------------

    def cell_missing(self, name):
        """What is missing for a cell-table row signed off in both templates, as short phrases."""
        views = self.data["views"]
        c = self.table.get(name)
        drawing, cdl = f"cells/hd272/{name}.mag", f"cells/cdl/{name}.cdl"
        head = []
        if c is None:
            head.append("cell-table row")
        if not self.has_file(drawing):
            head.append(f"drawing {drawing}")
        if not self.has_file(cdl):
            head.append(f"hand CDL {cdl}")
        per_template = {}
        for t in self.templates:
            miss = []
            kinds = ["every", c.kind] if c else ["every"]
            tests = [f for k in kinds for f in self.data["signoff"].get(t, {}).get(k, [])]
            if c is None or any(not self.test_found(f, name, t) for f in tests):
                miss.append("sign-off tests")
            lef = self.text(views["lef"].format(template=t))
            if not lef or not re.search(rf"^MACRO {re.escape(name)}\s*$", lef, re.M):
                miss.append("LEF")
            for corner in views["corners"]:
                lib = self.text(views["liberty"].format(template=t, corner=corner))
                if not lib or f'cell ("{name}")' not in lib:
                    miss.append(f"Liberty {corner.split('_')[0]}")
            v = self.text(views["verilog"].format(template=t))
            module = re.search(rf"^module {re.escape(name)}\b(.*?)^endmodule", v or "", re.M | re.S)
            if not module:
                miss.append("Verilog")
            elif c is not None and c.inputs and c.outputs and "specify" not in module.group(1):
                miss.append("Verilog specify")
            if not self.has_file(views["datasheet"].format(template=t, cell=name)):
                miss.append("datasheet")
            if t in self.data["targets"]:
                report = self.text(views["retarget_report"].format(target=t)) or ""
                if not re.search(rf"^\| {re.escape(name)} \|", report, re.M):
                    miss.append("retarget report row")
            if miss:
                per_template[t] = miss
        everything = ["sign-off tests", "LEF"] + [f"Liberty {k.split('_')[0]}" for k in views["corners"]] + \
            ["Verilog", "datasheet"]
        if len(head) == 3 and len(per_template) == len(self.templates) and \
                all(set(everything) <= set(m) for m in per_template.values()):
            return [f"not started: no cell-table row, drawing, hand CDL, sign-off or view in {' or '.join(self.templates)}"]
        out = list(head)
        if per_template:
            if len(per_template) == len(self.templates) and len({tuple(m) for m in per_template.values()}) == 1:
                out.append(f"in {' and '.join(self.templates)}: {', '.join(next(iter(per_template.values())))}")
            else:
                out += [f"in {t}: {', '.join(m)}" for t, m in per_template.items()]
        return out

    def corner_missing(self, corner):
        views = self.data["views"]
        out = []
        for t in self.templates:
            rel = views["liberty"].format(template=t, corner=corner)
            lib = self.text(rel)
            if lib is None:
                out.append(f"{rel}")
                continue
            absent = [n for n in self.table if f'cell ("{n}")' not in lib]
            if absent:
                out.append(f"{rel} lacks {', '.join(absent)}")
        return out

    def evidence_missing(self, e):
        if "cell" in e:
            return self.cell_missing(e["cell"])
        if "file" in e:
            return [] if self.has_file(e["file"]) else [f"file {e['file']}"]
        if "corner" in e:
            return self.corner_missing(e["corner"])
        found = self.test_found(e["test"], e.get("param"))
        where = f"{e['test']}" + (f" for {e['param']}" if e.get("param") else "")
        return [] if found else [f"test {where} (not collected, or marked as a gap)"]


def deliverable_gaps(root, listing):
    """[Missing] for every deliverable whose evidence does not all hold."""
    state = State(root, listing)
    out = []
    for d in state.data["deliverables"]:
        missing = [m for e in d["evidence"] for m in state.evidence_missing(e)]
        if missing:
            out.append(Missing(d["id"], str(d["spec"]), d["what"], "; ".join(missing)))
    return out


def slot_gaps(root, listing):
    """[Missing] for every planted-case slot of tests/checks.yaml no collected test fills (a test
    marked as a gap fills nothing)."""
    registry = checks.load(root)
    out = []
    for check, term, side, why in checks.missing_slots(registry, listing):
        c = registry.checks[check]
        row = f"{check}" + (f": {term}, {side}" if term else "")
        out.append(Missing(row, c.spec, "", why))
    return out


# ---- GAPS.md -------------------------------------------------------------------------------

def _cell(text):
    return str(text).replace("|", "\\|").replace("\n", " ")


def hand_part(path):
    """GAPS.md up to the generated part (kept verbatim)."""
    text = Path(path).read_text()
    i = text.find(f"\n{GENERATED}\n")
    return (text if i < 0 else text[:i]).rstrip("\n") + "\n"


def generate(root=REPO, listing=None):
    """GAPS.md as the generator writes it for the project at `root`: its hand-kept part, then
    the generated rows. `listing`: the collected tests (checks.collect(root) when None)."""
    root = Path(root)
    listing = checks.collect(root) if listing is None else listing
    hand = hand_part(root / "GAPS.md")
    figures = rows(root / "GAPS.md")
    built = deliverable_gaps(root, listing)
    slots = slot_gaps(root, listing)
    lines = [hand, GENERATED, "",
             "Written by `python -m dorow gaps` from docs/deliverables.yaml, tests/checks.yaml, the cell",
             "table, the committed views and reports and the collected tests; do not edit. A row leaves",
             "when its evidence is in the project (a test marked as a gap shows nothing done).", "",
             "| row | SPEC | not yet built | missing |", "|---|---|---|---|"]
    lines += [f"| {m.row} | {_cell(m.spec)} | {_cell(m.what)} | {_cell(m.missing)} |" for m in built]
    if not built:
        lines.append("| (none) | | | |")
    lines += ["", "Planted-case slots (R11.1) of the checks in docs/checks.md that no test fills:", "",
              "| row | SPEC | missing |", "|---|---|---|"]
    lines += [f"| {m.row} | {_cell(m.spec)} | {_cell(m.missing)} |" for m in slots]
    if not slots:
        lines.append("| (none) | | |")
    total = len(figures) + len(built) + len(slots)
    lines += ["", f"Rows: {total} ({len(figures)} figures not met, {len(built)} deliverables not yet built, "
                  f"{len(slots)} planted-case slots empty)."]
    return "\n".join(lines) + "\n"


def row_count(text):
    """The count the generated part states at its end (None if it has none)."""
    m = re.search(r"^Rows: (\d+) ", text, re.M)
    return int(m.group(1)) if m else None


def outputs(root=REPO, listing=None):
    """{relative path: text} of every file the generator writes: GAPS.md and docs/checks.md."""
    root = Path(root)
    listing = checks.collect(root) if listing is None else listing
    return {"GAPS.md": generate(root, listing),
            str(checks.TABLE): checks.table(checks.load(root), listing) + "\n"}


def stale(root=REPO, listing=None):
    """[relative path] of the written files whose committed text differs from the generator's."""
    root = Path(root)
    return [rel for rel, text in outputs(root, listing).items()
            if not (root / rel).is_file() or (root / rel).read_text() != text]


def main(argv):
    """python -m dorow gaps [--check | --show]: write (default), check or print GAPS.md."""
    root = REPO
    if "--show" in argv:
        text = GAPS.read_text()
        print(f"== GAPS.md: {row_count(text)} rows (figures not met, SPEC items not yet built, planted-case "
              f"slots empty)")
        print(text, end="")
        return 0
    written = outputs(root)
    if "--check" in argv:
        bad = [rel for rel, text in written.items() if (root / rel).read_text() != text]
        for rel in bad:
            print(f"dorow: {rel} is stale: run python -m dorow gaps")
        return 1 if bad else 0
    for rel, text in written.items():
        (root / rel).write_text(text)
        print(f"wrote {rel}")
    return 0
