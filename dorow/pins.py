"""Where a router lands on a pin (SPEC R2.5): the one definition the reader, the retargeter, the LEF
writer and the checks share.

A signal pin is an li1 shape: the li1 polygons that its port labels lie on (one label or several,
of any size, a point included). A label only names the shape; it need not be contact sized, and
its centre need not sit anywhere in particular.

A landing spot of a pin is an mcon (its exact size, ct.1 in the template table) whose square lies
inside the pin's li1 polygons and whose met1 pad (the mcon grown by the m1/mcon enclosure on two
opposite sides and by the one-direction enclosure on the other two, either way round) keeps the
met1 spacing from every met1 shape of the cell (internal met1 and the rails). A pin is on its
tracks when at least one landing spot is centred on an li1 x track of the template
(x = x_offset + k * x_pitch): there a router drops an mcon from met1 on its own grid.

Every value comes from the template table by group (mcon, m1), never as a number here.
"""
import math
from dataclasses import dataclass

import klayout.db as kdb

from .rowframe import POWER_PORTS
from .spans import merge
from .template import um


@dataclass(frozen=True)
class SpotRules:
    size: int        # mcon edge (nm)
    enc: int         # met1 enclosure of mcon, all sides (nm)
    enc_dir: int     # met1 enclosure of mcon, two opposite sides (nm)
    space: int       # met1 to met1 spacing (nm)
    pitch: int       # li1 x track pitch (nm)
    offset: int      # li1 x track offset (nm)


def spot_rules(tpl):
    """The landing-spot values of one template table (nm)."""
    def one(kind, test):
        found = [r.nm for r in tpl.rules if r.kind == kind and test(r)]
        if not found:
            raise KeyError(f"template {tpl.name} has no {kind} rule for a landing spot")
        return max(found)
    tracks = tpl.data["tracks"]["li1"]
    return SpotRules(size=one("exact", lambda r: r.group == "mcon"),
                     enc=one("enclosure", lambda r: (r.outer, r.inner) == ("m1", "mcon")),
                     enc_dir=one("enclosure_directional", lambda r: (r.outer, r.inner) == ("m1", "mcon")),
                     space=one("spacing", lambda r: tuple(r.groups) == ("m1", "m1")),
                     pitch=um(tracks["x_pitch"]), offset=um(tracks["x_offset"]))


def _subtract(intervals, lo, hi):
    """Closed intervals [a, b] minus the open interval (lo, hi)."""
    out = []
    for a, b in intervals:
        if hi <= a or b <= lo:
            out.append((a, b))
            continue
        if a <= lo:
            out.append((a, lo))
        if hi <= b:
            out.append((hi, b))
    return out


def _ceil_sqrt(n):
    s = math.isqrt(n)
    return s if s * s == n else s + 1


def centres_at(li_region, m1_boxes, x, rules):
    """[(y_lo, y_hi)] of the centres at x (nm) of landing spots: the mcon square inside
    `li_region` (a merged kdb.Region of the pin's li1) and its met1 pad, either way round, at
    least the met1 spacing (Euclidean) from every box of `m1_boxes`."""
    h = rules.size // 2
    band = li_region & kdb.Region(kdb.Box(x - h, -10 ** 8, x + h, 10 ** 8))
    full = []           # y ranges where li1 covers the whole band x - h .. x + h
    for poly in band.merged().each():
        for trap in poly.decompose_trapezoids(kdb.Polygon.TD_htrapezoids):
            b = trap.bbox()
            if b.left == x - h and b.right == x + h:
                full.append([b.bottom, b.top])
    spans = [(lo + h, hi - h) for lo, hi in merge(full) if hi - lo >= 2 * h]
    if not spans:
        return []
    out = []
    for ex, ey in ((rules.enc_dir, rules.enc), (rules.enc, rules.enc_dir)):
        free = list(spans)
        px1, px2 = x - h - ex, x + h + ex                # the pad's x extent at this centre
        for b in m1_boxes:
            dx = max(b[0] - px2, px1 - b[2], 0)
            if dx >= rules.space:
                continue
            dy = _ceil_sqrt(rules.space ** 2 - dx ** 2)
            # the pad (centre +- h + ey in y) keeps dy from the box in y: centres strictly inside
            # this band are out
            free = _subtract(free, b[1] - dy - h - ey, b[3] + dy + h + ey)
        out += [s for s in free if s[0] <= s[1]]
    return sorted(set(out))


def _region(boxes):
    reg = kdb.Region()
    for b in boxes:
        reg.insert(kdb.Box(*b))
    return reg.merged()


def pin_li(li_boxes, label_box):
    """The li1 polygons (a merged Region) that a label (x1, y1, x2, y2; a point or a line when it
    has no area) lies on: those its box overlaps, or for a label without area, those it touches;
    empty when it lies on none."""
    li = _region(li_boxes)
    x1, y1, x2, y2 = label_box
    if x1 < x2 and y1 < y2:
        under = li & kdb.Region(kdb.Box(x1, y1, x2, y2))
        return li.interacting(under) if not under.is_empty() else kdb.Region()
    return li.interacting(kdb.Region(kdb.Box(x1 - (x1 == x2), y1 - (y1 == y2), x2 + (x1 == x2), y2 + (y1 == y2))))


def track_spots(li_boxes, m1_boxes, labels, rules, width):
    """{pin: [(x, y_lo, y_hi)]}: for each pin (labels: [(pin, box)]), the li1 x tracks inside the
    cell (0..width nm) on which it has a landing spot, with the range of the spot's centre."""
    regions = {}
    for pin, box in labels:
        regions.setdefault(pin, kdb.Region()).insert(pin_li(li_boxes, box))
    out = {}
    for pin, reg in regions.items():
        reg = reg.merged()
        spots = []
        k = 0
        while rules.offset + k * rules.pitch <= width:
            x = rules.offset + k * rules.pitch
            spots += [(x, lo, hi) for lo, hi in centres_at(reg, m1_boxes, x, rules)]
            k += 1
        out[pin] = spots
    return out


def cell_pin_spots(cell, tpl, track_tpl=None):
    """track_spots of a .mag cell (magfile.MagCell) drawn on `tpl`, the tracks of `track_tpl`
    (default: the same template)."""
    groups = {name: set(spec.get("groups", ())) for name, spec in tpl.layers.items()}
    li = [(r.x1, r.y1, r.x2, r.y2) for r in cell.rects if "li" in groups.get(r.layer, ())]
    m1 = [(r.x1, r.y1, r.x2, r.y2) for r in cell.rects if "m1" in groups.get(r.layer, ())]
    power = {p[0] for p in POWER_PORTS}
    labels = [(lb.text, (lb.rect.x1, lb.rect.y1, lb.rect.x2, lb.rect.y2)) for lb in cell.labels
              if lb.port and lb.text not in power]
    bbox = cell.prop("FIXED_BBOX")
    width = int(bbox.split()[2]) * 5 if bbox else max(r.x2 for r in cell.rects)
    return track_spots(li, m1, labels, spot_rules(track_tpl or tpl), width)


def pins_without_spot(cell, tpl, track_tpl=None):
    """Signal pins with no landing spot on any li1 x track, sorted; [] when every pin has one."""
    return sorted(pin for pin, spots in cell_pin_spots(cell, tpl, track_tpl).items() if not spots)
