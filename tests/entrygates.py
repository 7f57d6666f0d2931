"""R11.1 on the gates the two Liberty benches share (dorow.bench.entries): a tolerance (relative
limit and absolute floor) and the limits rule, each planted just past its limit on each side (must
fail) and just inside (must pass). test_10 applies them to the combinational bench's tolerances,
test_10b to the sequential bench's."""
from dorow.bench.entries import agrees, index_equal, limit_agrees

STEP = 0.001      # how far past or inside a limit a planted value lies (relative)


def plant_tolerance(planted, name, t, negative=False):
    """t: {max_relative, max_abs}. negative: also beside a negative bench value (a hold or removal
    time), where the same limits hold around it."""
    rel, ab = t["max_relative"], t["max_abs"]
    big = 10 * ab / rel                          # the relative limit rules here (rel * big > ab)
    for sign, word in ((1, "over"), (-1, "under")):
        assert planted(f"{name} {100 * (rel + STEP):.1f} % {word} the bench", f"Liberty {name} tolerance",
                       not agrees(big * (1 + sign * (rel + STEP)), big, t))
        assert not planted(f"{name} {100 * (rel - STEP):.1f} % {word} the bench", f"Liberty {name} tolerance",
                           not agrees(big * (1 + sign * (rel - STEP)), big, t), must_catch=False)
    small = ab / rel / 10                        # the absolute floor rules here
    for sign, word in ((1, "over"), (-1, "under")):
        assert planted(f"{name} {(1 + STEP) * ab:g} {word} a small bench value", f"Liberty {name} floor",
                       not agrees(small + sign * ab * (1 + STEP), small, t))
        assert not planted(f"{name} {(1 - STEP) * ab:g} {word} a small bench value", f"Liberty {name} floor",
                           not agrees(small + sign * ab * (1 - STEP), small, t), must_catch=False)
    if negative:
        assert planted(f"{name} {(1 + STEP) * ab:g} beside a negative bench value", f"Liberty {name} floor",
                       not agrees(-small - ab * (1 + STEP), -small, t))
        assert not planted(f"{name} {(1 - STEP) * ab:g} beside a negative bench value", f"Liberty {name} floor",
                           not agrees(-small - ab * (1 - STEP), -small, t), must_catch=False)


def plant_limits(planted, limits_tol, match, top):
    """The limits gate (the worst transition at the limit against max_transition, reaching it where
    the limit lies below the `top` index) and a limit equal to its rule's figure within `match`."""
    r = limits_tol["max_relative"]
    mt = 1.5
    for below in (True, False):
        where = f"below the top {top}" if below else f"at the top {top}"
        assert planted(f"limit transition {100 * (r + STEP):.1f} % over max_transition ({where})", "Liberty limits",
                       not limit_agrees(mt * (1 + r + STEP), mt, below, limits_tol))
        assert not planted(f"limit transition {100 * (r - STEP):.1f} % over max_transition ({where})", "Liberty limits",
                           not limit_agrees(mt * (1 + r - STEP), mt, below, limits_tol), must_catch=False)
    assert planted(f"limit transition {100 * (r + STEP):.1f} % under max_transition below the top {top}",
                   "Liberty limits", not limit_agrees(mt * (1 - r - STEP), mt, True, limits_tol))
    assert not planted(f"limit transition {100 * (r - STEP):.1f} % under max_transition below the top {top}",
                       "Liberty limits", not limit_agrees(mt * (1 - r + STEP), mt, True, limits_tol), must_catch=False)
    # at the top index a transition well under the limit is right (the rule's "else")
    assert not planted(f"limit transition half of max_transition at the top {top}", "Liberty limits",
                       not limit_agrees(mt * 0.5, mt, False, limits_tol), must_catch=False)
    for sign, word in ((1, "above"), (-1, "below")):
        assert planted(f"limit {match * 1.1:g} relative {word} its rule's figure", "Liberty limit rule",
                       not index_equal(mt * (1 + sign * 1.1 * match), mt, match))
        assert not planted(f"limit {match * 0.9:g} relative {word} its rule's figure", "Liberty limit rule",
                           not index_equal(mt * (1 + sign * 0.9 * match), mt, match), must_catch=False)
