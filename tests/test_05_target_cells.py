"""Rung 5: the retargeted cells on hs333, signed off exactly as the source cells are
(tests/cellchecks.py), and the planted fault of a rule table below the deck (R9)."""
import shutil

import pytest

from cellchecks import *  # noqa: F401,F403  (the per-cell checks, for this rung's template)
from conftest import REPO, case_from
from dorow import build, cells, template
from dorow.errors import InputError
from dorow.retarget import retarget
from dorow.tools import klayout_drc, magic

TEMPLATE = "hs333"
# difftap.3 (0.27 um) is kept across abutting cells as 0.135 um from each cell edge; the
# fault lowers it to 0.05 um, so two abutting cells' diffusions may come 0.10 um apart
LOWERED = ("diff:  {rule: difftap.3, half_space: 0.135}", "diff:  {rule: difftap.3, half_space: 0.05}")


@pytest.fixture(scope="module")
def template_name():
    return TEMPLATE


def test_loader_refuses_the_lowered_table(run_dir):
    bad = case_from(REPO / "templates" / "hs333.yaml", [LOWERED], run_dir / "hs333.yaml")
    line = next(i for i, t in enumerate(bad.read_text().splitlines(), 1) if LOWERED[1] in t)
    with pytest.raises(InputError, match=rf"hs333.yaml:{line}: abutment diff: twice the half space 0.05 is below"):
        template.load(bad)


@pytest.mark.plant("drc", "Magic", "past")
@pytest.mark.plant("drc", "KLayout", "past")
@pytest.mark.plant("drc", "Magic", "inside")
@pytest.mark.plant("drc", "KLayout", "inside")
def test_planted_spacing_below_deck_fails_drc(stages, run_dir, planted):
    """The same lowered table, let past the loader, makes cells that DRC must reject; the table as
    it is (difftap.3 kept as 0.135 um from each cell edge, the rule exactly) gives an array that
    both tools pass. (The 5 nm gate on a copy of each cell is cellchecks.test_drc_gate_li1_spacing.)"""
    good = stages.physical(TEMPLATE)   # the good library (its tap and GDS) is built
    for c in (c for c in cells.load() if c.has_logic):
        for tool, key in (("Magic", "drc_magic"), ("KLayout", "drc_klayout")):
            n = good[c.name][key]["array"]
            assert not planted(f"hs333 table as it is: difftap.3 half space 0.135 ({c.name} array, {n} errors)",
                               f"{tool} DRC (array)", n > 0, must_catch=False), good[c.name][f"{key}_rules"]["array"]
    bad = template.load(case_from(REPO / "templates" / "hs333.yaml", [LOWERED], run_dir / "hs333.yaml"),
                        check_deck=False)
    mags = run_dir / "mag"
    mags.mkdir(parents=True, exist_ok=True)
    for c in cells.load():     # the whole library from the bad table: the array has every logic neighbour
        if c.kind == "tap":
            shutil.copyfile(build.mag_dir(TEMPLATE) / f"{c.name}.mag", mags / f"{c.name}.mag")
        else:
            retarget(c.source_mag, "hd272", bad, mags, kind=c.kind)
    m = magic.drc([mags], "dorow_inv_1", run_dir / "magic", "array")
    gds = magic.write_gds([mags], "dorow_inv_1", run_dir / "dorow_inv_1.gds", run_dir / "gds")
    tap = magic.write_gds([mags], "dorow_tap_1", run_dir / "dorow_tap_1.gds", run_dir / "gds")
    top = klayout_drc.build_context(gds, "dorow_inv_1", "array", run_dir / "array.gds", tap_gds=tap, mag_dirs=[mags])
    k = klayout_drc.drc(run_dir / "array.gds", top, run_dir / "klayout")
    print(f"difftap.3 half space 0.05: Magic {m.count} {m.by_rule}; KLayout {k.count} {k.by_rule}")
    assert planted("hs333 table: difftap.3 half space 0.135 -> 0.05", "Magic DRC (array)", m.count > 0), m.by_rule
    assert planted("hs333 table: difftap.3 half space 0.135 -> 0.05", "KLayout DRC (array)", k.count > 0), k.by_rule


@pytest.mark.plant("lvs", "match", "past")
def test_planted_lvs_fault_xor_pins_a_b_swapped(stages, run_dir, planted):
    """The A and B pin labels swapped on a copy of the retargeted hs333 drawing: LVS against the
    hand CDL must fail."""
    from cellchecks import swap_pin_labels
    from dorow.tools import netgen
    stages.prepare(TEMPLATE)
    cell = cells.by_name("dorow_xor2_1")
    copy = swap_pin_labels(build.mag_dir(TEMPLATE) / f"{cell.name}.mag", run_dir / "mag", "A", "B")
    spice = magic.extract_lvs([copy], cell.name, run_dir)
    r = netgen.lvs(spice, cell.name, cell.cdl, cell.name, run_dir / "netgen")
    assert planted("hs333 xor2: pin labels A and B swapped", "netgen LVS", not r.match), r.summary


@pytest.mark.plant("lvs", "match", "past")
def test_xor_cdl_fault_fails_on_hs333_too(stages, run_dir, planted):
    """The hand CDL with X0's gate moved from A to A_N: the retargeted hs333 drawing must not match it."""
    from dorow.tools import netgen
    stages.prepare(TEMPLATE)
    cell = cells.by_name("dorow_xor2_1")
    old, new = "X0 X A B_N VNB sky130_fd_pr__nfet_01v8", "X0 X A_N B_N VNB sky130_fd_pr__nfet_01v8"
    text = cell.cdl.read_text()
    assert old in text
    bad = run_dir / cell.cdl.name
    bad.write_text(text.replace(old, new))
    spice = magic.extract_lvs([build.mag_dir(TEMPLATE)], cell.name, run_dir)
    r = netgen.lvs(spice, cell.name, bad, cell.name, run_dir / "netgen")
    assert planted("xor2 hand CDL: X0 gate A -> A_N", "netgen LVS (hs333)", not r.match), r.summary
