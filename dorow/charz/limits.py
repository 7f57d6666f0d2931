"""Pin limits from a corner's own tables (SPEC R6.3, R11.2; rule in charz_plan.yaml `limits`).

One rule gives every cell a usable rectangle of (input slew, output load) in which no output
transition exceeds the output max_transition T = limits.output_max_transition_ns (SPEC R6.3).
Every table is read as the Liberty writes it, linear between indices (bilinear inside a cell of
the grid), as STA reads it:

  C_fast(o)   the largest load at which no rise/fall_transition of any arc into output o exceeds T
              on the row of the smallest slew index (the top load index if none does; the build
              stops, naming cell, corner and arc, if one already does at the smallest slew and load).
  C_target(o) = limits.min_capacitance_fraction * C_fast(o), at least the smallest load index: a
              cell keeps that share of the load it drives with sharp inputs and gives up input slew
              for it (a pass device's output follows its diffusion input's ramp, so a PTL cell's
              output transition at a slow input slew is above T at almost any load).
  input i     max_transition S_i = the largest slew, up to the largest slew index, at which no arc
              i -> o (every output o it reaches) has a transition above T at load C_target(o),
              linear between slew indices, rounded down to slew_resolution_ns where it binds.
  output o    max_transition = T; max_capacitance = the largest load at which no arc into o, at any
              slew up to its related pin's S_i (the rows at the slew indices below S_i and the row
              interpolated at S_i), exceeds T; the top load index if none does, else rounded down to
              capacitance_resolution_pf below the crossing. It is >= C_target(o) where the tables
              grow with load (checked: the build stops if not).

Where a limit binds, the transition at the rectangle's corner (S_i, max_capacitance) reaches T.
A sequential cell's arcs into an output are its rising_edge, clear and preset groups, each with the
transition tables it has (a preset arc into Q only rise_transition); timing checks are no arcs (an
input without arcs, D, gets the largest slew index).
Each row or column is walked from its smallest index: its first entry above T ends the admissible
range, at the point where the straight line from the previous entry reaches T.
"""
import math

from ..functional import load_plan
from .tables import interpolate

TRANSITION_TABLES = ("rise_transition", "fall_transition")


def first_crossing(index, row, limit):
    """The index value at which the piecewise-linear row (values at `index`) first exceeds `limit`:
    None if it never does; raises if it does at the first index (nothing admissible)."""
    for j, v in enumerate(row):
        if v > limit:
            if j == 0:
                raise ValueError(f"transition {v} ns > {limit} ns already at the first index {index[0]}")
            x0, x1, v0 = index[j - 1], index[j], row[j - 1]
            return x0 + (limit - v0) * (x1 - x0) / (v - v0)
    return None


def row_at(index_1, index_2, table, slew):
    """The table's row (over loads) at `slew`, linear between slew indices (tables.interpolate)."""
    return [interpolate(index_1, index_2, table, slew, load) for load in index_2]


def column_at(index_1, index_2, table, load):
    """The table's column (over slews) at `load`, linear between load indices (tables.interpolate)."""
    return [interpolate(index_1, index_2, table, slew, load) for slew in index_1]


def below(value, resolution):
    """value rounded down to a multiple of resolution, strictly below it (so the written limit lies
    inside the crossing it comes from, whatever the printing)."""
    return (math.ceil(value / resolution) - 1) * resolution


def input_max_transition(plan):
    """The largest slew index: the most an input limit can be (the tables say nothing beyond)."""
    return max(plan["grid"]["input_transition_ns"])


def pin_limits(res, plan=None, written=lambda v: v):
    """{pin: {"max_transition": ns[, "max_capacitance": pF]}} of a charz.CellTiming at its corner,
    from its own tables as the Liberty writes them (`written`: a table entry or index as written)."""
    plan = plan or load_plan()
    lim = plan["limits"]
    t_max = lim["output_max_transition_ns"]
    where = f"{res.cell} {res.corner}"

    def table(a, q):
        return [[written(v) for v in row] for row in a.tables[q]]

    def index(values):
        return [written(v) for v in values]

    def arc_name(a, q):
        return f"{where} {a.related_pin}->{a.pin} {a.sense} when {a.when or '-'} {q}"

    loads = index(plan["grid"]["output_load_pf"])
    target = {}                                   # output -> C_target (pF)
    for pin in res.functions:
        fast = max(loads)
        for a in (a for a in res.arcs if a.pin == pin):
            for q in (q for q in TRANSITION_TABLES if q in a.tables):
                try:
                    c = first_crossing(index(a.index_2), table(a, q)[0], t_max)
                except ValueError as e:
                    raise ValueError(f"{arc_name(a, q)}: {e} (smallest slew and load); no usable limits exist under "
                                     f"charz_plan.yaml `limits` (a design fix)") from None
                if c is not None:
                    fast = min(fast, c)
        target[pin] = max(lim["min_capacitance_fraction"] * fast, min(loads))
    out = {}
    for pin in res.inputs:
        slew_max = written(input_max_transition(plan))
        for a in (a for a in res.arcs if a.related_pin == pin):
            for q in (q for q in TRANSITION_TABLES if q in a.tables):
                column = column_at(index(a.index_1), index(a.index_2), table(a, q), target[a.pin])
                try:
                    s = first_crossing(index(a.index_1), column, t_max)
                except ValueError as e:       # only where a table falls with load (C_target < C_fast)
                    raise ValueError(f"{arc_name(a, q)} at {target[a.pin]} pF: {e}") from None
                if s is not None:
                    slew_max = min(slew_max, below(s, lim["slew_resolution_ns"]))
        out[pin] = {"max_transition": slew_max}
    for pin in res.functions:
        cap = None
        for a in (a for a in res.arcs if a.pin == pin):
            slew_max = out[a.related_pin]["max_transition"]
            for q in (q for q in TRANSITION_TABLES if q in a.tables):
                tab, slews = table(a, q), index(a.index_1)
                rows = [(s, row) for s, row in zip(slews, tab) if s < slew_max]
                rows.append((slew_max, row_at(slews, index(a.index_2), tab, slew_max)))
                for slew, row in rows:
                    c = first_crossing(index(a.index_2), row, t_max)
                    if c is not None:
                        c = below(c, lim["capacitance_resolution_pf"])
                        cap = c if cap is None else min(cap, c)
        cap = max(loads) if cap is None else cap
        if cap < target[pin] - lim["capacitance_resolution_pf"]:
            raise ValueError(f"{where} {pin}: max_capacitance {cap} pF below C_target {target[pin]} pF: a transition "
                             f"table falls with slew or load, the rule's rectangle does not hold (charz_plan.yaml `limits`)")
        out[pin] = {"max_transition": t_max, "max_capacitance": cap}
    return out
