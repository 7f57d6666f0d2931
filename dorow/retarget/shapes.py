"""The shapes both constraint stages work on, the rule lookups, and which shapes interact.

A Shape is one rectangle of the source (after tile merging), one pin label, or one label's
landing spot (dorow.pins: an mcon square on the pin's li1 where a router lands; not drawn), in
target grid units. Its x edges are what the x stage (constrain.py) moves; its y edges are what the y stage
(stretch.py) sets. Both stages read the rules through `Rules` and ask `related` and
`Components` the same questions, so they agree on which pairs interact.
"""
import math
from dataclasses import dataclass

import networkx as nx

from ..errors import InputError
from ..pins import spot_rules
from ..template import um

PIN_GROUP = "pin"      # landing spots: stay inside their li1 shape; one of each pin's on an li1 track
LABEL_GROUP = "label"  # pin labels: stay on their li1 shape, keep their size


@dataclass
class Shape:
    idx: int
    layer: str
    groups: tuple
    fixed: bool        # a contact, device body or landing spot: its size is kept
    x1: int            # source x, target grid units
    x2: int
    y1: int            # source y, then (after the y stage) target y, target grid units
    y2: int
    line: int
    text: str = ""     # pin name for labels
    sy1: int = 0       # source y, kept when the y stage sets y1, y2
    sy2: int = 0

    @property
    def L(self):
        return ("L", self.idx)

    @property
    def R(self):
        return ("R", self.idx)

    @property
    def B(self):
        return ("B", self.idx)

    @property
    def T(self):
        return ("T", self.idx)

    @property
    def fixed_height(self):
        """Height kept in y: a contact, a device body or landing spot, or diffusion (the device W)."""
        return self.fixed or "diff" in self.groups


def make(src_tpl, dst_tpl, rects, pins, snapped, spots=None):
    """Shapes of the interior rects, the pin labels and their landing spots (`spots`: label line
    -> (x, y) nm of the spot's centre in the source, or None), snapped to the target grid (each
    snap recorded in `snapped` as (what, line, old nm, new nm))."""
    grid = dst_tpl.grid_nm

    def snap(v, what, line):
        q = round(v / grid)
        if q * grid != v:
            snapped.append((what, line, v, q * grid))
        return q

    shapes = []
    for r in rects:
        spec = dst_tpl.layers.get(r.layer)
        if spec is None:
            raise InputError(dst_tpl.path, dst_tpl.line("layers"), f"layer {r.layer} of the source has no entry here")
        box = [snap(v, r.layer, r.line) for v in (r.x1, r.x2, r.y1, r.y2)]
        shapes.append(Shape(len(shapes), r.layer, tuple(spec.get("groups", ())), bool(spec.get("fixed")), *box, r.line))
    for lb in pins:
        r = lb.rect
        box = [snap(v, "label", lb.line) for v in (r.x1, r.x2, r.y1, r.y2)]
        # a label names its li1: it keeps its width (constrain.py) and stretches with the li1 in y
        shapes.append(Shape(len(shapes), "label:" + lb.layer, (LABEL_GROUP,), False, *box, lb.line, text=lb.text))
    size = spot_size(dst_tpl)
    for lb in pins:
        centre = (spots or {}).get(lb.line)
        if centre is None:
            continue
        x1, y1 = centre[0] - size // 2, centre[1] - size // 2
        box = [snap(v, "landing spot", lb.line) for v in (x1, x1 + size, y1, y1 + size)]
        shapes.append(Shape(len(shapes), "spot:" + lb.text, (PIN_GROUP,), True, *box, lb.line, text=lb.text))
    for s in shapes:
        s.sy1, s.sy2 = s.y1, s.y2
    return shapes


def spot_size(tpl):
    """A landing spot's edge (nm): the template's exact mcon size."""
    return spot_rules(tpl).size


def needed(space, gap):
    """Distance along one axis that keeps a Euclidean spacing `space` at a gap `gap` on the other."""
    if gap <= 0:
        return space
    if gap >= space:
        return 0
    return math.ceil(math.sqrt(space * space - gap * gap))


class Rules:
    """Rule lookups by group for one template pair, in target grid units. Each entry is
    (target value, source value, rule): a pair the source kept at the source value gets the
    target value; a pair the source did not have to keep apart keeps its drawn distance."""

    def __init__(self, src_tpl, dst_tpl):
        grid = dst_tpl.grid_nm
        self.dst_name = dst_tpl.path.name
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
        values = [v for table in (self.width, self.exact, self.spacing, self.encl, self.encl_dir)
                  for entries in table.values() for v, v_src, _ in entries]
        # no rule reaches further than this: pairs further apart on both axes never interact
        self.reach = 2 * max(values + [0]) + 1

    def why(self, rule):
        return f"{rule.rule} ({self.dst_name}:{rule.line})"

    def spacings(self, a, b):
        out = []
        for ga in a.groups:
            for gb in b.groups:
                out += self.spacing.get((ga, gb), [])
        return out

    def window(self, a, b):
        """The largest spacing between two shapes' groups, source or target."""
        return max([max(v, v_src) for v, v_src, _ in self.spacings(a, b)], default=0)

    def enclosures(self, outer, inner, table):
        out = []
        for go in outer.groups:
            for gi in inner.groups:
                out += table.get((go, gi), [])
        return out

    def group_width(self, group):
        """The width rule of a group (target grid units), 0 if it has none."""
        return max([v for v, _, _ in self.width.get(group, [])], default=0)

    def pad_reach(self):
        """How far in x a landing spot's met1 pad (the one-direction m1/mcon enclosure) and the
        met1 spacing beyond it reach from the spot (target grid units)."""
        enc_dir = max([v for v, _, _ in self.encl_dir.get(("m1", "mcon"), [])], default=0)
        space = max([v for v, _, _ in self.spacing.get(("m1", "m1"), [])], default=0)
        return enc_dir + space

    def related(self, a, b):
        """Do two shapes interact at all: a common group, a spacing or enclosure rule, a pin
        label or landing spot on li1, or a landing spot and met1 (its pad's clearance)."""
        if set(a.groups) & set(b.groups):
            return True
        if self.spacings(a, b) or self.enclosures(a, b, self.encl) or self.enclosures(b, a, self.encl):
            return True
        both = a.groups + b.groups
        return (PIN_GROUP in both or LABEL_GROUP in both) and "li" in both or PIN_GROUP in both and "m1" in both


class Components:
    """The connected regions of each group in the source (the per-layer constraint graphs): two
    shapes of one group that touch belong to one polygon of that group's mask. Tiles of one
    polygon must never part or neck, so both stages keep them together."""

    def __init__(self, shapes):
        self.graphs, self._comp = {}, {}
        for grp in sorted({g for s in shapes for g in s.groups}):
            gg = nx.Graph()
            members = [s for s in shapes if grp in s.groups]
            gg.add_nodes_from(s.idx for s in members)
            for a, b in near_pairs(members, "x", 0):
                if a.sy1 <= b.sy2 and b.sy1 <= a.sy2:
                    gg.add_edge(a.idx, b.idx)
            self.graphs[grp] = gg
            for k, comp in enumerate(nx.connected_components(gg)):
                for m in comp:
                    self._comp[(grp, m)] = k

    def shared(self, a, b):
        """The groups in which `a` and `b` are parts of one polygon."""
        return [g for g in set(a.groups) & set(b.groups)
                if (g, a.idx) in self._comp and self._comp[(g, a.idx)] == self._comp.get((g, b.idx))]


def near_pairs(shapes, axis, reach):
    """Pairs (a, b), a before b in `shapes`, whose gap along `axis` ('x': source x, 'y': y as the
    shapes have it now) is below `reach` (touching and overlapping included): a sweep, not every pair."""
    def span(s):
        return (s.x1, s.x2) if axis == "x" else (s.y1, s.y2)
    order = sorted(shapes, key=lambda s: span(s)[0])
    rank = {s.idx: i for i, s in enumerate(shapes)}
    out = []
    active = []
    for s in order:
        lo = span(s)[0]
        active = [t for t in active if span(t)[1] + reach > lo or span(t)[1] >= lo]
        for t in active:
            out.append((t, s) if rank[t.idx] < rank[s.idx] else (s, t))
        active.append(s)
    out.sort(key=lambda p: (rank[p[0].idx], rank[p[1].idx]))
    return out


def longest_paths(graph, source):
    """Least solution of the difference constraints in `graph` (edge u -> v, weight d: x[v] - x[u]
    >= d) with x[source] = 0: the longest path to every node. Returns ({node: value}, None), or
    (None, sorted reasons of the edges on a cycle that cannot hold)."""
    sp = nx.DiGraph()
    for u, v, d in graph.edges(data=True):
        w = -d["weight"]     # longest paths = shortest paths with the weights negated
        if not sp.has_edge(u, v) or sp[u][v]["weight"] > w:
            sp.add_edge(u, v, weight=w, why=d["why"])
    try:
        dist = nx.single_source_bellman_ford_path_length(sp, source, weight="weight")
    except nx.NetworkXUnbounded:
        cycle = nx.find_negative_cycle(sp, source, weight="weight")
        return None, sorted({sp[u][v]["why"] for u, v in zip(cycle, cycle[1:])})
    return {n: -d for n, d in dist.items()}, None
