"""Stage `read`: a source .mag on its template -> interior shapes, pins and the cell frame size.

The frame (rails, wells, implants) is dropped here and drawn again from the target table.
Every layer of Magic's sky130A technology is read (dorow.magtech), under its name or an alias; a
layer the template table has no entry for is refused with the reason, naming its line, and a name
the technology does not define is an unknown layer (R2.8). Every other shape lies inside the cell
boundary. Every signal pin label lies on li1, and each pin has a landing spot near one of its
labels (dorow.pins): an mcon inside its li1 shape whose met1 pad keeps clear of the cell's met1.
Magic stores one shape as several tiles wherever another layer's edge cuts across its planes
(a 0.17 um viali as strips of 0.065 and 0.105 um): the tiles of each layer are merged into the
regions they form and written out again as maximal horizontal strips, one canonical set of
rectangles per region, before any constraint is built. A fixed-size layer (a contact) must
merge into whole rectangles.
"""
from dataclasses import dataclass, field

from .. import magfile, magtech, pins as pin_spots
from ..errors import InputError
from ..rowframe import POWER_PORTS, is_frame_rect
from ..spans import merge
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
    spots: dict = field(default_factory=dict)    # label line -> (x, y) nm: its landing spot's centre, or None


def read_source(path, src_tpl, kind="logic"):
    cell = magfile.read(path, known_layers=set(magtech.types()))
    # an alias reads as the type's own name
    cell.rects = [magfile.Rect(magtech.canonical(r.layer), r.x1, r.y1, r.x2, r.y2, r.line) for r in cell.rects]
    for r in cell.rects:
        if r.layer not in src_tpl.layers:
            t = magtech.types()[r.layer]
            raise InputError(path, r.line, f"layer '{r.layer}' (Magic {t.plane} plane) has no entry in the layers "
                             f"table of template {src_tpl.name} ({src_tpl.path.name}:{src_tpl.line('layers')}): no "
                             f"rule says how it may move, so it is not retargeted")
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
        elif r.x1 < 0 or r.y1 < 0 or r.x2 > x2 or r.y2 > y2:
            raise InputError(path, r.line, f"{r.layer} {r.x1 / 1000:g} {r.y1 / 1000:g} {r.x2 / 1000:g} {r.y2 / 1000:g} um "
                             f"lies outside the cell boundary (FIXED_BBOX {x2 / 1000:g} x {y2 / 1000:g} um); only the "
                             f"frame (rails, wells, implants) may reach beyond it")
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
                      hvt=hvt, dropped=dropped, spots=landing_spots(path, src_tpl, cell.rects, pins))


def landing_spots(path, src_tpl, rects, pins):
    """{label line: (x, y) nm}: each label's landing spot (dorow.pins) in the source, the centre
    nearest the label's centre among those whose mcon square overlaps the label; None for a label
    with none. A label on no li1 shape, or a pin none of whose labels has a spot, is refused."""
    groups = {name: set(spec.get("groups", ())) for name, spec in src_tpl.layers.items()}
    li = [(r.x1, r.y1, r.x2, r.y2) for r in rects if "li" in groups.get(r.layer, ())]
    m1 = [(r.x1, r.y1, r.x2, r.y2) for r in rects if "m1" in groups.get(r.layer, ())]
    rules = pin_spots.spot_rules(src_tpl)
    h = rules.size // 2
    grid = src_tpl.grid_nm
    out = {}
    for lb in pins:
        b = lb.rect
        region = pin_spots.pin_li(li, (b.x1, b.y1, b.x2, b.y2))
        if region.is_empty():
            raise InputError(path, lb.line, f"pin {lb.text}: its label lies on no li1 shape (a pin is an li1 "
                             f"shape; a label only names it)")
        cx, cy = (b.x1 + b.x2) / 2, (b.y1 + b.y2) / 2
        xs = range((b.x1 - h) // grid * grid, b.x2 + h + grid, grid)
        best = None
        for x in sorted(xs, key=lambda v: (abs(v - cx), v)):
            if best is not None and abs(x - cx) > best[0]:
                break
            for lo, hi in pin_spots.centres_at(region, m1, x, rules):
                lo, hi = max(lo, b.y1 - h), min(hi, b.y2 + h)      # the square overlaps the label
                if lo > hi:
                    continue
                y = min(max(round(cy / grid) * grid, -(-lo // grid) * grid), hi // grid * grid)
                if lo <= y <= hi:
                    cand = (abs(x - cx) + abs(y - cy), x, y)
                    best = min(best, cand) if best else cand
        out[lb.line] = best[1:] if best else None
    for name in sorted({lb.text for lb in pins}):
        mine = [lb for lb in pins if lb.text == name]
        if all(out[lb.line] is None for lb in mine):
            raise InputError(path, mine[0].line, f"pin {name}: no landing spot on its li1 shape at its label"
                             f"{'s' if len(mine) > 1 else ''} (lines {', '.join(str(lb.line) for lb in mine)}): "
                             f"nowhere does an mcon fit whose met1 pad keeps the met1 spacing from the cell's met1")
    return out


def _strips(rects):
    """The union of same-layer `rects` as maximal horizontal strips (x1, y1, x2, y2): cut at every
    y where an edge starts or ends, joined across a cut where the x extents are the same."""
    ys = sorted({y for r in rects for y in (r.y1, r.y2)})
    done, open_ = [], {}                # open_: (x1, x2) -> y1 of the strip still growing
    for lo, hi in zip(ys, ys[1:]):
        merged = merge((r.x1, r.x2) for r in rects if r.y1 <= lo and hi <= r.y2)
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
