"""Rung 0: the kit and the tools are here. A missing kit reports `nokit` (a failure in CI)."""
import pytest

from dorow import paths
from dorow.errors import NoKitError

TOOLS = ("magic", "netgen", "klayout", "ngspice", "openroad", "sta", "iverilog", "vvp")


def test_kit_present():
    kit = paths.pdk_root()
    assert (kit / "libs.tech" / "magic" / "sky130A.magicrc").is_file()
    assert (kit / "libs.tech" / "klayout" / "drc" / "sky130A_mr.drc").is_file()
    assert (kit / "libs.tech" / "netgen" / "sky130A_setup.tcl").is_file()
    assert (kit / "libs.tech" / "combined" / "sky130.lib.spice").is_file()


@pytest.mark.parametrize("tool", TOOLS)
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


def test_cores_read_not_assumed():
    assert 1 <= paths.threads() <= 512
