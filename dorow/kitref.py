"""The kit's own cells, measured from the kit's Liberty, to stand beside ours (R5.2)."""
import json
import re

from .paths import BUILD, flow_platform_file, kit_file


def kit_liberty(family):
    if family == "hd":
        return kit_file("libs.ref", "sky130_fd_sc_hd", "lib", "sky130_fd_sc_hd__tt_025C_1v80.lib")
    # the hs library exists only in the flow's platform (Liberty tt only)
    return flow_platform_file("lib", "sky130_fd_sc_hs__tt_025C_1v80.lib")


def cell_text(text, cell):
    """The `cell (name) { ... }` group of one cell in a Liberty text."""
    m = re.search(r'\bcell\s*\(\s*"?%s"?\s*\)\s*\{' % re.escape(cell), text)
    if not m:
        raise KeyError(cell)
    depth, i = 0, m.end() - 1
    while True:
        ch = text[i]
        depth += ch == "{"
        depth -= ch == "}"
        i += 1
        if depth == 0:
            return text[m.start():i]


# The read_liberty form the JSON cache holds: bump when read_liberty's structure changes, so an
# old cache (v1: timing keyed by related pin, one group each; v2: no pin limits, header maps) is
# never read as the new form.
CACHE_VERSION = 3


def kit_cell(family, cell):
    """The kit cell's Liberty data (dorow.views.liberty.read_liberty form), cached in build/."""
    from .views.liberty import read_liberty
    cache = BUILD / "kitref" / f"{cell}.v{CACHE_VERSION}.json"
    if cache.is_file():
        return json.loads(cache.read_text())
    text = kit_liberty(family).read_text()
    body = cell_text(text, cell)
    head = text[:text.index("cell (")] if "cell (" in text else ""
    # keep the library header (units, templates) and only this cell
    head = head[:head.rfind("}")] if head.rstrip().endswith("}") else head
    cache.parent.mkdir(parents=True, exist_ok=True)
    tmp = cache.with_name(f"{cell}.lib")
    tmp.write_text(head + body + "\n}\n")
    data = read_liberty(tmp)["cells"][cell]
    cache.write_text(json.dumps(data))
    return data


def kit_lef(family):
    if family == "hd":
        return kit_file("libs.ref", "sky130_fd_sc_hd", "lef", "sky130_fd_sc_hd.lef")
    return flow_platform_file("lef", "sky130_fd_sc_hs_merged.lef")


def kit_area(family, cell):
    """Area (um2) of a kit cell from its LEF SIZE (taps have no Liberty entry)."""
    text = kit_lef(family).read_text()
    m = re.search(r"MACRO\s+%s\b.*?SIZE\s+([\d.]+)\s+BY\s+([\d.]+)" % re.escape(cell), text, re.S)
    if not m:
        raise KeyError(cell)
    return float(m.group(1)) * float(m.group(2))
