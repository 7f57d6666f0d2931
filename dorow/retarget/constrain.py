"""Stage `constrain`: per-layer-group constraint graphs in x from the rule tables (R2.2).

Each shape has a left and a right edge variable. An edge u -> v with weight d means
x[v] - x[u] >= d. Distances are in target grid units. Why each edge exists (the rule and
its table line) is kept on the edge, so an infeasible table is reported by its lines.

Which value a pair gets: where the source honoured a rule (distance >= the source table's
value) the pair gets the target table's value; where it did not have to (fragments of one
polygon, a contact inside its diffusion) the pair keeps its source distance. Every pair of
interacting edges keeps its order, so the topology of the drawing never changes.
"""
import math
import re
from dataclasses import dataclass, field

import networkx as nx

from ..errors import InputError
from ..template import um

ORIGIN, WIDTH = "ORIGIN", "WIDTH"
PIN_GROUP = "pin"  # signal pin labels: stay on their li1 shape, on an li1 track


@dataclass
class Shape:
    idx: int
    layer: str
    groups: tuple
    fixed: bool
    x1: int            # source x, target grid units
    x2: int
    y1: int            # target y (after the y map), target grid units
    y2: int
    line: int
    text: str = ""     # pin name for labels

    @property
    def L(self):
        return ("L", self.idx)

    @property
    def R(self):
        return ("R", self.idx)


@dataclass
class Problem:
    cell: str
    shapes: list
    graph: nx.MultiDiGraph
    grid_nm: int
    site: int                       # grid units
    pin_tracks: list                # (shape, pitch, offset) in grid units
    src_sites: int
    forced: list = field(default_factory=list)   # forced changes (R2.6)
    snapped: list = field(default_factory=list)
    groups: dict = field(default_factory=dict)   # group -> nx.Graph of shapes (the per-layer graphs)
    dst_path: object = None


def _gap(a, b):
    """Signed y gap (negative = overlap)."""
    return max(b.y1 - a.y2, a.y1 - b.y2)


def _needed(space, gap):
    """x distance that keeps a Euclidean spacing `space` at y gap `gap`."""
    if gap <= 0:
        return space
    if gap >= space:
        return 0
    return math.ceil(math.sqrt(space * space - gap * gap))


class _Rules:
    """Rule lookups by group for one template pair, in target grid units."""

    def __init__(self, src_tpl, dst_tpl, grid):
        self.dst_path = dst_tpl.path
        src_val = {r.rule: r.nm for r in src_tpl.rules}
        self.width, self.exact, self.area = {}, {}, {}
        self.spacing, self.encl, self.encl_dir = {}, {}, {}
        for r in dst_tpl.rules:
            v = -(-r.nm // grid)  # ceil to the grid: never smaller than the table
            entry = (v, src_val.get(r.rule, 0) // grid, r)
            if r.kind == "width":
                self.width.setdefault(r.group, []).append(entry)
            elif r.kind == "exact":
                self.exact.setdefault(r.group, []).append(entry)
            elif r.kind == "area":
                self.area.setdefault(r.group, []).append(r)
            elif r.kind == "spacing":
                a, b = r.groups
                self.spacing.setdefault((a, b), []).append(entry)
                if a != b:
                    self.spacing.setdefault((b, a), []).append(entry)
            elif r.kind == "enclosure":
                self.encl.setdefault((r.outer, r.inner), []).append(entry)
            elif r.kind == "enclosure_directional":
                self.encl_dir.setdefault((r.outer, r.inner), []).append(entry)

    def spacings(self, a, b):
        out = []
        for ga in a.groups:
            for gb in b.groups:
                out += self.spacing.get((ga, gb), [])
        return out

    def enclosures(self, outer, inner, table):
        out = []
        for go in outer.groups:
            for gi in inner.groups:
                out += table.get((go, gi), [])
        return out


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


def build(cell_name, src_tpl, dst_tpl, rects, pins, y_map, src_width_nm, src_path=None):
    grid = dst_tpl.grid_nm
    rules = _Rules(src_tpl, dst_tpl, grid)
    site = um(dst_tpl.site_w) // grid
    problem = Problem(cell=cell_name, shapes=[], graph=nx.MultiDiGraph(), grid_nm=grid, site=site,
                      pin_tracks=[], src_sites=src_width_nm // um(src_tpl.site_w))

    def snap(v, what, line):
        q = round(v / grid)
        if q * grid != v:
            problem.snapped.append((what, line, v, q * grid))
        return q

    for r in rects:
        spec = dst_tpl.layers.get(r.layer)
        if spec is None:
            raise InputError(dst_tpl.path, dst_tpl.line("layers"), f"layer {r.layer} of the source has no entry here")
        problem.shapes.append(Shape(len(problem.shapes), r.layer, tuple(spec.get("groups", ())),
                                    bool(spec.get("fixed")), snap(r.x1, r.layer, r.line), snap(r.x2, r.layer, r.line),
                                    snap(y_map(r.y1), r.layer, r.line), snap(y_map(r.y2), r.layer, r.line), r.line))
    tracks = dst_tpl.data["tracks"]["li1"]
    pitch, offset = um(tracks["x_pitch"]) // grid, um(tracks["x_offset"]) // grid
    for lb in pins:
        r = lb.rect
        s = Shape(len(problem.shapes), "label:" + lb.layer, (PIN_GROUP,), True, snap(r.x1, "label", lb.line),
                  snap(r.x2, "label", lb.line), snap(y_map(r.y1), "label", lb.line), snap(y_map(r.y2), "label", lb.line),
                  lb.line, text=lb.text)
        problem.shapes.append(s)
        problem.pin_tracks.append((s, pitch, offset))

    g = problem.graph
    g.add_node(ORIGIN)
    g.add_node(WIDTH)

    def edge(u, v, d, why):
        # a rule's reason names its table line; a shape's reason names its .mag line
        if "yaml:" not in why and isinstance(u, tuple):
            s_ = shapes[u[1]]
            why = f"{why} ({src_name}:{s_.line})"
        g.add_edge(u, v, weight=d, why=why)

    def equal(u, v, why):
        edge(u, v, 0, why)
        edge(v, u, 0, why)

    shapes = problem.shapes
    src_name = getattr(src_path, "name", cell_name)
    problem.dst_path = dst_tpl.path
    # per-group connectivity (the per-layer constraint graphs' components)
    for grp in {gname for s in shapes for gname in s.groups}:
        gg = nx.Graph()
        members = [s for s in shapes if grp in s.groups]
        gg.add_nodes_from(s.idx for s in members)
        for i, a in enumerate(members):
            for b in members[i + 1:]:
                if a.x1 <= b.x2 and b.x1 <= a.x2 and a.y1 <= b.y2 and b.y1 <= a.y2:
                    gg.add_edge(a.idx, b.idx)
        problem.groups[grp] = gg
    comp = {}
    for grp, gg in problem.groups.items():
        for k, members in enumerate(nx.connected_components(gg)):
            for m in members:
                comp[(grp, m)] = k

    def same_component(a, b):
        return any((grp, a.idx) in comp and comp.get((grp, a.idx)) == comp.get((grp, b.idx))
                   for grp in set(a.groups) & set(b.groups))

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
                    edge(s.L, s.R, v, f"{rule.rule} ({dst_tpl.path.name}:{rule.line})")
        else:
            for grp in s.groups:
                for v, v_src, rule in rules.width.get(grp, []):
                    d = v if src_w >= v_src else src_w
                    edge(s.L, s.R, d, f"{rule.rule} ({dst_tpl.path.name}:{rule.line})")
                for rule in rules.area.get(grp, []):
                    # keep small shapes' width: an area rule is not a distance
                    if (s.x2 - s.x1) * (s.y2 - s.y1) * grid * grid < 2 * rule.value * 1e6:
                        edge(s.L, s.R, src_w, f"{rule.rule} ({dst_tpl.path.name}:{rule.line})")
            edge(s.L, s.R, 1 if src_w > 0 else 0, "shape keeps a positive width")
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
    for i, a in enumerate(shapes):
        for b in shapes[i + 1:]:
            _pair(a, b, rules, edge, equal, same_component, shapes, dst_tpl, cache)
    _pin_landing(shapes, rules, edge, dst_tpl)
    return problem


def _pin_landing(shapes, rules, edge, dst_tpl):
    """R2.5: a router reaches a pin by an mcon on its label box; that mcon's met1 pad (m1.5 in x,
    m1.4 in y) keeps m1.2 from the cell's own met1 (jumpers, reported as OBS), as it did in the
    source drawing. Without this the compactor may slide internal met1 over a pin's landing spot
    (met1 and li1 labels share no rule)."""
    space = rules.spacing.get(("m1", "m1"), [])
    enc = rules.encl.get(("m1", "mcon"), [])
    enc_dir = rules.encl_dir.get(("m1", "mcon"), [])
    if not (space and enc and enc_dir):
        return
    (sp, sp_src, sp_rule), (ey, ey_src, _), (ex, ex_src, _) = (max(e, key=lambda t: t[0]) for e in (space, enc, enc_dir))
    why = f"{sp_rule.rule} from a pin's landing mcon pad ({dst_tpl.path.name}:{sp_rule.line})"
    for pin in (s for s in shapes if PIN_GROUP in s.groups):
        for m1 in (s for s in shapes if "m1" in s.groups):
            gap = max(m1.y1 - (pin.y2 + ey), (pin.y1 - ey) - m1.y2)
            if gap >= sp:
                continue
            need = _needed(sp, gap) + ex
            need_src = _needed(sp_src, max(m1.y1 - (pin.y2 + ey_src), (pin.y1 - ey_src) - m1.y2)) + ex_src
            if m1.x2 <= pin.x1 and pin.x1 - m1.x2 >= need_src:
                edge(m1.R, pin.L, need, why)
            elif pin.x2 <= m1.x1 and m1.x1 - pin.x2 >= need_src:
                edge(pin.R, m1.L, need, why)


def _related(a, b, rules):
    if set(a.groups) & set(b.groups):
        return True
    if rules.spacings(a, b) or rules.enclosures(a, b, rules.encl) or rules.enclosures(b, a, rules.encl):
        return True
    if PIN_GROUP in a.groups + b.groups and "li" in a.groups + b.groups:
        return True
    return False


def _pair(a, b, rules, edge, equal, same_component, shapes, dst_tpl, cache):
    if not _related(a, b, rules):
        return
    gap = _gap(a, b)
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
            need = _needed(v, gap)
            # closer than the rule in a DRC-clean source (one polygon, a device, a corner_ok
            # case): the pair keeps its source distance
            got = need if src >= _needed(v_src, gap) else src
            if got > d:
                d, why = got, f"{rule.rule} ({dst_tpl.path.name}:{rule.line})"
        if gap <= 0 or d > 0:
            edge(left.R, right.L, d, why)
        if gap > 0:
            return
    elif gap > 0:
        return  # one above the other: y keeps them apart
    # touching or overlapping in y: keep the order of all four edge pairs
    for ea, pa in ((a.L, a.x1), (a.R, a.x2)):
        for eb, pb in ((b.L, b.x1), (b.R, b.x2)):
            if pa == pb:
                equal(ea, eb, "aligned edges stay aligned")
            elif pa < pb:
                edge(ea, eb, 0, "order kept")
            else:
                edge(eb, ea, 0, "order kept")
    for outer, inner in ((a, b), (b, a)):
        plain = rules.enclosures(outer, inner, rules.encl)
        if PIN_GROUP in inner.groups and "li" in outer.groups:
            plain = plain + [(0, 0, None)]
        directional = rules.enclosures(outer, inner, rules.encl_dir)
        if directional and not _met_in_y(inner, directional, shapes, cache):
            plain = plain + directional
        for v, v_src, rule in plain:
            why = f"{rule.rule} ({dst_tpl.path.name}:{rule.line})" if rule else "pin stays on its li1 shape"
            if outer.x1 <= inner.x1:
                src = inner.x1 - outer.x1
                edge(outer.L, inner.L, v if src >= v_src else src, why)
            if inner.x2 <= outer.x2:
                src = outer.x2 - inner.x2
                edge(inner.R, outer.R, v if src >= v_src else src, why)


def lower_bound(problem):
    """Width lower bound from the constraint graph alone (longest ORIGIN -> WIDTH path);
    raises InputError naming the rules on a positive cycle if the graph is infeasible."""
    g = nx.DiGraph()
    for u, v, data in problem.graph.edges(data=True):
        w = -data["weight"]
        if not g.has_edge(u, v) or g[u][v]["weight"] > w:
            g.add_edge(u, v, weight=w, why=data["why"])
    try:
        dist = nx.single_source_bellman_ford_path_length(g, ORIGIN, weight="weight")
    except nx.NetworkXUnbounded:
        cycle = nx.find_negative_cycle(g, ORIGIN, weight="weight")
        whys = sorted({g[u][v]["why"] for u, v in zip(cycle, cycle[1:])})
        lines = [int(m) for w in whys for m in re.findall(r"yaml:(\d+)", w)]
        raise InputError(problem.dst_path, min(lines) if lines else None,
                         f"infeasible rule set for {problem.cell}; these constraints form a cycle: " + "; ".join(whys)) from None
    return -dist[WIDTH]
