"""Timing checks by bisection (setup, hold, recovery, removal, minimum pulse width).

Every check is an offset x (ns, input threshold to input threshold) that is safe when large: D
before the clock edge (setup), D after it (hold), the asynchronous pin released before the edge
(recovery) or after it (removal), a pulse's width. Its verdict at x (passes()):
  delay mode  Q reaches the value it must take with its delay from the related edge at most
              (1 + degrade_pct / 100) times the delay at the bracket's high end (the reference,
              the kit's violation_delay_degrade_pct), and is at that value's rail at the end;
  glitch mode (removal) Q stays within glitch_fraction * VDD of its forced rail from the clock
              edge on, and ends there: the edge did not load D while the pin was still asserted.
The bracket's high end must pass; `bisection_steps` halvings keep the smallest passing x found
(the result passes, so it errs safe by less than one resolution). A result within one resolution
of either end stops the characterization: the bracket does not hold the boundary.
"""
from .stimulus import ramp_ns


def smallest_passing(passes, low, high, steps, what, floor=False):
    """The smallest x in [low, high] that passes, to (high - low) / 2^steps: (x, trials run).
    floor: `low` is a hard floor (a pulse's full ramp) that may itself pass: then it is the answer;
    otherwise a result within one resolution of low means the bracket does not hold the boundary."""
    runs = [0]

    def judged(x):
        runs[0] += 1
        return passes(x)
    if not judged(high):
        raise RuntimeError(f"{what}: fails at the bracket's high end {high:.4f} ns (widen sequential.brackets_ns)")
    if floor and judged(low):
        return low, runs[0]
    lo, hi = low, high
    for _ in range(steps):
        mid = (lo + hi) / 2
        if judged(mid):
            hi = mid
        else:
            lo = mid
    resolution = (high - low) / 2 ** steps
    if hi >= high:
        raise RuntimeError(f"{what}: fails up to the bracket's high end {high:.4f} ns (widen sequential.brackets_ns)")
    if not floor and hi <= low + resolution * (1 + 1e-9):
        raise RuntimeError(f"{what}: passes down to the bracket's low end {low:.4f} ns (widen sequential.brackets_ns)")
    return hi, runs[0]


def bracket(sq, check, slews, th):
    """(low, high) of a check's offset. A pulse is at least its full ramp (threshold to threshold
    of a triangle): its bracket counts from there."""
    kind = check[0]
    low, high = sq["brackets_ns"][kind]
    if kind == "pulse":
        ramp = ramp_ns(slews[1], th)
        return low + ramp, high + ramp
    return low, high


def verdict(scenes, trial, reference):
    """Does one trial pass (module docstring)? reference None: glitch mode."""
    sq = scenes.sq
    at_end = scenes.at_rail(trial["end"], trial["value"])
    if reference is None:
        return at_end and trial["excursion"] <= sq["glitch_fraction"] * scenes.vdd
    return at_end and trial["delay"] <= (1 + sq["degrade_pct"] / 100) * reference


def search(scenes, check, slews):
    """A check's boundary (ns) at (related slew, constrained slew): (x, reference trial, trials run).
    check as Scenes.check_plan takes it; the reference is the trial at the bracket's high end."""
    sq, th = scenes.sq, scenes.b.th
    low, high = bracket(sq, check, slews, th)
    what = f"{scenes.where} {check[0]} of {check[1]} ({'rise' if check[2] else 'fall'}) at slews {slews} ns"
    glitch = check[0] == "removal"
    ref = scenes.trial(check, high, slews)
    reference = None if glitch else ref["delay"]

    def passes(x):
        return verdict(scenes, ref if x == high else scenes.trial(check, x, slews), reference)
    x, runs = smallest_passing(passes, low, high, sq["bisection_steps"], what, floor=check[0] == "pulse")
    return x, ref, runs
