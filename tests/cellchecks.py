"""Per-cell physical sign-off, one table of cells for every template (R9): Magic full-style
DRC and the kit's KLayout deck at zero between taps and in an abutment array, netgen LVS
against the hand-written CDL. A rung module defines the `template_name` fixture and imports
these tests (test_03: hd272 source cells, test_05: hs333 retargeted cells)."""
import pytest

from dorow import cells

CELL_TABLE = cells.load()
SIGNOFF_CONTEXTS = ("tapped", "array")
# A lone cell has no tap: Magic's full style may report only the tap and latch-up rules.
LONE_CELL_RULES = {"nwell.4", "LU.2", "LU.3"}


def _rule_ids(by_rule):
    import re
    return {m.group(1) for text in by_rule for m in [re.search(r"\(([A-Za-z0-9.]+)\)\s*$", text)] if m} | \
           {t for t in by_rule if t in LONE_CELL_RULES}


@pytest.mark.parametrize("context", SIGNOFF_CONTEXTS)
@pytest.mark.parametrize("cell", CELL_TABLE, ids=lambda c: c.name)
def test_magic_drc(stages, template_name, cell, context):
    p = stages.physical(template_name)[cell.name]
    assert p["drc_magic"][context] == 0, p["drc_magic_rules"][context]


@pytest.mark.parametrize("cell", CELL_TABLE, ids=lambda c: c.name)
def test_magic_drc_alone_only_tap_rules(stages, template_name, cell):
    p = stages.physical(template_name)[cell.name]
    assert _rule_ids(p["drc_magic_rules"]["alone"]) <= LONE_CELL_RULES, p["drc_magic_rules"]["alone"]


@pytest.mark.parametrize("context", SIGNOFF_CONTEXTS + ("alone",))
@pytest.mark.parametrize("cell", CELL_TABLE, ids=lambda c: c.name)
def test_klayout_drc(stages, template_name, cell, context):
    p = stages.physical(template_name)[cell.name]
    assert p["drc_klayout"][context] == 0, p["drc_klayout_rules"][context]


@pytest.mark.parametrize("cell", CELL_TABLE, ids=lambda c: c.name)
def test_lvs_against_hand_cdl(stages, template_name, cell):
    p = stages.physical(template_name)[cell.name]
    assert p["lvs_match"], p["lvs_summary"]
