"""Rung 9: our cells are our own. A KLayout XOR of diff, poly, li1 and met1 against every kit
hd cell and every kit hs cell finds no equal cell; the inverter equals the kit's inv_1 in no
layer (R9, issue 2 part 3)."""
import pytest

from dorow import build, cells, kitxor
from dorow.paths import kit_file

TEMPLATES = ("hd272", "hs333")
CELL_TABLE = cells.load()


@pytest.fixture(scope="module")
def reports(stages):
    out = {}
    for t in TEMPLATES:
        stages.prepare(t)
        for c in CELL_TABLE:
            out[(t, c.name)] = kitxor.compare(build.lib_dir(t) / "gds" / f"{c.name}.gds", c.name)
    return out


@pytest.mark.parametrize("tpl", TEMPLATES)
@pytest.mark.parametrize("cell", CELL_TABLE, ids=lambda c: c.name)
def test_no_kit_cell_equal(reports, tpl, cell):
    r = reports[(tpl, cell.name)]
    print(f"{tpl} {cell.name}: {r.kit_cells} kit cells compared; equal cells {r.equal_cells}; "
          f"most single layers equal to one kit cell: {r.most_layers_equal}")
    assert r.kit_cells > 800, "the kit's hd and hs libraries were not both read"
    assert not r.equal_cells


@pytest.mark.parametrize("tpl", TEMPLATES)
def test_inverter_equals_kit_inv_1_in_no_layer(reports, tpl):
    r = reports[(tpl, "dorow_inv_1")]
    for kit in ("sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hs__inv_1"):
        assert r.layers_equal_to(kit) == [], f"{tpl} dorow_inv_1 equals {kit} in {r.layers_equal_to(kit)}"


def test_planted_kit_cell_is_found(planted):
    """The check fed the kit's own inv_1 must find it equal to itself."""
    gds = kit_file("libs.ref", "sky130_fd_sc_hd", "gds", "sky130_fd_sc_hd.gds")
    r = kitxor.compare(gds, "sky130_fd_sc_hd__inv_1")
    assert planted("the kit's own hd inv_1 offered as ours", "KLayout XOR against the kit",
                   "sky130_fd_sc_hd__inv_1" in r.equal_cells), r.equal_cells
