"""R9: a KLayout XOR of diff, poly, li1 and met1 between our cells and every kit cell.

Every cell is read in nm and put in two frames: its boundary (dorow/kitxor_plan.yaml
`boundary_layers`, else its bounding box) and the bounding box of the compared layers, each
frame's lower-left at the origin. In each frame our cell is laid on the kit cell in the four
orientations (R0, MX, MY, R180 within the frame); per layer the similarity is
1 - area(A xor B) / area(A or B), which sees area differences both ways (a shape only one cell
has counts alike). A layer neither cell draws says nothing and is left out; a layer only one cell
draws scores 0. Our cell is `equal` to a kit cell when, in one frame and orientation, every layer
either cell draws scores at least the plan's `equal_similarity`.

Fast enough for CI: a layer's similarity can never exceed min(area A, area B) / max(area A, area
B) (the common part is at most the smaller area, the union at least the larger), so a kit cell
whose area ratio on some layer is below the limit cannot be equal and needs no XOR. That bound
is the cell-size pre-filter, and it is exact: no cell is dropped that could reach the limit. The
report still XORs the `closest_candidates` kit cells with the highest bound, to name the closest
kit cell with its per-layer figures.
"""
import functools
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as kdb

from .errors import InputError
from .paths import flow_platform_file, kit_file
from .template import read_yaml

PLAN = Path(__file__).resolve().parent / "kitxor_plan.yaml"
NM_UM = 1000
# our cell turned within its frame, lower-left kept at the origin: (name, mirror about x, degrees,
# then moved by (frame width, frame height) times these)
ORIENTATIONS = (("R0", False, 0, (0, 0)), ("MX", True, 0, (0, 1)),
                ("MY", True, 180, (1, 0)), ("R180", False, 180, (1, 1)))


@functools.lru_cache(maxsize=None)
def plan(path=PLAN):
    """The check's plan: layers, boundary layers, the equality limit, the report's candidates."""
    path = Path(path)
    lines = {}
    data = read_yaml(path, lines, what="plan")
    for key in ("layers", "boundary_layers", "equal_similarity", "closest_candidates"):
        if key not in data:
            raise InputError(path, None, f"{key} missing")
    limit = data["equal_similarity"]
    if not isinstance(limit, (int, float)) or not 0 < limit <= 1:
        raise InputError(path, lines[("equal_similarity",)], f"equal_similarity {limit!r}: a fraction in (0, 1]")
    if not isinstance(data["closest_candidates"], int) or data["closest_candidates"] < 0:
        raise InputError(path, lines[("closest_candidates",)], "closest_candidates: a count >= 0")
    for name, ld in data["layers"].items():
        if name == "_line":
            continue
        if not (isinstance(ld, list) and len(ld) == 2 and all(isinstance(v, int) for v in ld)):
            raise InputError(path, lines[("layers", name)], f"layer {name}: [layer, datatype] expected, got {ld!r}")
    return data


def layers():
    return {name: tuple(ld) for name, ld in plan()["layers"].items() if name != "_line"}


def limit():
    return float(plan()["equal_similarity"])


def kit_libraries():
    """GDS of every kit hd cell and every kit hs cell (hs lives only in the flow's platform)."""
    return [kit_file("libs.ref", "sky130_fd_sc_hd", "gds", "sky130_fd_sc_hd.gds"),
            flow_platform_file("gds", "sky130_fd_sc_hs.gds")]


@dataclass
class Shape:
    """One cell's compared layers in nm, in each anchor frame: {anchor: (width, height, {layer:
    merged Region})}, the frame's lower-left at the origin. Anchors: `boundary` (the cell's
    boundary) and `drawn` (the bounding box of the compared layers), so that shapes moved inside
    an unmoved boundary are aligned as well as a cell moved with its boundary."""
    name: str
    frames: dict
    areas: dict                         # layer -> nm^2


ANCHORS = ("boundary", "drawn")


def _shape(layout, cell, layout_path):
    mag = layout.dbu * NM_UM
    # a library in another unit is scaled to nm (the hs GDS states 0.001 um as 0.000999...)
    to_nm = kdb.ICplxTrans() if abs(mag - 1) < 1e-9 else kdb.ICplxTrans(mag)

    def region(layer, datatype):
        idx = layout.find_layer(layer, datatype)
        if idx is None:
            return kdb.Region()
        return kdb.Region(cell.begin_shapes_rec(idx)).transformed(to_nm).merged()

    if cell.bbox().empty():
        raise InputError(layout_path, None, f"cell {cell.name} has no shapes")
    regions = {n: region(*ld) for n, ld in layers().items()}
    drawn = kdb.Region()
    for r in regions.values():
        drawn += r
    boundary = next((r.bbox() for r in (region(*ld) for ld in plan()["boundary_layers"]) if not r.is_empty()),
                    cell.bbox().transformed(to_nm))
    frames = {}
    for anchor, box in (("boundary", boundary), ("drawn", drawn.bbox() if not drawn.is_empty() else boundary)):
        home = kdb.ICplxTrans(1, 0, False, -box.left, -box.bottom)
        frames[anchor] = (box.width(), box.height(), {n: r.transformed(home) for n, r in regions.items()})
    return Shape(cell.name, frames, {n: r.area() for n, r in regions.items()})


def read_cell(gds, cell_name):
    layout = kdb.Layout()
    layout.read(str(gds))
    cell = layout.cell(cell_name)
    if cell is None:
        raise InputError(gds, None, f"no cell {cell_name}")
    return _shape(layout, cell, gds)


@functools.lru_cache(maxsize=None)
def kit_shapes(gds):
    """Every standard cell of a kit library (its top cells and its sky130_fd_sc* cells)."""
    layout = kdb.Layout()
    layout.read(str(gds))
    return tuple(_shape(layout, c, gds) for c in layout.each_cell()
                 if c.is_top() or c.name.startswith("sky130_fd_sc"))


def oriented(shape, anchor, orientation):
    """`shape`'s regions in an anchor frame, turned within that frame (lower-left stays at the origin)."""
    width, height, regions = shape.frames[anchor]
    _, mirror, degrees, (mw, mh) = next(o for o in ORIENTATIONS if o[0] == orientation)
    t = kdb.ICplxTrans(1, degrees, mirror, mw * width, mh * height)
    return {n: r.transformed(t) for n, r in regions.items()}


def area_bound(a, b):
    """Upper bound of every layer's similarity from the areas alone; None for a layer neither draws."""
    out = {}
    for n in a.areas:
        x, y = a.areas[n], b.areas[n]
        out[n] = None if x == y == 0 else min(x, y) / max(x, y)
    return out


def similarity(ours, kit):
    """(placement, {layer: similarity or None}) for the best placement of ours on the kit cell:
    each anchor frame (ours and the kit cell's lower-left together) and each orientation; the
    best is the one whose worst drawn layer scores highest. placement: "<anchor> <orientation>"."""
    best = None
    for anchor in ANCHORS:
        theirs = kit.frames[anchor][2]
        for name, *_ in ORIENTATIONS:
            per_layer = {}
            for n, r in oriented(ours, anchor, name).items():
                union = (r | theirs[n]).area()
                per_layer[n] = None if union == 0 else 1 - (r ^ theirs[n]).area() / union
            score = worst(per_layer)
            if best is None or score > best[0]:
                best = (score, f"{anchor} {name}", per_layer)
    return best[1], best[2]


def worst(per_layer):
    drawn = [v for v in per_layer.values() if v is not None]
    return min(drawn) if drawn else 0.0


@dataclass
class Match:
    kit_cell: str
    placement: str                   # anchor frame and orientation of ours
    similarity: dict                  # layer -> similarity (None: neither cell draws it)

    @property
    def worst(self):
        return worst(self.similarity)

    def text(self):
        figs = ", ".join(f"{n} {'-' if v is None else f'{v:.3f}'}" for n, v in self.similarity.items())
        return f"{self.kit_cell} ({self.placement}): {figs}"


@dataclass
class XorReport:
    cell: str
    limit: float
    kit_cells: int = 0
    xored: int = 0                                            # kit cells past the area pre-filter
    equal_cells: list = field(default_factory=list)           # kit cells with every layer >= limit
    matches: dict = field(default_factory=dict)               # kit cell -> Match, for those XORed

    @property
    def closest(self):
        return max(self.matches.values(), key=lambda m: m.worst, default=None)

    def similarity_to(self, kit_cell):
        return self.matches[kit_cell].similarity

    def text(self):
        c = self.closest
        return (f"{self.cell}: {self.kit_cells} kit cells, {self.xored} XORed; equal (every layer >= "
                f"{self.limit:.2f}): {self.equal_cells or 'none'}; closest "
                f"{c.text() if c else 'none'} (worst layer {c.worst if c else 0:.3f})")


def compare(our_gds, our_cell, kit_gds=None, ours=None, always=()):
    """Our cell (from our_gds, or an already read Shape `ours`) against every kit cell.
    `always`: kit cells XORed whatever their bound (to report their figures)."""
    ours = ours or read_cell(our_gds, our_cell)
    lim = limit()
    report = XorReport(our_cell, lim)
    candidates = []
    for lib in kit_gds or kit_libraries():
        for kit in kit_shapes(str(lib)):
            report.kit_cells += 1
            drawn = [v for v in area_bound(ours, kit).values() if v is not None]
            candidates.append((min(drawn) if drawn else 0.0, kit))
    candidates.sort(key=lambda bk: -bk[0])
    closest_n = plan()["closest_candidates"]
    for i, (bound, kit) in enumerate(candidates):
        if bound < lim and i >= closest_n and kit.name not in always:
            continue
        report.xored += 1
        placement, per_layer = similarity(ours, kit)
        m = Match(kit.name, placement, per_layer)
        report.matches[kit.name] = m
        if any(v is not None for v in per_layer.values()) and m.worst >= lim:
            report.equal_cells.append(kit.name)
    return report
