"""Vertical retargeting: the source row is stretched at cut lines so that each template
anchor (rail edges, nwell edge, row top) lands on the target's value.

Only stretching: every y distance stays or grows, so no y rule can break. A cut never runs
through a shape whose height is fixed (diffusion, so device W; contacts; pin labels).
"""
from ..errors import InputError
from ..template import um


RAIL_BELOW, RAIL_ABOVE, ROW_TOP = "rail_bottom_inner", "rail_top_inner", "row_top"


def _fixed_height(tpl, layer):
    spec = tpl.layers.get(layer, {})
    return spec.get("fixed", False) or "diff" in spec.get("groups", ()) or layer.startswith("label:")


def plan_cuts(src_tpl, dst_tpl, rects):
    """Cut lines [(y_cut, shift_above)] in source nm, lowest first."""
    src, dst = src_tpl.data["anchors"], dst_tpl.data["anchors"]
    names = sorted((k for k in src if k != "_line"), key=lambda k: src[k])
    if set(names) != {k for k in dst if k != "_line"}:
        raise InputError(dst_tpl.path, dst_tpl.line("anchors"), "anchors differ from the source template's")
    fixed = [r for r in rects if _fixed_height(src_tpl, r.layer)]
    shifts = {name: um(dst[name]) - um(src[name]) for name in names}
    # A rail edge only bounds the shapes next to it: shapes above the VGND rail need not move
    # down with a narrower rail, and shapes in the VPWR rail band move with the row top even
    # if the rail's inner edge moves further (a narrower rail): either only widens spacing.
    if RAIL_BELOW in shifts:
        shifts[RAIL_BELOW] = max(0, shifts[RAIL_BELOW])
    if RAIL_ABOVE in shifts:
        shifts[RAIL_ABOVE] = min(shifts[RAIL_ABOVE], shifts[ROW_TOP])
    cuts, prev_y, prev_shift = [], 0, 0
    for name in names:
        a, shift = um(src[name]), shifts[name]
        if shift < prev_shift:
            raise InputError(dst_tpl.path, dst_tpl.line("anchors"),
                             f"anchor {name} moves less than the one below it: rows can only stretch")
        if shift > prev_shift:
            candidates = sorted({a} | {r.y1 for r in rects if prev_y < r.y1 <= a}, reverse=True)
            for c in candidates:
                if not any(r.y1 < c <= r.y2 for r in fixed):
                    break
            else:
                raise InputError(src_tpl.path, None, f"no free line between {prev_y} and {a} nm to stretch at "
                                                     f"anchor {name}: a fixed-height shape spans it")
            cuts.append((c, shift))
        prev_y, prev_shift = a, shift
    return cuts


def mapper(cuts):
    def y_map(y):
        shift = 0
        for c, s in cuts:
            if y >= c:
                shift = s
        return y + shift
    return y_map
