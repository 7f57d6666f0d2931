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
