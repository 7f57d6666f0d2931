"""The row frame of a cell, drawn from a template table: rails, wells, implants, boundary.

Shared by the source drawings (hd272) and the retargeter's writer (hs333), so that every
cell of a template has the same frame and cells abut (R1.3). All values in integer nm.
"""
from .magfile import Label, Rect
from .template import um

POWER_PORTS = (  # name, layer, use; port numbers follow the signal pins
    ("VGND", "metal1", "nsew ground bidirectional abutment"),
    ("VNB", "pwell", "nsew ground bidirectional"),
    ("VPB", "nwell", "nsew power bidirectional"),
    ("VPWR", "metal1", "nsew power bidirectional abutment"),
)
FRAME_LAYERS = ("metal1", "locali", "viali", "nwell", "pwell")


def _cut(rect, holes):
    """`rect` minus the `holes` (all inside its y band), as Magic stores tiles: strips."""
    holes = sorted((h for h in holes if h.overlaps(rect)), key=lambda h: h.x1)
    if not holes:
        return [rect]
    hy1, hy2 = holes[0].y1, holes[0].y2
    out = []
    if rect.y1 < hy1:
        out.append(rect.moved(rect.x1, rect.y1, rect.x2, hy1))
    if hy2 < rect.y2:
        out.append(rect.moved(rect.x1, hy2, rect.x2, rect.y2))
    x = rect.x1
    for h in holes:
        if h.x1 > x:
            out.append(rect.moved(x, hy1, h.x1, hy2))
        x = h.x2
    if x < rect.x2:
        out.append(rect.moved(x, hy1, rect.x2, hy2))
    return out


def frame(tpl, width_nm, kind="logic", hvt=False, first_port=1):
    """Rects, labels and properties of the frame of a cell `width_nm` wide.

    Power ports are numbered from `first_port` (after the signal pins).
    """
    row_h = um(tpl.row_h)
    site = um(tpl.site_w)
    if width_nm % site:
        raise ValueError(f"cell width {width_nm} nm is not a whole number of {site} nm sites")
    rails = tpl.data["rails"]
    m1_half = um(tpl.get("rails", "met1_width")) // 2
    li_half = um(tpl.get("rails", "li1_height")) // 2
    mcon = um(tpl.get("rails", "mcon_size"))
    pitch, offset = um(tpl.get("rails", "mcon_pitch")), um(rails["mcon_offset"])
    rects = []
    for yc in (0, row_h):
        vias = [Rect("viali", cx - mcon // 2, yc - mcon // 2, cx + mcon // 2, yc + mcon // 2)
                for cx in range(offset, width_nm, pitch)]
        rects += vias
        rects += _cut(Rect("metal1", 0, yc - m1_half, width_nm, yc + m1_half), vias)
        rects += _cut(Rect("locali", 0, yc - li_half, width_nm, yc + li_half), vias)
    nw = tpl.data["wells"]["nwell"]
    ext = um(nw["x_extend"])
    rects.append(Rect("nwell", -ext, um(nw["y_bottom"]), width_nm + ext, um(nw["y_top"])))
    pw = tpl.data["wells"]["pwell"]
    rects.append(Rect("pwell", 0, um(pw["y_bottom"]), width_nm, um(pw["y_top"])))

    labels = []
    mcon_first = Rect("", offset - mcon // 2, -mcon // 2, offset + mcon // 2, mcon // 2)
    for number, (name, layer, use) in enumerate(POWER_PORTS, start=first_port):
        yc = row_h if name in ("VPWR", "VPB") else 0
        box = Rect(layer, mcon_first.x1, yc + mcon_first.y1, mcon_first.x2, yc + mcon_first.y2)
        labels.append(Label(layer, name, box, "flabel", True, "0 FreeSans 200 0 0 0", port=number, port_use=use))

    props = [("LEFclass", "CORE WELLTAP" if kind == "tap" else "CORE"),
             ("LEFsite", tpl.data["site"]["name"]),
             ("LEFsymmetry", "X Y"),
             ("FIXED_BBOX", f"0 0 {width_nm // 5} {row_h // 5}")]
    bands = tpl.data["implants"]["tap" if kind == "tap" else "logic"]
    for layer in ("nsdm", "psdm", "hvtp"):
        if layer == "hvtp" and not hvt:
            continue
        boxes = []
        for y1, y2 in bands.get(layer, []):
            boxes += [0, um(y1) // 5, width_nm // 5, um(y2) // 5]
        if boxes:
            props.append((f"MASKHINTS_{layer.upper()}", " ".join(map(str, boxes))))
    props.append(("MASKHINTS_STDCELL", f"0 0 {width_nm // 5} {row_h // 5}"))
    return rects, labels, props


def is_frame_rect(tpl, rect, width_nm):
    """True if `rect` belongs to the frame: a well, or a shape inside the rail band of its own
    layer (the met1 rail, the li1 rail under it, the rail's mcons). An li1 strap that joins a
    contact to the li1 rail lies in the met1 rail's band but outside the li1 rail: it is the
    cell's own."""
    if rect.layer in ("nwell", "pwell"):
        return True
    half = {"metal1": um(tpl.get("rails", "met1_width")) // 2, "locali": um(tpl.get("rails", "li1_height")) // 2,
            "viali": um(tpl.get("rails", "mcon_size")) // 2}.get(rect.layer)
    if half is None:
        return False
    return any(yc - half <= rect.y1 and rect.y2 <= yc + half for yc in (0, um(tpl.row_h)))
