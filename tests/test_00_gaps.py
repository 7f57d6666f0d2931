"""Rung 0: GAPS.md holds the whole distance to the specification.

The generator (dorow.gaps) reads docs/deliverables.yaml, tests/checks.yaml, the cell table,
the committed views and reports and the collected tests, and writes GAPS.md's generated part
and docs/checks.md. The committed files must equal what it writes. Planted on copies of the
project (R11.1): a built cell's row taken out of the cell table, a generated row deleted by
hand, an entry whose evidence names a test that does not exist, a cell whose views are in one
template only, a check given a slot no test fills: each must make the committed GAPS.md stale
with the right row; the copy as it is must not.
"""
import re
import subprocess

import pytest

from conftest import REPO, copy_files
from dorow import checks, gaps


@pytest.fixture(scope="module")
def listing():
    """The ladder as collected (every test id with its gap and plant marks)."""
    return checks.collect(REPO)


def generated_rows(text):
    """{row id: row line} of the generated part of a GAPS.md text."""
    part = text.split(f"\n{gaps.GENERATED}\n", 1)[1] if f"\n{gaps.GENERATED}\n" in text else ""
    out = {}
    for line in part.splitlines():
        m = re.match(r"\|\s*([^|]+?)\s*\|", line)
        if m and m.group(1) not in ("row", "---", "(none)"):
            out[m.group(1)] = line
    return out


def test_committed_gaps_equals_generated(listing):
    written = gaps.outputs(REPO, listing)
    for rel, text in written.items():
        committed = (REPO / rel).read_text()
        diff = [f"{a!r} vs {b!r}" for a, b in zip(committed.splitlines(), text.splitlines()) if a != b][:5]
        assert committed == text, f"{rel} is stale (run: python -m dorow gaps): {diff or 'lengths differ'}"
    text = written["GAPS.md"]
    rows = generated_rows(text)
    print(f"GAPS.md: {gaps.row_count(text)} rows: {len(gaps.rows(REPO / 'GAPS.md'))} figures not met, "
          f"{len(rows)} generated; {len(listing)} tests collected")
    assert gaps.row_count(text) == len(gaps.rows(REPO / "GAPS.md")) + len(rows)


SPEC_COPY = REPO / "tests" / "fixtures" / "spec.md"


def spec_ids(text):
    """The requirement ids a specification text names: R1.1 ..., and each section id (R4, R7 ...)."""
    return set(re.findall(r"\bR\d+(?:\.\d+)?\b", text))


def uncovered(spec_text, deliverables, registry):
    """Requirement ids of the specification that no deliverable and no check names (a section id
    counts as named when one of its items is)."""
    named = set()
    for spec in [str(d["spec"]) for d in deliverables] + [c.spec for c in registry.checks.values()]:
        named |= spec_ids(spec)
    named |= {i.split(".")[0] for i in named}
    return sorted(spec_ids(spec_text) - named)


def test_every_spec_item_is_listed():
    """Every requirement id of the specification is named by a deliverable of docs/deliverables.yaml
    or a check of tests/checks.yaml, and each names only ids the specification has."""
    text = SPEC_COPY.read_text()
    data, registry = gaps.load_deliverables(REPO), checks.load(REPO)
    print(f"SPEC ids {len(spec_ids(text))}; deliverables {len(data['deliverables'])}; checks {len(registry.checks)}")
    assert uncovered(text, data["deliverables"], registry) == []
    for d in data["deliverables"]:
        assert spec_ids(str(d["spec"])), f"{d['id']}: no SPEC id in {d['spec']!r}"
        assert spec_ids(str(d["spec"])) <= spec_ids(text), (d["id"], d["spec"])
    shared = REPO.parent / "shared" / "SPEC.md"     # beside the project on the team's machines
    if shared.is_file():
        assert SPEC_COPY.read_text().split("-->\n", 1)[1] == shared.read_text(), f"{SPEC_COPY} differs from {shared}"


@pytest.mark.plant("gaps", "spec item unlisted", "past")
def test_planted_spec_item_unlisted(planted):
    """A specification with one more requirement (R7.1) that nothing lists must show it."""
    text = SPEC_COPY.read_text() + "\n- R7.1 A corner the lists do not name.\n"
    data, registry = gaps.load_deliverables(REPO), checks.load(REPO)
    assert planted("a requirement R7.1 added to the specification", "every SPEC item listed",
                   uncovered(text, data["deliverables"], registry) == ["R7.1"])


def test_every_check_test_is_collected(listing):
    """Each check of tests/checks.yaml names the tests that apply it; each must be collected."""
    functions = {checks.function_id(t["id"]) for t in listing}
    for c in checks.load(REPO).checks.values():
        assert [t for t in c.tests if t not in functions] == [], c.name


def test_ci_prints_gaps_last():
    """`make test` (what .ci/run calls) ends by printing GAPS.md with its count of rows."""
    recipe = (REPO / "Makefile").read_text().split("\ntest:", 1)[1].split("\n\n", 1)[0]
    steps = [ln.strip() for ln in recipe.splitlines() if ln.strip()]
    assert "-m dorow gaps --show" in steps[-2], steps


# ---- planted cases on copies of the project (R11.1) -------------------------------------------

def project_copy(dest):
    """The project's files (tracked, and new ones not ignored) copied into dest."""
    files = subprocess.run(["git", "ls-files", "--cached", "--others", "--exclude-standard"], cwd=REPO,
                           capture_output=True, text=True, check=True).stdout.splitlines()
    return copy_files(files, dest)


def _stale_with(copy, listing):
    """(stale files, rows the generator writes that the committed GAPS.md lacks, rows it drops)."""
    new = gaps.outputs(copy, listing)
    stale = [rel for rel, text in new.items() if (copy / rel).read_text() != text]
    old_rows, new_rows = generated_rows((copy / "GAPS.md").read_text()), generated_rows(new["GAPS.md"])
    return stale, {k: new_rows[k] for k in set(new_rows) - set(old_rows)}, set(old_rows) - set(new_rows)


@pytest.mark.plant("gaps", "as committed", "inside")
def test_planted_copy_as_it_is_is_current(run_dir, listing, planted):
    copy = project_copy(run_dir / "copy")
    stale, added, dropped = _stale_with(copy, listing)
    assert not planted("a copy of the project as it is", "GAPS.md generated", bool(stale or added or dropped),
                       must_catch=False), (stale, added, dropped)


@pytest.mark.plant("gaps", "cell row removed", "past")
def test_planted_built_cell_row_removed(run_dir, planted):
    """The inverter's row taken out of the copy's cell table (its drawing, CDL and views left):
    the copy's tests are collected again, and inv_x1 must appear (no cell-table row, no sign-off
    tests), the only new row; the committed GAPS.md is then stale."""
    copy = project_copy(run_dir / "copy")
    table = copy / "cells" / "cells.yaml"
    text = table.read_text()
    start = text.index("  - name: dorow_inv_1\n")
    end = text.index("  - name: ", start + 1)
    table.write_text(text[:start] + text[end:])
    stale, added, dropped = _stale_with(copy, checks.collect(copy))
    print(f"stale {stale}; new rows {list(added.values())}; dropped {dropped}")
    assert planted("dorow_inv_1's row removed from the cell table", "GAPS.md generated",
                   "GAPS.md" in stale and list(added) == ["inv_x1"] and not dropped), (stale, added, dropped)
    assert "cell-table row" in added["inv_x1"] and "sign-off tests" in added["inv_x1"], added


@pytest.mark.plant("gaps", "generated row deleted", "past")
def test_planted_generated_row_deleted_by_hand(run_dir, listing, planted):
    copy = project_copy(run_dir / "copy")
    path = copy / "GAPS.md"
    rows = generated_rows(path.read_text())
    assert rows, "GAPS.md has no generated row to delete"
    row_id, line = next(iter(rows.items()))
    path.write_text(path.read_text().replace(line + "\n", "", 1))
    stale, added, dropped = _stale_with(copy, listing)
    assert planted(f"GAPS.md row {row_id} deleted by hand", "GAPS.md generated",
                   stale == ["GAPS.md"] and list(added) == [row_id] and not dropped), (stale, added, dropped)


@pytest.mark.plant("gaps", "evidence test missing", "past")
def test_planted_evidence_names_a_missing_test(run_dir, listing, planted):
    """A done entry whose evidence names a test that does not exist cannot count as done."""
    copy = project_copy(run_dir / "copy")
    path = copy / gaps.DELIVERABLES
    old = "      - test: tests/test_09_kit_xor.py::test_no_kit_cell_equal\n"
    text = path.read_text()
    assert text.count(old) == 1
    path.write_text(text.replace(old, old.replace("test_no_kit_cell_equal", "test_no_kit_cell_equal_nokit")))
    stale, added, dropped = _stale_with(copy, listing)
    print(f"new rows {list(added.values())}")
    assert planted("ci_kit_xor's evidence names tests/test_09_kit_xor.py::test_no_kit_cell_equal_nokit",
                   "GAPS.md generated", stale == ["GAPS.md"] and list(added) == ["ci_kit_xor"] and not dropped), \
        (stale, added, dropped)
    assert "test_no_kit_cell_equal_nokit" in added["ci_kit_xor"]


def _without_hs333_views(copy, cell):
    """The copy's committed hs333 views with every trace of `cell` taken out."""
    lib = copy / "lib" / "hs333"
    lef = lib / "dorow_hs333.lef"
    lef.write_text(re.sub(rf"^MACRO {cell}\n.*?^END {cell}\n", "", lef.read_text(), flags=re.M | re.S))
    for path in lib.glob("*.lib"):
        text = path.read_text()
        start = text.index(f'  cell ("{cell}")')
        end = text.find('  cell ("', start + 1)
        end = text.rindex("}", 0) if end < 0 else end
        path.write_text(text[:start] + text[end:])
    v = lib / "dorow_hs333.v"
    v.write_text(re.sub(rf"^module {cell}\b.*?^endmodule\n", "", v.read_text(), flags=re.M | re.S))
    (lib / "datasheet" / f"{cell}.md").unlink()
    report = lib / "retarget_report.md"
    report.write_text("".join(ln for ln in report.read_text().splitlines(keepends=True) if not ln.startswith(f"| {cell} |")))


@pytest.mark.plant("gaps", "one template only", "past")
def test_planted_cell_in_one_template_only(run_dir, listing, planted):
    """The inverter's hs333 views taken out of the copy (hd272 untouched): inv_x1's row appears,
    naming hs333 alone (and so do the CI corners' rows, whose hs333 Liberty lacks the cell)."""
    copy = project_copy(run_dir / "copy")
    _without_hs333_views(copy, "dorow_inv_1")
    stale, added, dropped = _stale_with(copy, listing)
    print(f"new rows {list(added.values())}")
    assert planted("dorow_inv_1 with views in hd272 only", "GAPS.md generated",
                   "GAPS.md" in stale and "inv_x1" in added and not dropped), (stale, added, dropped)
    assert sorted(set(added) - {"inv_x1"}) == ["corner_ss", "corner_tt"], added
    assert all("lib/hs333/" in added[k] and "dorow_inv_1" in added[k] for k in ("corner_ss", "corner_tt")), added
    row = added["inv_x1"]
    assert "in hs333:" in row and "hd272" not in row, row
    for view in ("LEF", "Liberty tt", "Liberty ss", "Verilog", "datasheet", "retarget report row"):
        assert view in row, (view, row)


@pytest.mark.plant("gaps", "slot without a planted test", "past")
def test_planted_check_without_its_plants(run_dir, listing, planted):
    """A check given one more term (a slot no test fills) shows as a row, and docs/checks.md
    names it without a test."""
    copy = project_copy(run_dir / "copy")
    path = copy / checks.REGISTRY
    old = "      VNB: [past, inside]\n"
    text = path.read_text()
    assert text.count(old) == 1
    path.write_text(text.replace(old, old + "      VNB planted twice: [past]\n"))
    stale, added, dropped = _stale_with(copy, listing)
    print(f"stale {stale}; new rows {list(added.values())}")
    assert planted("check tap_dc given a slot no test fills", "GAPS.md generated",
                   sorted(stale) == ["GAPS.md", "docs/checks.md"] and list(added) == ["tap_dc: VNB planted twice, past"]
                   and not dropped), (stale, added, dropped)
