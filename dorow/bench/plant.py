"""Planted faults for the benches' checks (R11.1, R11.2): damaged copies of a Liberty text and
of a report text. Tests use them; nothing here is used to build the library."""
import re


def _block_end(text, start):
    depth, i = 0, text.index("{", start)
    while True:
        depth += text[i] == "{"
        depth -= text[i] == "}"
        i += 1
        if depth == 0:
            return i


def _table_span(group, quantity):
    m = re.search(r"\b%s\s*\([^)]*\)\s*\{" % quantity, group)
    if not m:
        return None
    end = _block_end(group, m.start())
    return m.start(), end


def scale_arc(text, cell, pin, related, factor, quantities=("cell_rise", "cell_fall"), sense=None):
    """Every timing group of (related -> pin) with the named delay tables scaled by factor."""
    def edit(group):
        for q in quantities:
            if _table_span(group, q):
                group = scale_table(group, q, factor)
        return group
    return edit_group(text, cell, "timing", pin, related, sense=sense, edit=edit)


def swap_edges(text, cell, pin, related, sense=None):
    """cell_rise and cell_fall exchanged (a swapped edge) in the groups of (related -> pin)."""
    return edit_group(text, cell, "timing", pin, related, sense=sense,
                      edit=lambda g: exchange_tables(g, "cell_rise", "cell_fall"))


def swap_sense(text, cell, pin, related, sense):
    """A group of the given sense labelled with the other sense (a swapped unate)."""
    return edit_group(text, cell, "timing", pin, related, sense=sense,
                      edit=lambda g: set_attr(g, "timing_sense", OTHER_SENSE[sense]))


def scale_number(text, occurrence, factor):
    """A report text with its occurrence-th decimal number (0-based) scaled by factor, printed
    with the same number of decimals."""
    nums = list(re.finditer(r"(?<![\w.])-?\d+\.\d+", text))
    m = nums[occurrence]
    decimals = len(m.group(0).split(".")[1])
    return text[:m.start()] + f"{float(m.group(0)) * factor:.{decimals}f}" + text[m.end():]


# ---- Liberty entries (R11.2): text edits of one cell's groups and attributes -----------------

def _cell_span(text, cell):
    m = re.search(r'\bcell\s*\(\s*"?%s"?\s*\)' % re.escape(cell), text)
    if not m:
        raise KeyError(f"no cell {cell}")
    return m.start(), _block_end(text, m.start())


def _sub_blocks(body, head):
    """(start, end) of every `head (...) {` block directly in body (head a regex)."""
    return [(m.start(), _block_end(body, m.start())) for m in re.finditer(r"\b%s\s*\([^)]*\)\s*\{" % head, body)]


def _attr(block, name):
    m = re.search(r'\b%s\s*:\s*"?([^";]*)"?\s*;' % re.escape(name), block)
    return m.group(1).strip() if m else None


def edit_cell(text, cell, edit):
    """The Liberty text with cell's block replaced by edit(block)."""
    c0, c1 = _cell_span(text, cell)
    return text[:c0] + edit(text[c0:c1]) + text[c1:]


def edit_pin(text, cell, pin, edit):
    """The Liberty text with pin's block of cell replaced by edit(block)."""
    def in_cell(body):
        spans = [s for s in _sub_blocks(body, "pin") if re.match(r'pin\s*\(\s*"?%s"?\s*\)' % re.escape(pin), body[s[0]:])]
        if not spans:
            raise KeyError(f"no pin {pin} in {cell}")
        a, b = spans[0]
        return body[:a] + edit(body[a:b]) + body[b:]
    return edit_cell(text, cell, in_cell)


def edit_group(text, cell, kind, pin, related, when=None, sense=None, edit=None):
    """The Liberty text with the `kind` groups (timing | internal_power) of related -> pin of cell
    (with this `when` and `timing_sense`; None: any) replaced by edit(group). Raises if none."""
    def in_pin(body):
        out, pos, hits = [], 0, 0
        for a, b in _sub_blocks(body, kind):
            g = body[a:b]
            if _attr(g, "related_pin") != related or (when is not None and _attr(g, "when") != when) \
                    or (sense is not None and _attr(g, "timing_sense") != sense):
                continue
            out.append(body[pos:a] + edit(g))
            pos, hits = b, hits + 1
        if not hits:
            raise KeyError(f"no {kind} group {related} -> {pin} when {when} {sense or ''} in {cell}")
        return "".join(out) + body[pos:]
    return edit_pin(text, cell, pin, in_pin)


def group_table(group, quantity):
    """The `quantity (...) { ... }` table text of a group."""
    span = _table_span(group, quantity)
    if not span:
        raise KeyError(f"no {quantity} table")
    return group[span[0]:span[1]]


def set_table(group, quantity, table):
    """The group with its `quantity` table replaced by `table` (a table text of any name, renamed)."""
    a, b = _table_span(group, quantity)
    return group[:a] + re.sub(r"^\w+", quantity, table) + group[b:]


def scale_table(group, quantity, factor):
    a, b = _table_span(group, quantity)
    vm = re.search(r"values\s*\((.*?)\)\s*;", group[a:b], re.S)
    va, vb = a + vm.start(1), a + vm.end(1)
    scaled = re.sub(r"-?\d+\.?\d*(?:[eE][-+]?\d+)?", lambda n: f"{float(n.group(0)) * factor:.7g}", group[va:vb])
    return group[:va] + scaled + group[vb:]


def exchange_tables(group, q1, q2):
    """The group with its q1 and q2 tables exchanged (rise taken for fall)."""
    t1, t2 = group_table(group, q1), group_table(group, q2)
    return set_table(set_table(group, q1, t2), q2, t1)


def set_attr(block, name, value):
    """A block with its first `name : value;` set (numbers written with 10 significant digits)."""
    pat = r'(\b%s\s*:\s*)"?[^";]*"?(\s*;)' % re.escape(name)
    if not re.search(pat, block):
        raise KeyError(f"no attribute {name}")
    text = f"{value:.10g}" if isinstance(value, float) else f'"{value}"'
    return re.sub(pat, lambda m: m.group(1) + text + m.group(2), block, count=1)


def edit_leakage(text, cell, when, edit):
    """The Liberty text with the leakage_power group of `when` replaced by edit(group)."""
    def in_cell(body):
        for a, b in _sub_blocks(body, "leakage_power"):
            if _attr(body[a:b], "when") == when:
                return body[:a] + edit(body[a:b]) + body[b:]
        raise KeyError(f"no leakage_power when {when} in {cell}")
    return edit_cell(text, cell, in_cell)


def rule_max_capacitance(lib, pin, max_transition, pick=min):
    """The output half of the limits rule on a read Liberty cell (common.LibCell): along each row
    (arc, transition table; each slew index below the related pin's max_transition and the row
    interpolated at it) the load where the row, linear between load indices, first exceeds
    max_transition; `pick` (min: the rule) over the rows; the top load index where no row exceeds
    it. pick=max gives the fastest row's load: the min-for-max mistake planted on max_capacitance."""
    import numpy as np
    loads_at = []
    top = None
    for g in lib.timing:
        if g.pin != pin:
            continue
        for q in ("rise_transition", "fall_transition"):
            if q not in g.tables:
                continue
            i1, i2, vals = g.tables[q]
            top = max(i2) if top is None else max(top, max(i2))
            slew_max = lib.max_transition.get(g.related, max(i1))
            rows = [row for slew, row in zip(i1, vals) if slew < slew_max]
            rows.append([float(np.interp(slew_max, i1, [r[j] for r in vals])) for j in range(len(i2))])
            for row in rows:
                cross = None
                for j, v in enumerate(row):
                    if v > max_transition:
                        cross = i2[0] if j == 0 else i2[j - 1] + (max_transition - row[j - 1]) * (i2[j] - i2[j - 1]) / (v - row[j - 1])
                        break
                loads_at.append(top if cross is None else cross)
    return pick(loads_at) if loads_at else top


# ---- the planted faults of every Liberty entry type (R11.2) -----------------------------------

FAULT_KINDS = ("factor 2", "rise for fall", "flipped sense", "min for max")
RISE_FALL = {"cell_rise": "cell_fall", "cell_fall": "cell_rise", "rise_transition": "fall_transition",
             "fall_transition": "rise_transition", "rise_power": "fall_power", "fall_power": "rise_power",
             "rise_capacitance": "fall_capacitance", "fall_capacitance": "rise_capacitance"}
OTHER_SENSE = {"positive_unate": "negative_unate", "negative_unate": "positive_unate"}
TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_power", "fall_power")


class Fault:
    """One fault planted on a Liberty text: `edit(text) -> text`. `planted` is the Liberty value
    the damaged entry shows at the check point (nan: the bench has no edge the damaged group could
    describe, so the check must report it), `bench` the bench value it meets; `limits`: the copy
    moves the limits point (re-simulate before comparing); `predict`: ("output", pin, load) of a
    max_capacitance fault or ("input", pin, slew) of an input max_transition fault, whose planted
    figure (the worst transition at the moved limit) is estimated from the Liberty's own tables."""

    def __init__(self, entry_type, kind, target, edit, planted, bench, tolerance, limits=False, predict=None):
        self.entry_type, self.kind, self.target, self.edit = entry_type, kind, target, edit
        self.planted, self.bench, self.tolerance, self.limits = planted, bench, tolerance, limits
        self.predict = predict
        self.caught_if = None      # where the gate is not a plain tolerance (limits): decided by the caller

    @property
    def margin(self):
        """|planted - bench| in units of the tolerance (inf where the bench has nothing to match)."""
        import math
        if not (math.isfinite(self.planted) and math.isfinite(self.bench)):
            return math.inf
        allowed = max(self.tolerance["max_relative"] * abs(self.bench), self.tolerance.get("max_abs", 0.0))
        return abs(self.planted - self.bench) / allowed if allowed else math.inf

    @property
    def distinguishable(self):
        """The damaged value lies outside the tolerance of the bench: the check can tell."""
        return self.caught_if if self.caught_if is not None else self.margin > 1.0

    def text(self):
        return (f"{self.entry_type} {self.kind} on {self.target}: planted {self.planted:.5g} against bench "
                f"{self.bench:.5g} ({self.margin:.2f} x the tolerance)")


def farthest(candidates, label):
    """Of [(check, Fault)] of one fault kind: the candidate farthest outside the tolerance, or None.
    Prints a kind that does not apply, and the farthest candidate too close to the bench value to
    tell apart."""
    if not candidates:
        print(f"{label}: does not apply")
        return None
    close = [cf for cf in candidates if not cf[1].distinguishable]
    far = [cf for cf in candidates if cf[1].distinguishable]
    if close:
        c, f = max(close, key=lambda cf: cf[1].margin)
        print(f"{label}: {len(close)} of {len(candidates)} candidates TOO CLOSE to tell apart; the farthest, "
              f"{c.template} {c.corner}: {f.text()}")
    return max(far, key=lambda cf: cf[1].margin) if far else None


def _group_of(key):
    """(kind, pin, related, when, sense) of a libcheck entry key of a timing or power group."""
    if key[0] == "timing":
        _, rel, pin, sense, when = key
        return "timing", pin, rel, when, sense
    _, rel, pin, when = key
    return "internal_power", pin, rel, when, None


def edit_keyed(text, cell, key, edit):
    kind, pin, rel, when, sense = _group_of(key)
    return edit_group(text, cell, kind, pin, rel, when, sense, edit)


def group_tables(text, cell, key):
    """{quantity: table text} of the group `key` of cell in text."""
    found = {}

    def keep(g):
        for q in TABLES:
            if _table_span(g, q):
                found[q] = group_table(g, q)
        return g
    edit_keyed(text, cell, key, keep)
    return found


def _put_tables(cell, dst, src, quantities):
    """An edit: the group dst gets the named tables of the group src (as the text holds them)."""
    def edit(text):
        tabs = group_tables(text, cell, src)

        def put(g):
            for q in quantities:
                if q in tabs and _table_span(g, q):
                    g = set_table(g, q, tabs[q])
            return g
        return edit_keyed(text, cell, dst, put)
    return edit


def entry_faults(cell, entries, lib, tolerance_of):
    """Every fault of FAULT_KINDS that applies to an entry that agrees with the bench (libcheck
    entries of `cell` against the read Liberty `lib`); tolerance_of(entry type) -> {max_relative,
    max_abs}."""
    import math

    from .libcheck import bottom_slew
    every = {(e.kind, e.key): e for e in entries}
    out = []
    name = cell.name

    def add(kind, e, label, edit, planted, limits=False, predict=None):
        out.append(Fault(e.kind, kind, label, edit, planted, e.bench, tolerance_of(e.kind), limits, predict))

    def pin_attr(pin, attr, v):
        return lambda t: edit_pin(t, name, pin, lambda b: set_attr(b, attr, v))

    def leak_value(when, v):
        return lambda t: edit_leakage(t, name, when, lambda g: set_attr(g, "value", v))

    for e in entries:
        if not e.passed or not e.key:
            continue
        q, key = e.kind, e.key
        if key[0] in ("timing", "power"):
            label = e.where
            add("factor 2", e, label, lambda t, key=key, q=q: edit_keyed(t, name, key, lambda g: scale_table(g, q, 2.0)),
                2 * e.liberty)
            if (RISE_FALL[q], key) in every:
                add("rise for fall", e, label,
                    lambda t, key=key, q=q: edit_keyed(t, name, key, lambda g: exchange_tables(g, q, RISE_FALL[q])),
                    every[(RISE_FALL[q], key)].liberty)
            siblings = [x for (k, y), x in every.items() if k == q and y[:3] == key[:3] and y != key]
            if key[0] == "timing":
                _, rel, pin, sense, when = key
                flipped = [x for x in siblings if x.key[3] == OTHER_SENSE[sense] and x.key[4] == when]
                add("flipped sense", e, f"{label} labelled {OTHER_SENSE[sense]}",
                    lambda t, key=key, s=sense: edit_keyed(t, name, key, lambda g: set_attr(g, "timing_sense", OTHER_SENSE[s])),
                    flipped[0].liberty if flipped else math.nan)
                exchanged = [x for x in siblings if x.key[3] == OTHER_SENSE[sense]]
            else:
                exchanged = siblings
            for x in exchanged:       # the tables of the other sense's (state's) group put in its place
                add("flipped sense", e, f"{label} given the tables of {x.where}", _put_tables(name, key, x.key, TABLES),
                    x.liberty)
            if siblings and e.liberty >= max(x.liberty for x in siblings):
                low = min(siblings, key=lambda x: x.liberty)     # the fastest state's table where the slowest belongs
                add("min for max", e, f"{label} given the {q} table of {low.where}", _put_tables(name, key, low.key, (q,)),
                    low.liberty)
        elif q in ("rise_capacitance", "fall_capacitance", "capacitance"):
            pin = key[1]
            add("factor 2", e, f"pin {pin}", pin_attr(pin, q, 2 * e.liberty), 2 * e.liberty)
            rise, fall = every[("rise_capacitance", key)].liberty, every[("fall_capacitance", key)].liberty
            if q != "capacitance":
                add("rise for fall", e, f"pin {pin}",
                    lambda t, pin=pin, rise=rise, fall=fall: pin_attr(pin, "fall_capacitance", rise)(
                        pin_attr(pin, "rise_capacitance", fall)(t)), every[(RISE_FALL[q], key)].liberty)
            if q == "capacitance" or e.liberty == max(rise, fall):
                add("min for max", e, f"pin {pin} {q} given the smaller of rise and fall", pin_attr(pin, q, min(rise, fall)),
                    min(rise, fall))
        elif q == "leakage_power" and key[1] is not None:
            when = key[1]
            add("factor 2", e, f"when {when}", leak_value(when, 2 * e.liberty), 2 * e.liberty)
            comp = _complement_when(when)
            if ("leakage_power", ("leakage", comp)) in every:
                v = every[("leakage_power", ("leakage", comp))].liberty
                add("flipped sense", e, f"when {when} and {comp} exchanged",
                    lambda t, when=when, comp=comp, v=v, mine=e.liberty: leak_value(comp, mine)(leak_value(when, v)(t)), v)
            states = [x for (k, y), x in every.items() if k == "leakage_power" and y[1] is not None]
            if e.liberty >= max(x.liberty for x in states):
                low = min(states, key=lambda x: x.liberty)
                add("min for max", e, f"when {when} given the value of {low.where}", leak_value(when, low.liberty),
                    low.liberty)
        elif q == "cell_leakage_power":
            def at(v):
                return lambda t: edit_cell(t, name, lambda b: set_attr(b, "cell_leakage_power", v))
            add("factor 2", e, "cell_leakage_power", at(2 * e.liberty), 2 * e.liberty)
            states = [x.liberty for (k, y), x in every.items() if k == "leakage_power"]
            add("min for max", e, "cell_leakage_power given the smallest state's value", at(min(states)), min(states))
        elif q == "max_transition" and e.where.startswith("input"):
            pin = key[1]
            smallest = bottom_slew(lib)
            for factor in (2.0, 0.5):
                v = factor * e.liberty
                out.append(Fault(q, "factor 2", f"input {pin} x{factor:g} ({v:.5g} ns)", pin_attr(pin, q, v),
                                 math.nan, e.bench, tolerance_of(q), True, ("input", pin, v)))
            out.append(Fault(q, "min for max", f"input {pin} given the smallest input-slew index ({smallest:g} ns)",
                             pin_attr(pin, q, smallest), math.nan, e.bench, tolerance_of(q), True,
                             ("input", pin, smallest)))
        elif q == "max_transition":
            pin = key[1]
            add("factor 2", e, f"output {pin}", pin_attr(pin, q, 2 * e.liberty), 2 * e.liberty)
        elif q == "max_capacitance":
            pin = key[1]
            mt = lib.max_transition[pin]
            for factor in (2.0, 0.5):
                v = factor * e.liberty
                out.append(Fault(q, "factor 2", f"output {pin} x{factor:g} ({v:.5g} pF)", pin_attr(pin, q, v),
                                 math.nan, mt, tolerance_of(q), True, ("output", pin, v)))
            v = rule_max_capacitance(lib, pin, mt, pick=max)
            out.append(Fault(q, "min for max", f"output {pin} from the fastest row ({v:.5g} pF)", pin_attr(pin, q, v),
                             math.nan, mt, tolerance_of(q), True, ("output", pin, v)))
    return out


def _complement_when(when):
    """A state's `when` with every pin flipped (the opposite state)."""
    return "&".join(p[1:] if p.startswith("!") else "!" + p for p in when.split("&"))


def predicted_transition(lib, kind, pin, value):
    """The worst output transition the Liberty's own tables give (bilinear, extrapolated past the
    indices) with one limit moved (to choose among limit faults before re-simulating): kind
    "output": into output pin at load `value`, each related pin at its max_transition; "input":
    over the arcs from input pin at slew `value`, each output at its max_capacitance."""
    from .common import lookup
    worst = 0.0
    for g in lib.timing:
        if (g.pin if kind == "output" else g.related) != pin:
            continue
        slew = value if kind == "input" else lib.max_transition.get(g.related)
        load = value if kind == "output" else lib.max_capacitance.get(g.pin)
        for q in ("rise_transition", "fall_transition"):
            if q in g.tables:
                worst = max(worst, lookup(g.tables[q], slew, load))
    return worst
