"""Where things are: the repository, the build tree, the kit and the tools."""
import os
import shutil
from pathlib import Path

from .errors import NoKitError

REPO = Path(__file__).resolve().parent.parent
TEMPLATES = REPO / "templates"
CELLS = REPO / "cells"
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
