"""Rung 0: the kit, the flow's hs platform and the tools are here (README "Outside inputs").
A missing one is a failure naming it (`nokit` for a kit)."""
import pytest

from dorow import paths
from dorow.errors import NoKitError

INPUTS = paths.OUTSIDE_INPUTS


@pytest.mark.parametrize("kind,parts,what", INPUTS, ids=["/".join(p) for _, p, _ in INPUTS])
def test_outside_input_present(kind, parts, what):
    assert paths.outside_input(kind, parts).exists(), what


@pytest.mark.parametrize("tool", paths.OUTSIDE_TOOLS)
def test_tool_on_path(tool):
    assert paths.tool(tool)


def test_missing_kit_reports_nokit(monkeypatch, run_dir):
    monkeypatch.setenv("PDK_ROOT", str(run_dir))
    with pytest.raises(NoKitError, match="^nokit"):
        paths.pdk_root()


def test_unknown_kit_reports_nokit(monkeypatch):
    monkeypatch.setenv("PDK", "nokit")
    with pytest.raises(NoKitError, match="^nokit"):
        paths.pdk_root()


@pytest.mark.parametrize("kind,parts,what", [i for i in INPUTS if i[0] == "flow"],
                         ids=["/".join(p) for k, p, _ in INPUTS if k == "flow"])
def test_missing_flow_platform_is_named(monkeypatch, run_dir, kind, parts, what):
    """Without the flow's sky130hs platform the hs kit cells are not silently left out: each
    reader stops with an error naming the folder."""
    monkeypatch.setenv("FLOW_HOME", str(run_dir))
    with pytest.raises(NoKitError, match=rf"^nokit: no flow platform sky130hs under FLOW_HOME={run_dir}"):
        paths.outside_input(kind, parts)


def test_kit_readers_name_a_missing_platform(monkeypatch, run_dir):
    """The kit-XOR and the kit comparison read the hs cells through the same path: both fail."""
    from dorow import kitref, kitxor
    monkeypatch.setenv("FLOW_HOME", str(run_dir))
    with pytest.raises(NoKitError, match="sky130hs"):
        kitxor.kit_libraries()
    with pytest.raises(NoKitError, match="sky130hs"):
        kitref.kit_liberty("hs")


def test_missing_kit_file_is_named(monkeypatch, run_dir):
    """A kit whose one file is missing is named by that file (the kit itself present)."""
    with pytest.raises(NoKitError, match="^nokit: .*nokit.calibre missing"):
        paths.outside_input("kit", ("libs.tech", "openlane", "rules.openrcx.nokit.calibre"))


def test_cores_read_not_assumed():
    assert 1 <= paths.threads() <= 512


def test_readme_names_every_outside_input():
    text = (paths.REPO / "README.md").read_text()
    missing = ["/".join(p) for _, p, _ in INPUTS if "/".join(p) not in text]
    missing += [t for t in paths.OUTSIDE_TOOLS if f"`{t}`" not in text]
    assert not missing, f"README 'Outside inputs' does not name {missing}"


def test_ci_installs_or_names_every_tool():
    """.ci/run installs from Debian each tool a Debian package gives and stops by name (nokit)
    on the rest: every tool the code calls is one or the other."""
    import re
    text = (paths.REPO / ".ci" / "run").read_text()
    debian = set(re.findall(r"\[(\w+)\]=[\w.-]+", text))
    named = set(re.search(r"for cmd in ([\w ]+); do\s+# not a Debian package", text).group(1).split())
    left = [t for t in paths.OUTSIDE_TOOLS if t not in debian | named]
    assert not left, f".ci/run neither installs nor names {left}"


# ---- files speak of the project alone (dorow.citations) ------------------------------------------

def test_no_file_cites_a_reference_file_or_an_issue():
    """No tracked text file names a reference document's file (it is cited by its title and
    section), and every reason is cited by its SPEC requirement id, never by a number or a name
    from outside the project."""
    from dorow import citations
    stats = {}
    found = citations.problems(paths.REPO, citations.tracked(paths.REPO), stats)
    print(f"file citations: {stats['files']} tracked text files, {stats['lines']} lines scanned, "
          f"{len(found)} problems")
    assert not found, "\n".join(found)


def _tracked_copy(folder):
    """The tracked files of the repository copied into `folder`; (folder, relative paths)."""
    from conftest import copy_files
    from dorow import citations
    files = citations.tracked(paths.REPO)
    return copy_files(files, folder), files


# One line each, appended to one tracked file of the copy. Each is built from pieces, so that this
# file itself names no reference file and cites nothing.
PLANTED_CITATIONS = [
    pytest.param("cells/cdl/dorow_xor2_1.cdl",
                 "* pull-ups sized as in " + "%03d_%s.txt" % (0, "16bef7018cd28bbf") + ":849", id="thesis-file-old-name",
                 marks=[pytest.mark.plant("file_citations", "reference file name", "past")]),
    pytest.param("README.md", "Cell drawn after multiple-input-ptl-xor-" + "thesis.txt, Fig. 3.6a.",
                 id="thesis-file-name",
                 marks=[pytest.mark.plant("file_citations", "reference file name", "past")]),
    pytest.param("dorow/charz/leakage.py", "# gmin floor: see " + "issue" + " 12 item 3",
                 id="issue-number",
                 marks=[pytest.mark.plant("file_citations", "issue number", "past")]),
    pytest.param("tests/test_08_block.py", "# antenna check mended after the code r" + "eview",
                 id="mended-after",
                 marks=[pytest.mark.plant("file_citations", "reason given to a person", "past")]),
    pytest.param("block/spine.v", "// four inverters buffer the result, as the shuttle team " + "asked",
                 id="wanted-by",
                 marks=[pytest.mark.plant("file_citations", "reason given to a person", "past")]),
    pytest.param("dorow/bench/kitcompare.py", "# the section the " + "lead puts into the datasheet",
                 id="put-by",
                 marks=[pytest.mark.plant("file_citations", "reason given to a person", "past")]),
    pytest.param(None, None, id="clean-copy",
                 marks=[pytest.mark.plant("file_citations", "clean tree", "inside")]),
]


@pytest.mark.parametrize("rel,line", PLANTED_CITATIONS)
def test_planted_file_citation(rel, line, run_dir, planted):
    """R11.1 for the file citation check: a copy of the tracked files with one line added to one
    file is caught at that file and line, and that is its only new problem; the copy as it is
    passes."""
    from dorow import citations
    tree, files = _tracked_copy(run_dir / "tree")
    if rel is None:
        found = citations.problems(tree, files)
        assert not planted("a copy of the tracked files as they are", "file citations", bool(found),
                           must_catch=False), "\n".join(found)
        return
    before = citations.problems(tree, files)
    text = (tree / rel).read_text()
    text += ("" if text.endswith("\n") or not text else "\n") + line + "\n"
    (tree / rel).write_text(text)
    n = len(text.splitlines())
    new = [p for p in citations.problems(tree, files) if p not in before]
    caught = len(new) == 1 and new[0].startswith(f"{rel}:{n}: ")
    assert planted(f"{line!r} added to {rel} (line {n})", "file citations", caught), new
