"""Stage `read`: a source .mag on its template -> interior shapes, pins and the cell frame size.

The frame (rails, wells, implants) is dropped here and drawn again from the target table.
Magic stores one shape as several tiles wherever another layer's edge cuts across its planes
(a 0.17 um viali as strips of 0.065 and 0.105 um): the tiles of each layer are merged into the
regions they form and written out again as maximal horizontal strips, one canonical set of
rectangles per region, before any constraint is built. A fixed-size layer (a contact) must
merge into whole rectangles.
"""
from dataclasses import dataclass, field

from .. import magfile
from ..errors import InputError
from ..rowframe import POWER_PORTS, is_frame_rect
from ..template import um

LABEL_LAYERS = ("locali",)  # signal pins are li1 shapes (R2.5)


@dataclass
class SourceCell:
    name: str
    path: object
    kind: str
    width_nm: int
    rects: list                      # interior Rects (frame removed)
    pins: list                       # signal pin Labels
    hvt: bool = False
    dropped: list = field(default_factory=list)


def read_source(path, src_tpl, kind="logic"):
    known = set(src_tpl.layers)
    cell = magfile.read(path, known_layers=known)
    bbox = cell.prop("FIXED_BBOX")
    if bbox is None:
        raise InputError(path, None, "no FIXED_BBOX property: the cell boundary is unknown")
    try:
        x1, y1, x2, y2 = (int(v) * 5 for v in bbox.split())
    except ValueError:
        raise InputError(path, None, f"malformed FIXED_BBOX {bbox!r}") from None
    site, row_h = um(src_tpl.site_w), um(src_tpl.row_h)
    if (x1, y1) != (0, 0) or y2 != row_h or x2 % site:
        raise InputError(path, None, f"FIXED_BBOX {bbox} is not whole {src_tpl.site_w} um sites by the "
                                     f"{src_tpl.row_h} um row of template {src_tpl.name}")
    for prop, _ in cell.properties:
        if prop.startswith("GDS_"):
            raise InputError(path, None, f"property {prop}: our cells must carry no GDS_* properties (RECIPES)")
    interior, dropped = [], []
    for r in cell.rects:
        role = src_tpl.layers[r.layer].get("role")
        if role == "template" or is_frame_rect(src_tpl, r, x2):
            dropped.append(r)
        else:
            interior.append(r)
    power = {name for name, _, _ in POWER_PORTS}
    pins = []
    for lb in cell.labels:
        if lb.text in power or not lb.port:
            continue
        if lb.layer not in LABEL_LAYERS:
            raise InputError(path, lb.line, f"signal pin {lb.text} is on {lb.layer}; dorow pins are li1 (locali)")
        pins.append(lb)
    interior = merge_tiles(interior, path, {name for name, spec in src_tpl.layers.items() if spec.get("fixed")})
    hvt = any(src_tpl.layers[r.layer].get("device", "").endswith("_hvt") for r in interior)
    return SourceCell(name=cell.name, path=path, kind=kind, width_nm=x2, rects=interior, pins=pins,
                      hvt=hvt, dropped=dropped)


def _strips(rects):
    """The union of same-layer `rects` as maximal horizontal strips (x1, y1, x2, y2): cut at every
    y where an edge starts or ends, joined across a cut where the x extents are the same."""
    ys = sorted({y for r in rects for y in (r.y1, r.y2)})
    done, open_ = [], {}                # open_: (x1, x2) -> y1 of the strip still growing
    for lo, hi in zip(ys, ys[1:]):
        spans = sorted((r.x1, r.x2) for r in rects if r.y1 <= lo and hi <= r.y2)
        merged = []
        for x1, x2 in spans:
            if merged and x1 <= merged[-1][1]:
                merged[-1][1] = max(merged[-1][1], x2)
            else:
                merged.append([x1, x2])
        now = {}
        for x1, x2 in merged:
            now[(x1, x2)] = open_.pop((x1, x2), lo)
        done += [(x1, y1, x2, lo) for (x1, x2), y1 in open_.items()]
        open_ = now
    done += [(x1, y1, x2, ys[-1]) for (x1, x2), y1 in open_.items()]
    return sorted(done, key=lambda b: (b[1], b[0]))


def merge_tiles(rects, path, fixed_layers):
    """Each layer's tiles merged into maximal horizontal strips; a strip keeps the first .mag line
    of the tiles it covers. A fixed-size layer must come out as separate whole rectangles."""
    out = []
    for layer in sorted({r.layer for r in rects}):
        tiles = [r for r in rects if r.layer == layer]
        for x1, y1, x2, y2 in _strips(tiles):
            line = min(t.line for t in tiles if t.x1 < x2 and x1 < t.x2 and t.y1 < y2 and y1 < t.y2)
            out.append(magfile.Rect(layer, x1, y1, x2, y2, line))
        if layer in fixed_layers:
            _check_whole(out, layer, path)
    return out


def _check_whole(rects, layer, path):
    """Strips of a fixed-size layer that touch form one shape that is not a rectangle."""
    mine = [r for r in rects if r.layer == layer]
    for i, a in enumerate(mine):
        for b in mine[i + 1:]:
            if a.touches(b) and (a.x1 < b.x2 and b.x1 < a.x2 or a.y1 < b.y2 and b.y1 < a.y2):
                raise InputError(path, min(a.line, b.line), f"{layer} tiles at lines {a.line} and {b.line} form "
                                 f"one shape that is not a rectangle: a contact must be one rectangle")
