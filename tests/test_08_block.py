"""R6/R9 spine: a block of our cells placed and routed by OpenROAD on hs333 rows, signed off.

One fixture builds the block (every logic cell of the table, taps by OpenROAD) and merges it with
Magic; the tests read its result. A planted open (one via/wire of an inner net removed
from a copy of the routed DEF before the merge) must make LVS fail.
"""
import pytest

from dorow import block, cells
from dorow.errors import DorowError, NoKitError
from dorow.paths import BUILD, tool

TEMPLATE = "hs333"


@pytest.fixture(scope="module")
def built(stages):
    for t in ("openroad", "magic", "netgen", "klayout"):
        try:
            tool(t)
        except NoKitError as e:
            pytest.fail(str(e), pytrace=False)
    result = stages.block(TEMPLATE)
    print(f"block {TEMPLATE}: {result.runtime_s:.1f} s on {result.threads} threads, "
          f"Magic DRC {result.drc_magic}, KLayout {result.drc_klayout}, LVS {result.lvs_match}, "
          f"slack {result.slack_by_corner}, cells {result.cells_placed}, core {result.area_um2:.1f} um2")
    return result


def test_magic_drc_clean(built):
    assert built.drc_magic == 0, f"Magic DRC (full) on the merged block: {built.drc_magic_by_rule}"


def test_klayout_drc_clean(built):
    assert built.drc_klayout == 0, f"KLayout kit deck on the merged block: {built.drc_klayout_by_rule}"


def test_router_clean(built):
    assert built.drt_violations == 0


def test_lvs_match(built):
    assert built.lvs_match, built.lvs_report


def test_slack_met(built):
    assert isinstance(built.worst_slack_ns, float)
    assert "tt_025C_1v80" in built.slack_by_corner
    assert built.worst_slack_ns >= 0.0, f"worst slack by corner: {built.slack_by_corner}"


def test_every_cell_used(built):
    table = {c.name for c in cells.load()}
    missing = table - set(built.cells_placed)
    assert not missing, f"cells of the cell table not in the block: {sorted(missing)}"


def test_complementary_inputs_driven():
    """Each differential cell's complement pins get a net and its inverse (R3.1, issue part 9)."""
    assert not block.complement_problems(block.BLOCK_DIR / f"{block.TOP}.v")


def test_planted_uncomplemented_pair_is_caught(run_dir, planted):
    text = (block.BLOCK_DIR / f"{block.TOP}.v").read_text()
    assert ".B_N(bn)" in text
    bad = run_dir / f"{block.TOP}.v"
    bad.write_text(text.replace(".B_N(bn)", ".B_N(cn)", 1))
    problems = block.complement_problems(bad)
    assert planted("block netlist: an XOR's B_N tied to another input's inverse", "complement check",
                   any(".B_N (cn)" in p for p in problems)), problems


def test_planted_open_fails_lvs(built, planted):
    fault = built.run_dir / "fault"
    fault.mkdir(exist_ok=True)
    bad_def = fault / "planted_open.def"
    net = block.plant_open(built.def_path, bad_def)
    lib = block.LibView(TEMPLATE, BUILD / "lib" / TEMPLATE)
    try:
        _, _, lvs = block.signoff(lib, bad_def, block.BLOCK_DIR / f"{block.TOP}.v", fault)
    except DorowError as e:          # a tool refusing the damaged layout also counts as caught
        pytest.fail(f"signoff of the damaged copy raised instead of reporting: {e}")
    assert planted(f"block: one routed segment of net {net} removed", "netgen LVS", not lvs.match), \
        f"LVS matched although net {net} was cut"
