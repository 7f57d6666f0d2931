"""Stage `constrain`: the x stage, per-layer-group constraint graphs in x from the rule tables (R2.2).

Each shape has a left and a right edge variable. An edge u -> v with weight d means
x[v] - x[u] >= d. Distances are in target grid units; y is the target y the stretch stage set.
Why each edge exists (the rule and its table line) is kept on the edge, so an infeasible
table is reported by its lines.

Which value a pair gets: where the source honoured a rule (distance >= the source table's
value) the pair gets the target table's value; where it did not have to (fragments of one
polygon, a contact inside its diffusion) the pair keeps its source distance. Every pair of
interacting edges keeps its order, so the topology of the drawing never changes. Tiles of one
polygon (same group component) closer in y than the group's width keep their x order, and
where they overlap in x the overlap stays at least min(its source value, the width): no
cross-section of a polygon drops below its width rule (no necking).
"""
import re
from dataclasses import dataclass, field

import networkx as nx

from ..errors import InputError
from ..template import um
from .shapes import LABEL_GROUP, PIN_GROUP, longest_paths, near_pairs, needed

ORIGIN, WIDTH = "ORIGIN", "WIDTH"


@dataclass
class Problem:
    cell: str
    shapes: list
    graph: nx.MultiDiGraph
    grid_nm: int
    site: int                       # grid units
    pin_tracks: list                # (pin, [its landing spot shapes], pitch, offset) in grid units
    src_sites: int
    forced: list = field(default_factory=list)   # forced changes (R2.6)
    snapped: list = field(default_factory=list)
    groups: dict = field(default_factory=dict)   # group -> nx.Graph of shapes (the per-layer graphs)
    dst_path: object = None
    src_path: object = None
    y_graph: object = None                       # the stretch stage's constraints


def _gap(a, b):
    """Signed y gap (negative = overlap)."""
    return max(b.y1 - a.y2, a.y1 - b.y2)


def _met_in_y(inner, directional, shapes, cache):
    """A one-direction enclosure rule is met in y if the inner shape, grown by the rule in y,
    stays inside the union of the outer group's shapes; then x needs only the plain rule."""
    outer_groups = frozenset(r.outer for _, _, r in directional)
    key = (inner.idx, outer_groups)
    if key not in cache:
        v = max(v for v, _, _ in directional)
        holders = [s for s in shapes if outer_groups & set(s.groups)]
        cache[key] = _covered(holders, (inner.x1, inner.y1 - v, inner.x2, inner.y2 + v))
    return cache[key]


def _covered(outer_rects, box):
    """Is `box` (x1, y1, x2, y2) inside the union of `outer_rects`?"""
    import klayout.db as kdb
    region = kdb.Region()
    for s in outer_rects:
        region.insert(kdb.Box(s.x1, s.y1, s.x2, s.y2))
    return (kdb.Region(kdb.Box(*box)) - region).is_empty()


def build(cell_name, src_tpl, dst_tpl, shapes, rules, comps, src_width_nm, src_path=None, snapped=()):
    """The x constraint graph of `shapes` (their y already the target y); `comps`: the source's
    per-group polygons (shapes.Components)."""
    grid = dst_tpl.grid_nm
    site = um(dst_tpl.site_w) // grid
    problem = Problem(cell=cell_name, shapes=shapes, graph=nx.MultiDiGraph(), grid_nm=grid, site=site,
                      pin_tracks=[], src_sites=src_width_nm // um(src_tpl.site_w), snapped=list(snapped))
    tracks = dst_tpl.data["tracks"]["li1"]
    pitch, offset = um(tracks["x_pitch"]) // grid, um(tracks["x_offset"]) // grid
    spots = {}
    for s in shapes:
        if PIN_GROUP in s.groups:
            spots.setdefault(s.text, []).append(s)
    problem.pin_tracks = [(pin, spots[pin], pitch, offset) for pin in sorted(spots)]

    g = problem.graph
    g.add_node(ORIGIN)
    g.add_node(WIDTH)
    src_name = getattr(src_path, "name", cell_name)

    def edge(u, v, d, why):
        # a rule's reason names its table line; a shape's reason names its .mag line
        if "yaml:" not in why and isinstance(u, tuple):
            s_ = shapes[u[1]]
            why = f"{why} ({src_name}:{s_.line})"
        g.add_edge(u, v, weight=d, why=why)

    def equal(u, v, why):
        edge(u, v, 0, why)
        edge(v, u, 0, why)

    problem.dst_path = dst_tpl.path
    problem.src_path = src_path
    problem.groups = comps.graphs

    abut = dst_tpl.data["abutment"]
    for s in shapes:
        # width: devices keep L, contacts keep their size (R2.6)
        src_w = s.x2 - s.x1
        if s.fixed or "gate" in s.groups:
            w = src_w
            for grp in s.groups:
                for v, _, rule in rules.exact.get(grp, []):
                    if v != src_w:
                        raise InputError(dst_tpl.path, rule.line, f"{rule.rule}: exact {rule.value} um, but {s.layer} "
                                         f"at {src_name}:{s.line} is drawn {src_w * grid / 1000:.3f} um")
            if "gate" in s.groups:
                for grp in s.groups:
                    for v, _, rule in rules.width.get(grp, []):
                        if v > w:
                            problem.forced.append((s, "L", src_w * grid, v * grid, rule.rule))
                            w = v
            edge(s.L, s.R, w, f"{s.layer} keeps its drawn width")
            edge(s.R, s.L, -w, f"{s.layer} keeps its drawn width")
            # a contact is sized by the groups that have an exact size for it (licon, mcon);
            # the poly or diffusion around it carries the other groups' widths
            for grp in (g_ for g_ in s.groups if g_ in rules.exact or "gate" in s.groups):
                for v, _, rule in rules.width.get(grp, []):
                    edge(s.L, s.R, v, rules.why(rule))
        else:
            for grp in s.groups:
                for v, v_src, rule in rules.width.get(grp, []):
                    d = v if src_w >= v_src else src_w
                    edge(s.L, s.R, d, rules.why(rule))
                for rule in rules.area.get(grp, []):
                    # keep small shapes' width: an area rule is not a distance
                    if (s.x2 - s.x1) * (s.y2 - s.y1) * grid * grid < 2 * rule.value * 1e6:
                        edge(s.L, s.R, src_w, rules.why(rule))
            edge(s.L, s.R, 1 if src_w > 0 else 0, "shape keeps a positive width")
            if LABEL_GROUP in s.groups:      # a label keeps its drawn width (in y it stretches with its li1)
                edge(s.L, s.R, src_w, "pin label keeps its drawn width")
                edge(s.R, s.L, -src_w, "pin label keeps its drawn width")
        # abutment: half the spacing rule from both cell edges
        for grp in s.groups:
            spec = abut.get(grp)
            if isinstance(spec, dict):
                half = -(-um(spec["half_space"]) // grid)
                edge(ORIGIN, s.L, half, f"{spec['rule']} half space at the cell edge ({dst_tpl.path.name}:{spec['_line']})")
                edge(s.R, WIDTH, half, f"{spec['rule']} half space at the cell edge ({dst_tpl.path.name}:{spec['_line']})")
        edge(ORIGIN, s.L, 0, "inside the cell")
        edge(s.R, WIDTH, 0, "inside the cell")

    cache = {}
    # every pair closer in y than any rule reaches (however far apart in x: pairs that overlap
    # in y keep their x order)
    for a, b in near_pairs(shapes, "y", rules.reach):
        _pair(a, b, rules, edge, equal, comps, shapes, cache)
    _pin_landing(shapes, rules, edge)
    return problem


def _pin_landing(shapes, rules, edge):
    """R2.5: a router reaches a pin by an mcon on a landing spot (dorow.pins); that mcon's met1 pad
    keeps m1.2 from the cell's own met1 (jumpers, reported as OBS). Each spot keeps its pad the
    way round it is clear of every met1 in the source (m1.5 in x and m1.4 in y, else m1.4 in x
    and m1.5 in y, as the checks try them): met1 beside it in x keeps the distance that pad
    needs at the target y gap; met1 above or below it keeps its y gap (the y stage). Without this
    the compactor may slide internal met1 over a landing spot (met1 and li1 share no rule)."""
    space = rules.spacing.get(("m1", "m1"), [])
    enc = rules.encl.get(("m1", "mcon"), [])
    enc_dir = rules.encl_dir.get(("m1", "mcon"), [])
    if not (space and enc and enc_dir):
        return
    (sp, sp_src, sp_rule), (e4, e4_src, _), (e5, e5_src, _) = (max(e, key=lambda t: t[0]) for e in (space, enc, enc_dir))
    why = f"{sp_rule.rule} from a pin's landing mcon pad ({rules.dst_name}:{sp_rule.line})"
    metal = [s for s in shapes if "m1" in s.groups]

    def clear_in_source(spot, m1, ex, ey):
        dx = max(m1.x1 - (spot.x2 + ex), (spot.x1 - ex) - m1.x2, 0)
        dy = max(m1.sy1 - (spot.sy2 + ey), (spot.sy1 - ey) - m1.sy2, 0)
        return dx * dx + dy * dy >= sp_src * sp_src

    for spot in (s for s in shapes if PIN_GROUP in s.groups):
        ways = [((e5, e4), (e5_src, e4_src)), ((e4, e5), (e4_src, e5_src))]
        way = next(((ex, ey) for (ex, ey), (ex_s, ey_s) in ways
                    if all(clear_in_source(spot, m1, ex_s, ey_s) for m1 in metal)), None)
        if way is None:
            continue            # the reader gives a pin spots that are clear in the source
        ex, ey = way
        for m1 in metal:
            gap = max(m1.y1 - (spot.y2 + ey), (spot.y1 - ey) - m1.y2)
            if gap >= sp:
                continue
            need = needed(sp, gap) + ex
            if m1.x2 <= spot.x1:
                edge(m1.R, spot.L, need, why)
            elif spot.x2 <= m1.x1:
                edge(spot.R, m1.L, need, why)


def _keep_order(a, b, edge, equal, why):
    """All four x edge pairs of a and b keep their source order (equal ones stay equal)."""
    for ea, pa in ((a.L, a.x1), (a.R, a.x2)):
        for eb, pb in ((b.L, b.x1), (b.R, b.x2)):
            if pa == pb:
                equal(ea, eb, "aligned edges stay aligned" if why is None else why)
            elif pa < pb:
                edge(ea, eb, 0, "order kept" if why is None else why)
            else:
                edge(eb, ea, 0, "order kept" if why is None else why)


def no_neck(a, b, gap, rules, comps, edge, equal):
    """Tiles of one polygon closer in y than the group's width keep their x order, and their x
    overlap stays at least min(its source value, the width): no cross-section of the polygon
    drops below its width rule (a step between two tiles never becomes a corner)."""
    polygon = [(rules.group_width(g_), g_) for g_ in comps.shared(a, b) if gap < rules.group_width(g_)]
    if not polygon:
        return
    width, grp = max(polygon)
    why = f"tiles of one {grp} polygon keep their x order"
    _keep_order(a, b, edge, equal, why)
    overlap = min(a.x2, b.x2) - max(a.x1, b.x1)
    if overlap > 0:
        inner_l = a if a.x1 >= b.x1 else b      # the one whose left edge bounds the overlap
        inner_r = a if a.x2 <= b.x2 else b
        edge(inner_l.L, inner_r.R, min(overlap, width), f"{why}: overlap kept to the {grp} width")


def _spot_on_li(a, b, edge):
    """A landing spot stays inside the li1 shapes it lies on (one or several side by side, which
    stay joined as tiles of one polygon), and is free to slide along them: it keeps no order with
    their edges, since where it sits is chosen by the li1 track it must meet."""
    spot, other = (a, b) if PIN_GROUP in a.groups else (b, a)
    if "li" not in other.groups:
        return
    overlaps_y = min(spot.sy2, other.sy2) > max(spot.sy1, other.sy1)     # as drawn
    overlaps_x = min(spot.x2, other.x2) > max(spot.x1, other.x1)
    if overlaps_y and overlaps_x:
        if other.x1 <= spot.x1:
            edge(other.L, spot.L, 0, "landing spot stays on its li1 shape")
        if spot.x2 <= other.x2:
            edge(spot.R, other.R, 0, "landing spot stays on its li1 shape")


def _pair(a, b, rules, edge, equal, comps, shapes, cache):
    if not rules.related(a, b):
        return
    if PIN_GROUP in a.groups + b.groups:
        _spot_on_li(a, b, edge)
        return
    gap = _gap(a, b)
    no_neck(a, b, gap, rules, comps, edge, equal)
    spacings = rules.spacings(a, b)
    window = max([v for v, _, _ in spacings], default=0)
    if gap > 0 and gap >= window:
        return
    # spacing: the shape on the left stays left by the rule (Euclidean at this y gap)
    if a.x2 <= b.x1 or b.x2 <= a.x1:
        left, right = (a, b) if a.x2 <= b.x1 else (b, a)
        src = right.x1 - left.x2
        d, why = 0, "order kept"
        for v, v_src, rule in spacings:
            need = needed(v, gap)
            # closer than the rule in a DRC-clean source (one polygon, a device, a corner_ok
            # case): the pair keeps its source distance
            got = need if src >= needed(v_src, gap) else src
            if got > d:
                d, why = got, rules.why(rule)
        if gap <= 0 or d > 0:
            edge(left.R, right.L, d, why)
        if gap > 0:
            return
    elif gap > 0:
        return  # one above the other: y keeps them apart
    # touching or overlapping in y: keep the order of all four edge pairs
    _keep_order(a, b, edge, equal, None)
    for outer, inner in ((a, b), (b, a)):
        plain = rules.enclosures(outer, inner, rules.encl)
        if LABEL_GROUP in inner.groups and "li" in outer.groups:
            plain = plain + [(0, 0, None)]
        directional = rules.enclosures(outer, inner, rules.encl_dir)
        if directional and not _met_in_y(inner, directional, shapes, cache):
            plain = plain + directional
        for v, v_src, rule in plain:
            why = rules.why(rule) if rule else "pin stays on its li1 shape"
            if outer.x1 <= inner.x1:
                src = inner.x1 - outer.x1
                edge(outer.L, inner.L, v if src >= v_src else src, why)
            if inner.x2 <= outer.x2:
                src = outer.x2 - inner.x2
                edge(inner.R, outer.R, v if src >= v_src else src, why)


def lower_bound(problem):
    """Width lower bound from the constraint graph alone (longest ORIGIN -> WIDTH path);
    raises InputError naming the rules on a positive cycle if the graph is infeasible."""
    x, cycle = longest_paths(problem.graph, ORIGIN)
    if cycle:
        lines = [int(m) for w in cycle for m in re.findall(r"yaml:(\d+)", w)]
        raise InputError(problem.dst_path, min(lines) if lines else None,
                         f"infeasible rule set for {problem.cell}; these constraints form a cycle: " + "; ".join(cycle))
    return x[WIDTH]
