"""Drawing helpers for cells drawn in code (cells/draw_cells.py, tests/cases/dense/draw_*.py).

Shapes are painted in order the way Magic paints: a later shape replaces what it overlaps on
the same plane (a contact cuts the diffusion and li1 around it), so the result is
non-overlapping tiles as Magic stores them. Coordinates are integer nm on the 5 nm grid.
"""
from . import rowframe
from .magfile import Label, MagCell, Rect

# Magic planes: a paint replaces what lies under it on every plane it sits on.
# scpmoshvt (pfet_01v8_hvt) is a locked standard-cell device type like scpmos (RECIPES).
PLANES = {
    "active": {"ndiff", "pdiff", "nsubdiff", "psubdiff", "scnmos", "scpmos", "scpmoshvt", "poly",
               "ndiffc", "pdiffc", "polycont", "nsubdiffcont", "psubdiffcont", "rmp"},
    "locali": {"locali", "ndiffc", "pdiffc", "polycont", "nsubdiffcont", "psubdiffcont", "viali"},
    "metal1": {"metal1", "viali"},
    "well": {"nwell", "pwell"},
}


# Contacts Magic stacks: a viali (mcon) painted exactly over a licon keeps both (sky130A.tech
# "stackable"); the .mag then lists the same rectangle under both layer names.
STACKS_UNDER_VIALI = {"ndiffc", "pdiffc", "polycont", "nsubdiffcont", "psubdiffcont"}


def _planes(layer):
    return {p for p, layers in PLANES.items() if layer in layers}


def _minus(r, h):
    """Rect `r` minus rect `h`: up to four strips (below, above, left, right)."""
    if not r.overlaps(h):
        return [r]
    y1, y2 = max(r.y1, h.y1), min(r.y2, h.y2)
    parts = [r.moved(r.x1, r.y1, r.x2, y1), r.moved(r.x1, y2, r.x2, r.y2),
             r.moved(r.x1, y1, max(r.x1, h.x1), y2), r.moved(min(r.x2, h.x2), y1, r.x2, y2)]
    return [p for p in parts if p.w > 0 and p.h > 0]


def paint(rects, layer, x1, y1, x2, y2):
    """Paint one rectangle (nm) over `rects`, Magic style."""
    new = Rect(layer, x1, y1, x2, y2)
    planes = _planes(layer)
    out = []
    for r in rects:
        if {layer, r.layer} & {"viali"} and {layer, r.layer} & STACKS_UNDER_VIALI and r.overlaps(new) \
                and layer != r.layer:
            if (r.x1, r.y1, r.x2, r.y2) != (x1, y1, x2, y2):
                raise ValueError(f"viali {new} stacks on {r} but not exactly (Magic stacks whole contacts)")
            out.append(r)
            continue
        out += _minus(r, new) if _planes(r.layer) & planes else [r]
    out.append(new)
    return out


# What a Sketch draws with (nm), by the kit's rule names (sky130A).
GATE_L = 150        # poly.1a: poly 0.15 wide, the gate length of the devices drawn in code
CONTACT = 170       # licon.1 / ct.1: a licon and an mcon are 0.17 x 0.17
POLY_ENC = 50       # licon.8: poly past a poly contact 0.05 ...
POLY_ENC_END = 80   # licon.8a: ... and 0.08 in one direction (past both ends)
M1_ENC = 30         # m1.4: met1 past an mcon 0.03 ...
M1_ENC_END = 60     # m1.5: ... and 0.06 in one direction (past both ends)


class Sketch:
    """The interior of a cell drawn in code, as three lists of (layer, x1, y1, x2, y2) in nm:
    `shapes` (diffusion, poly, li1, met1), `contacts` (licons) and `vias` (mcons), painted in that
    order (interior()): a contact cuts the diffusion, poly and li1 around it, an mcon stacks
    exactly on a contact where it meets one. Gate columns are `gate_l` wide and run from
    `poly[0]` to `poly[1]` unless told otherwise."""

    def __init__(self, poly=None, gate_l=GATE_L):
        self.shapes, self.contacts, self.vias = [], [], []
        self.poly, self.gate_l = poly, gate_l

    def interior(self):
        return self.shapes + self.contacts + self.vias

    def add(self, layer, x1, y1, x2, y2):
        """One shape; it must have an area and sit on the 5 nm grid."""
        assert x1 < x2 and y1 < y2, (layer, x1, y1, x2, y2)
        assert all(v % 5 == 0 for v in (x1, y1, x2, y2)), (layer, x1, y1, x2, y2)
        self.shapes.append((layer, x1, y1, x2, y2))

    def li(self, x1, y1, x2, y2):
        self.add("locali", x1, y1, x2, y2)

    def m1(self, x1, y1, x2, y2):
        self.add("metal1", x1, y1, x2, y2)

    def contact(self, layer, x1, y1, x2, y2):
        self.contacts.append((layer, x1, y1, x2, y2))

    def via(self, x1, y1, x2, y2, ydir=True, pad=True):
        """An mcon over the box and its met1 pad: m1.4 all round, m1.5 past the two sides across y
        (`ydir`) or across x. With pad=False the mcon alone (the caller draws its met1)."""
        self.vias.append(("viali", x1, y1, x2, y2))
        if pad:
            ex, ey = (M1_ENC, M1_ENC_END) if ydir else (M1_ENC_END, M1_ENC)
            self.m1(x1 - ex, y1 - ey, x2 + ex, y2 + ey)

    def col(self, x, y1=None, y2=None):
        """A poly column at x (its left edge), gate_l wide, from y1 to y2 (the full column
        `poly` unless told)."""
        self.add("poly", x, self.poly[0] if y1 is None else y1, x + self.gate_l,
                 self.poly[1] if y2 is None else y2)

    def pad(self, x, lev, dx=0, encx=POLY_ENC, ency=POLY_ENC_END):
        """A poly contact at level lev = (y1, y2) on the column at x, centred on it and shifted by
        dx, with its poly: the contact grown by encx in x (licon.8) and ency in y (licon.8a),
        widened to cover the column. Returns the contact (x1, y1, x2, y2)."""
        cx1 = x + (self.gate_l - CONTACT) // 2 + dx
        cx2 = cx1 + CONTACT
        self.add("poly", min(x, cx1 - encx), lev[0] - ency, max(x + self.gate_l, cx2 + encx), lev[1] + ency)
        self.contact("polycont", cx1, lev[0], cx2, lev[1])
        return cx1, lev[0], cx2, lev[1]


def pin(text, number, use, xc, yc, half):
    """A signal pin label (locali), a box of 2*half nm centred on (xc, yc)."""
    box = Rect("locali", xc - half, yc - half, xc + half, yc + half)
    return Label("locali", text, box, "flabel", True, "0 FreeSans 340 0 0 0", port=number, port_use=use)


def label(text, number, use, x1, y1, x2, y2):
    """A signal pin label (locali) over the box x1..x2, y1..y2 (nm) of its li1 shape."""
    return Label("locali", text, Rect("locali", x1, y1, x2, y2), "flabel", True, "0 FreeSans 340 0 0 0",
                 port=number, port_use=use)


def compose(tpl, name, width_nm, kind, interior, pins):
    """Frame + interior; interior shapes must not touch the frame's tiles on their planes."""
    hvt = any(shape[0] == "scpmoshvt" for shape in interior)
    frame_rects, frame_labels, props = rowframe.frame(tpl, width_nm, kind=kind, hvt=hvt, first_port=len(pins) + 1)
    rects = []
    for shape in interior:
        rects = paint(rects, *shape)
    for f in frame_rects:
        for r in rects:
            if _planes(f.layer) & _planes(r.layer) and f.overlaps(r):
                raise ValueError(f"{name}: interior {r} overlaps frame {f}")
    rects = frame_rects + rects
    for lb in pins:
        if not _covered(rects, lb.rect, "locali"):
            raise ValueError(f"{name}: pin {lb.text} is not inside li1")
    return MagCell(name=name, rects=rects, labels=pins + frame_labels, properties=props)


def _covered(rects, box, plane):
    """True if the tiles of `plane` cover `box` completely (tiles never overlap)."""
    area = sum(max(0, min(r.x2, box.x2) - max(r.x1, box.x1)) * max(0, min(r.y2, box.y2) - max(r.y1, box.y1))
               for r in rects if r.layer in PLANES[plane])
    return area == box.w * box.h


def main(draws, out_dir, argv, template_name="hd272"):
    """Write each drawing `draw(tpl) -> MagCell` as out_dir/<cell>.mag; with --check in argv,
    write nothing and return 1 if a file differs from its drawing (the committed .mag files are
    the drawings' output byte for byte)."""
    from . import template
    from .magfile import format_mag
    tpl = template.load(template_name)
    differ = []
    for draw in draws:
        cell = draw(tpl)
        path = out_dir / f"{cell.name}.mag"
        text = format_mag(cell)
        if "--check" in argv:
            if not path.is_file() or path.read_text() != text:
                differ.append(path.name)
        else:
            path.parent.mkdir(parents=True, exist_ok=True)
            path.write_text(text)
    if differ:
        print("differ from the drawing:", " ".join(differ))
        return 1
    return 0
