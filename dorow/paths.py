"""Where things are: the repository, the build tree, the kit and the tools."""
import os
import shutil
from pathlib import Path

from .errors import NoKitError

REPO = Path(__file__).resolve().parent.parent
TEMPLATES = REPO / "templates"
CELLS = REPO / "cells"
CASES = REPO / "tests" / "cases"      # test inputs the project writes
LIB = REPO / "lib"
BUILD = Path(os.environ.get("DOROW_BUILD", REPO / "build"))

CORNERS = {  # Liberty corner name -> (model section, temperature C, supply V)
    "tt_025C_1v80": ("tt", 25.0, 1.80),
    "ss_100C_1v60": ("ss", 100.0, 1.60),
    "ff_n40C_1v95": ("ff", -40.0, 1.95),
    "sf_025C_1v80": ("sf", 25.0, 1.80),
    "fs_025C_1v80": ("fs", 25.0, 1.80),
}
CI_CORNERS = ("tt_025C_1v80", "ss_100C_1v60")


def run_dir(worker):
    """One run folder per worker (never shared between parallel jobs)."""
    d = BUILD / "run" / worker
    d.mkdir(parents=True, exist_ok=True)
    return d


def pdk_root():
    root = os.environ.get("PDK_ROOT", "/opt/pdk")
    pdk = os.environ.get("PDK", "sky130A")
    kit = Path(root) / pdk
    if not (kit / "libs.tech" / "magic" / f"{pdk}.tech").is_file():
        raise NoKitError(f"nokit: no {pdk} under PDK_ROOT={root} ({kit}/libs.tech/magic/{pdk}.tech missing)")
    return kit


def kit_file(*parts):
    p = pdk_root().joinpath(*parts)
    if not p.exists():
        raise NoKitError(f"nokit: {p} missing")
    return p


def tool(name):
    p = shutil.which(name)
    if not p:
        raise NoKitError(f"nokit: tool {name!r} not on PATH")
    return p


def threads():
    """Cores this session has (never assume 8)."""
    return max(1, len(os.sched_getaffinity(0)))


# The kit's hs library lives only in OpenROAD-flow-scripts' platform folder (README: outside inputs).
FLOW_PLATFORM = "sky130hs"


def flow_home():
    return Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))


def flow_platform_file(*parts):
    """A file of the flow's sky130hs platform ($FLOW_HOME/platforms/sky130hs/...): the kit's hs
    cells (GDS, LEF, Liberty) that the kit-XOR and the kit comparisons read. Missing -> nokit."""
    p = flow_home() / "platforms" / FLOW_PLATFORM
    if not p.is_dir():
        raise NoKitError(f"nokit: no flow platform {FLOW_PLATFORM} under FLOW_HOME={flow_home()} ({p} missing)")
    p = p.joinpath(*parts)
    if not p.exists():
        raise NoKitError(f"nokit: {p} missing (flow platform {FLOW_PLATFORM})")
    return p


# Every input from outside the repository (README "Outside inputs"): where it is, what reads it.
# ("kit", parts) lies under $PDK_ROOT/$PDK; ("flow", parts) under $FLOW_HOME/platforms/sky130hs.
OUTSIDE_INPUTS = (
    ("kit", ("libs.tech", "magic", "sky130A.magicrc"), "Magic start-up (DRC, extraction, GDS)"),
    ("kit", ("libs.tech", "magic", "sky130A.tech"), "Magic technology; the hvtp.4 value of our KLayout verdict"),
    ("kit", ("libs.tech", "klayout", "drc", "sky130A_mr.drc"), "KLayout DRC deck"),
    ("kit", ("libs.tech", "netgen", "sky130A_setup.tcl"), "netgen LVS set-up"),
    ("kit", ("libs.tech", "combined", "sky130.lib.spice"), "ngspice device models (one section copied per corner)"),
    ("kit", ("libs.tech", "openlane", "rules.openrcx.sky130A.min.calibre"), "OpenRCX rules, block ff+min"),
    ("kit", ("libs.tech", "openlane", "rules.openrcx.sky130A.nom.calibre"), "OpenRCX rules, block tt+nom"),
    ("kit", ("libs.tech", "openlane", "rules.openrcx.sky130A.max.calibre"), "OpenRCX rules, block ss+max"),
    ("kit", ("libs.ref", "sky130_fd_sc_hd", "techlef", "sky130_fd_sc_hd__nom.tlef"), "metal stack of our technology LEF"),
    ("kit", ("libs.ref", "sky130_fd_sc_hd", "gds", "sky130_fd_sc_hd.gds"), "kit-XOR: the kit's hd cells"),
    ("kit", ("libs.ref", "sky130_fd_sc_hd", "lib", "sky130_fd_sc_hd__tt_025C_1v80.lib"), "kit comparison: hd Liberty"),
    ("kit", ("libs.ref", "sky130_fd_sc_hd", "lib", "sky130_fd_sc_hd__ss_100C_1v60.lib"), "kit comparison: hd Liberty at ss (flip-flop)"),
    ("kit", ("libs.ref", "sky130_fd_sc_hd", "lef", "sky130_fd_sc_hd.lef"), "kit comparison: hd cell areas"),
    ("kit", ("libs.ref", "sky130_fd_sc_hd", "spice", "sky130_fd_sc_hd.spice"), "kit comparison: hd SPICE netlists"),
    ("kit", ("libs.ref", "sky130_fd_sc_hd", "mag"), "kit comparison: hd layouts extracted by Magic"),
    ("flow", ("gds", "sky130_fd_sc_hs.gds"), "kit-XOR: the kit's hs cells"),
    ("flow", ("lib", "sky130_fd_sc_hs__tt_025C_1v80.lib"), "kit comparison: hs Liberty (tt only)"),
    ("flow", ("lef", "sky130_fd_sc_hs_merged.lef"), "kit comparison: hs cell areas"),
)
OUTSIDE_TOOLS = ("magic", "netgen", "klayout", "ngspice", "openroad", "sta", "iverilog", "vvp")


def outside_input(kind, parts):
    """The path of one outside input; a missing one raises NoKitError ("nokit: ...") naming it."""
    return kit_file(*parts) if kind == "kit" else flow_platform_file(*parts)
