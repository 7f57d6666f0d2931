"""Rung 9: our cells are our own. A KLayout XOR of diff, poly, li1 and met1 against every kit
hd cell and every kit hs cell, each cell on its own boundary and ours in the four orientations,
finds no kit cell whose every layer is at least the plan's similarity limit (R9;
dorow/kitxor.py, limit and its reason in dorow/kitxor_plan.yaml). The check is proved on the kit's
own inv_1 moved, mirrored and redrawn (R11.1)."""
import klayout.db as kdb
import pytest

from conftest import case_from
from dorow import build, cells, kitxor
from dorow.errors import InputError
from dorow.paths import kit_file

TEMPLATES = ("hd272", "hs333")
CELL_TABLE = cells.load()
KIT_INV = "sky130_fd_sc_hd__inv_1"
STEP_NM = 5          # the drawing grid: the planted cases sit one grid step either side of the limit


def _kit_counterparts(cell):
    return [k for k in (cell.area_kit_hd, cell.area_kit_hs) if k]


@pytest.fixture(scope="module")
def reports(stages):
    out = {}
    for t in TEMPLATES:
        stages.prepare(t)
        for c in CELL_TABLE:
            out[(t, c.name)] = kitxor.compare(build.lib_dir(t) / "gds" / f"{c.name}.gds", c.name,
                                              always=_kit_counterparts(c))
    return out


@pytest.mark.parametrize("tpl", TEMPLATES)
@pytest.mark.parametrize("cell", CELL_TABLE, ids=lambda c: c.name)
def test_no_kit_cell_equal(reports, tpl, cell):
    """No kit cell has every layer at or above the limit; the closest kit cell's figures are printed."""
    r = reports[(tpl, cell.name)]
    print(f"{tpl} {r.text()}")
    assert r.kit_cells > 800, "the kit's hd and hs libraries were not both read"
    assert r.closest is not None and r.xored >= kitxor.plan()["closest_candidates"]
    assert not r.equal_cells, r.text()
    assert r.closest.worst < r.limit, r.text()


@pytest.mark.parametrize("tpl", TEMPLATES)
@pytest.mark.parametrize("cell", [c for c in CELL_TABLE if _kit_counterparts(c)], ids=lambda c: c.name)
def test_below_the_limit_against_its_kit_counterparts(reports, tpl, cell):
    """Against the kit cells it is measured beside (cells.yaml area_kit_hd / area_kit_hs), every
    figure is reported, the worst layer stays below the limit, and no layer is the kit's own
    (similarity 1; R9: the inverter equals the kit's inv_1 in no layer)."""
    r = reports[(tpl, cell.name)]
    for kit in _kit_counterparts(cell):
        m = r.matches[kit]
        print(f"{tpl} {cell.name} vs {m.text()}")
        assert m.worst < r.limit, m.text()
        assert all(v is None or v < 1 for v in m.similarity.values()), m.text()


# -- planted: the kit's inv_1, moved, mirrored and redrawn, must be found equal to it -----------

def _kit_inv():
    """The kit's inv_1, flattened: {(layer, datatype): Region} in nm."""
    kit = kdb.Layout()
    kit.read(str(kit_file("libs.ref", "sky130_fd_sc_hd", "gds", "sky130_fd_sc_hd.gds")))
    cell = kit.cell(KIT_INV)
    assert abs(kit.dbu - 0.001) < 1e-9
    # merged(): a flat copy (a Region read from a layout refers to it; this one outlives it)
    out = {(kit.get_info(i).layer, kit.get_info(i).datatype): kdb.Region(cell.begin_shapes_rec(i)).merged()
           for i in kit.layer_indexes()}
    return {ld: r for ld, r in out.items() if not r.is_empty()}


def _write(path, name, regions):
    layout = kdb.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(name)
    for (layer, dtype), r in regions.items():
        top.shapes(layout.layer(layer, dtype)).insert(r)
    layout.write(str(path))
    return path


def _boundary_layers():
    return {tuple(ld) for ld in kitxor.plan()["boundary_layers"]}


def _li1_edge_moved(regions, move_nm):
    """The kit inv_1 with the longest vertical li1 edge inside the cell moved outward by move_nm."""
    li1 = kitxor.layers()["li1"]
    region = regions[li1].merged()
    bbox = region.bbox()
    edges = [e for e in region.edges() if e.dx() == 0 and bbox.left < e.p1.x < bbox.right]
    edge = max(edges, key=lambda e: e.length())
    y1, y2 = sorted((edge.p1.y, edge.p2.y))
    x = edge.p1.x
    grow = [kdb.Box(x, y1, x + move_nm, y2), kdb.Box(x - move_nm, y1, x, y2)]
    outside = next(b for b in grow if (region & kdb.Region(b)).is_empty())
    out = dict(regions)
    out[li1] = (region + kdb.Region(outside)).merged()
    return out


def _variant(run_dir, what, regions):
    name = f"planted_{what}"
    return kitxor.compare(_write(run_dir / f"{name}.gds", name, regions), name, always=(KIT_INV,))


def _shifted(regions, dx, dy, keep_boundary=False):
    t = kdb.ICplxTrans(1, 0, False, dx, dy)
    return {ld: (r if keep_boundary and ld in _boundary_layers() else r.transformed(t)) for ld, r in regions.items()}


def _mirrored(regions):
    """Mirrored about the cell's vertical centre line (MY), boundary and all."""
    bound = next(regions[ld].bbox() for ld in map(tuple, kitxor.plan()["boundary_layers"]) if ld in regions)
    t = kdb.ICplxTrans(1, 180, True, bound.left + bound.right, 0)
    return {ld: r.transformed(t) for ld, r in regions.items()}


PLANTED = {
    "shifted 5 nm in x and y, boundary and all": lambda r: _shifted(r, STEP_NM, STEP_NM),
    "shapes shifted 5 nm in x inside the kit's boundary": lambda r: _shifted(r, STEP_NM, 0, keep_boundary=True),
    "shapes shifted 50 nm in y inside the kit's boundary": lambda r: _shifted(r, 0, 50, keep_boundary=True),
    "mirrored (MY)": _mirrored,
    "mirrored (MY) and shifted 5 nm": lambda r: _shifted(_mirrored(r), STEP_NM, 0),
    "one li1 edge moved 50 nm": lambda r: _li1_edge_moved(r, 50),
}


@pytest.mark.parametrize("what", PLANTED)
@pytest.mark.plant("kit_xor", "similarity", "past")
def test_planted_kit_inv_1_variant_is_found(run_dir, planted, what):
    """The kit's inv_1, changed as a copier would, offered as ours: it must be equal to the kit's inv_1."""
    regions = PLANTED[what](_kit_inv())
    r = _variant(run_dir, "_".join(what.split()[:3]), regions)
    print(f"{what}: {r.matches[KIT_INV].text()}")
    assert planted(f"the kit's hd inv_1 {what}, offered as ours", "KLayout XOR against the kit",
                   KIT_INV in r.equal_cells), r.text()


@pytest.mark.plant("kit_xor", "similarity", "past")
def test_planted_kit_cell_is_found(planted):
    """The check fed the kit's own inv_1 must find it equal to itself, every layer at 1."""
    gds = kit_file("libs.ref", "sky130_fd_sc_hd", "gds", "sky130_fd_sc_hd.gds")
    r = kitxor.compare(gds, KIT_INV, always=(KIT_INV,))
    assert all(v == 1.0 for v in r.similarity_to(KIT_INV).values() if v is not None), r.text()
    assert planted("the kit's own hd inv_1 offered as ours", "KLayout XOR against the kit",
                   KIT_INV in r.equal_cells), r.equal_cells


@pytest.mark.plant("kit_xor", "similarity", "past", "inside")
def test_limit_gate_li1_edge_moved(run_dir, planted):
    """R11.1 for the similarity limit: the kit inv_1 with its longest li1 edge moved outward by the
    largest grid step that keeps li1 at or above the limit is equal to the kit inv_1; one grid step
    (5 nm) further it is not. Both moves are found from the measured figure, then checked end to end."""
    base = _kit_inv()
    lim = kitxor.limit()
    kit = next(s for s in kitxor.kit_shapes(str(kitxor.kit_libraries()[0])) if s.name == KIT_INV)
    li1 = "li1"

    def li1_similarity(move):
        path = _write(run_dir / f"edge_{move}.gds", "edge", _li1_edge_moved(base, move))
        return kitxor.similarity(kitxor.read_cell(path, "edge"), kit)[1][li1]

    move = STEP_NM
    while li1_similarity(move + STEP_NM) >= lim:
        move += STEP_NM
        assert move < 2000, "li1 similarity never fell below the limit"
    inside, past = li1_similarity(move), li1_similarity(move + STEP_NM)
    print(f"li1 edge moved {move} nm: li1 similarity {inside:.4f}; {move + STEP_NM} nm: {past:.4f} (limit {lim})")
    assert inside >= lim > past
    r_in = _variant(run_dir, "edge_inside", _li1_edge_moved(base, move))
    r_past = _variant(run_dir, "edge_past", _li1_edge_moved(base, move + STEP_NM))
    assert planted(f"kit hd inv_1, one li1 edge moved {move} nm (li1 {inside:.4f} >= {lim})",
                   "KLayout XOR similarity limit", KIT_INV in r_in.equal_cells), r_in.text()
    assert not planted(f"kit hd inv_1, one li1 edge moved {move + STEP_NM} nm (li1 {past:.4f} < {lim})",
                       "KLayout XOR similarity limit", KIT_INV in r_past.equal_cells, must_catch=False), r_past.text()


@pytest.mark.parametrize("bad", ["equal_similarity: 1.5", "equal_similarity: 0"])
def test_plan_refuses_a_limit_outside_0_1(run_dir, bad):
    """The limit is a fraction: a plan stating another is refused, naming its file and line."""
    case = case_from(kitxor.PLAN, [("equal_similarity: 0.90", bad)], run_dir / "kitxor_plan.yaml")
    line = next(i for i, t in enumerate(case.read_text().splitlines(), 1) if t.startswith("equal_similarity"))
    with pytest.raises(InputError, match=rf"kitxor_plan.yaml:{line}: equal_similarity"):
        kitxor.plan(case)
