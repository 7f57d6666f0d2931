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


def _edit_groups(text, cell, pin, related, edit, sense=None):
    """Apply edit(group_text) -> group_text to every timing group of (related -> pin) of cell
    (of the given sense, if any); raises if none matched."""
    c0 = re.search(r'\bcell\s*\(\s*"?%s"?\s*\)' % re.escape(cell), text).start()
    c1 = _block_end(text, c0)
    body = text[c0:c1]
    p = re.search(r'\bpin\s*\(\s*"?%s"?\s*\)' % re.escape(pin), body)
    p0, p1 = p.start(), _block_end(body, p.start())
    pin_body = body[p0:p1]
    out, pos, hits = [], 0, 0
    for m in re.finditer(r"\btiming\s*\(\s*\)", pin_body):
        t0, t1 = m.start(), _block_end(pin_body, m.start())
        group = pin_body[t0:t1]
        if not re.search(r'related_pin\s*:\s*"?%s"?\s*;' % re.escape(related), group):
            continue
        if sense and not re.search(r'timing_sense\s*:\s*"?%s"?\s*;' % sense, group):
            continue
        out.append(pin_body[pos:t0] + edit(group))
        pos = t1
        hits += 1
    if not hits:
        raise KeyError(f"no timing group {related} -> {pin} ({sense or 'any sense'}) in {cell}")
    pin_body = "".join(out) + pin_body[pos:]
    return text[:c0] + body[:p0] + pin_body + body[p1:] + text[c1:]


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
            span = _table_span(group, q)
            if not span:
                continue
            a, b = span
            vm = re.search(r"values\s*\((.*?)\)\s*;", group[a:b], re.S)
            va, vb = a + vm.start(1), a + vm.end(1)
            scaled = re.sub(r"-?\d+\.?\d*(?:[eE][-+]?\d+)?", lambda n: f"{float(n.group(0)) * factor:.7g}",
                            group[va:vb])
            group = group[:va] + scaled + group[vb:]
        return group
    return _edit_groups(text, cell, pin, related, edit, sense)


def swap_edges(text, cell, pin, related, sense=None):
    """cell_rise and cell_fall exchanged (a swapped edge) in the groups of (related -> pin)."""
    def edit(group):
        r, f = _table_span(group, "cell_rise"), _table_span(group, "cell_fall")
        rise, fall = group[r[0]:r[1]], group[f[0]:f[1]]
        rise2, fall2 = re.sub(r"^cell_rise", "cell_fall", rise), re.sub(r"^cell_fall", "cell_rise", fall)
        if r[0] < f[0]:
            return group[:r[0]] + fall2 + group[r[1]:f[0]] + rise2 + group[f[1]:]
        return group[:f[0]] + rise2 + group[f[1]:r[0]] + fall2 + group[r[1]:]
    return _edit_groups(text, cell, pin, related, edit, sense)


def swap_sense(text, cell, pin, related, sense):
    """A group of the given sense labelled with the other sense (a swapped unate)."""
    other = {"positive_unate": "negative_unate", "negative_unate": "positive_unate"}[sense]

    def edit(group):
        return re.sub(r'(timing_sense\s*:\s*)"?%s"?' % sense, rf'\g<1>"{other}"', group)
    return _edit_groups(text, cell, pin, related, edit, sense)


def scale_number(text, occurrence, factor):
    """A report text with its occurrence-th decimal number (0-based) scaled by factor, printed
    with the same number of decimals."""
    nums = list(re.finditer(r"(?<![\w.])-?\d+\.\d+", text))
    m = nums[occurrence]
    decimals = len(m.group(0).split(".")[1])
    return text[:m.start()] + f"{float(m.group(0)) * factor:.{decimals}f}" + text[m.end():]
