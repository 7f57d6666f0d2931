"""Closed 1-D spans [lo, hi] (integer nm), as the reader's strip merge and the pin landing
check both need them."""


def merge(spans):
    """Sorted `spans` (lo, hi) joined where they overlap or touch: [[lo, hi], ...], sorted."""
    out = []
    for lo, hi in sorted(spans):
        if out and lo <= out[-1][1]:
            out[-1][1] = max(out[-1][1], hi)
        else:
            out.append([lo, hi])
    return out
