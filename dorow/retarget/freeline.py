"""Straight free lines: where a single horizontal cut could stretch a source cell.

The first y planner stretched a row only along one straight line per anchor, free of every
fixed-height shape (diffusion, so device W; contacts; pins' landing spots). Dense cells have no such
line; the y stage (ystage.py) does not need one. This finder stays as the measure of that:
the tests show a dense case has no straight free line and still retargets.
"""
from .stretch import anchor_targets


def fixed_height(tpl, layer):
    """Shapes whose height the retargeter keeps: diffusion (device W), contacts, landing spots (a
    label stretches with its li1 shape; the mcon a router lands on does not)."""
    spec = tpl.layers.get(layer, {})
    return spec.get("fixed", False) or "diff" in spec.get("groups", ()) or layer.startswith("spot:")


def free_lines(src_tpl, dst_tpl, rects):
    """{anchor: [y, ...]} in source nm for every anchor whose shift differs from the one below it:
    the horizontal lines between the two anchors (tried at the anchor and at every shape's lower
    edge between them, as the straight planner did) that no fixed-height shape spans.
    `rects` are the interior shapes and the pins' landing spots (layer 'spot:<pin>')."""
    fixed = [r for r in rects if fixed_height(src_tpl, r.layer)]
    out, prev_y, prev_shift = {}, 0, 0
    for name, a, target in anchor_targets(src_tpl, dst_tpl):
        shift = target - a
        if shift != prev_shift:
            candidates = sorted({a} | {r.y1 for r in rects if prev_y < r.y1 <= a})
            out[name] = [c for c in candidates if not any(r.y1 < c <= r.y2 for r in fixed)]
        prev_y, prev_shift = a, shift
    return out
