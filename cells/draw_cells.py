"""How the source cells in cells/hd272/ were drawn (SPEC R3.4, R3.5).

Each cell is the row frame of the hd272 template (dorow.rowframe.frame) plus its own
interior, placed by hand in integer nm on the 5 nm grid. Shapes are painted in order the way
Magic paints: a later shape replaces what it overlaps on the same plane (a contact cuts the
diffusion and li1 around it), so the result is non-overlapping tiles as Magic stores them.

    PYTHONPATH=. python cells/draw_cells.py          # rewrite cells/hd272/*.mag
    PYTHONPATH=. python cells/draw_cells.py --check  # exit 1 if a committed file differs

Running it again reproduces the committed .mag files byte for byte.
"""
import sys
from pathlib import Path

from dorow import rowframe, template
from dorow.magfile import Label, MagCell, Rect, format_mag

OUT = Path(__file__).resolve().parent / "hd272"

# Magic planes: a paint replaces what lies under it on every plane it sits on.
PLANES = {
    "active": {"ndiff", "pdiff", "nsubdiff", "psubdiff", "scnmos", "scpmos", "poly",
               "ndiffc", "pdiffc", "polycont", "nsubdiffcont", "psubdiffcont"},
    "locali": {"locali", "ndiffc", "pdiffc", "polycont", "nsubdiffcont", "psubdiffcont", "viali"},
    "metal1": {"metal1", "viali"},
    "well": {"nwell", "pwell"},
}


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
        out += _minus(r, new) if _planes(r.layer) & planes else [r]
    out.append(new)
    return out


def pin(text, number, use, xc, yc, half):
    """A signal pin label (locali), a box of 2*half nm centred on (xc, yc)."""
    box = Rect("locali", xc - half, yc - half, xc + half, yc + half)
    return Label("locali", text, box, "flabel", True, "0 FreeSans 340 0 0 0", port=number, port_use=use)


def compose(tpl, name, width_nm, kind, interior, pins):
    """Frame + interior; interior shapes must not touch the frame's tiles on their planes."""
    frame_rects, frame_labels, props = rowframe.frame(tpl, width_nm, kind=kind, first_port=len(pins) + 1)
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


def inv_1(tpl):
    """Inverter x1: nfet_01v8 W 0.65 L 0.15, pfet_01v8 W 1.00 L 0.15; 3 sites (1.38 um).

    One vertical gate at x 405..555. Sources on the left (li1 straps to the rails),
    drains on the right joined by the Y li1 column on track x 0.69; A's poly contact sits in
    the gap between the devices, its li1 pad on track x 0.23.
    Two sites do not fit: a contacted device needs 0.67 um of diffusion in x, the abutment
    half-spaces leave 0.65 um.
    """
    s = [
        # nfet, W 0.65: diffusion y 240..890 (polycont keeps licon.9 + psdm.5a from the pfet)
        ("ndiff", 145, 240, 815, 890),
        ("scnmos", 405, 240, 555, 890),
        ("ndiffc", 185, 300, 355, 470), ("ndiffc", 185, 660, 355, 830),     # source
        ("ndiffc", 605, 660, 775, 830),                                     # drain
        # pfet, W 1.00: diffusion y 1485..2485
        ("pdiff", 145, 1485, 815, 2485),
        ("scpmos", 405, 1485, 555, 2485),
        ("pdiffc", 185, 1545, 355, 1715), ("pdiffc", 185, 1885, 355, 2055),
        ("pdiffc", 185, 2225, 355, 2395),                                   # source
        ("pdiffc", 605, 1545, 775, 1715), ("pdiffc", 605, 1885, 775, 2055),  # drain
        # gate poly with the A contact pad between the devices
        ("poly", 405, 110, 555, 240), ("poly", 405, 890, 555, 1000),
        ("poly", 205, 1000, 555, 1330), ("poly", 405, 1330, 555, 1485),
        ("poly", 405, 2485, 555, 2615),
        ("polycont", 255, 1080, 425, 1250),
        # li1: source straps to the rails, Y column, A pad
        ("locali", 105, 85, 435, 830),
        ("locali", 105, 1545, 435, 2635),
        ("locali", 605, 580, 775, 2135),
        ("locali", 145, 1000, 425, 1330),
    ]
    # contacts last: they replace the diffusion, poly and li1 they sit in
    interior = [x for x in s if not x[0].endswith(("c", "cont"))] + [x for x in s if x[0].endswith(("c", "cont"))]
    half = 85
    pins = [pin("A", 1, "nsew signal input", 230, 1165, half),
            pin("Y", 2, "nsew signal output", 690, 1165, half)]
    return compose(tpl, "dorow_inv_1", 3 * 460, "logic", interior, pins)


def tap_1(tpl):
    """Well tap, 1 site (0.46 um): p+ tap (psubdiff) strapped by li1 to VGND, n+ tap
    (nsubdiff) to VPWR, each inside its tap implant band (psd.5b/nsd.5b 0.125 in);
    one contact on the p+ tap (its psdm band is 0.735 high), two on the n+ tap."""
    s = [
        ("psubdiff", 135, 330, 325, 790),
        ("nsubdiff", 135, 1500, 325, 2390),
        ("locali", 145, 85, 315, 725),
        ("locali", 145, 1540, 315, 2635),
        ("psubdiffcont", 145, 475, 315, 645),
        ("nsubdiffcont", 145, 1620, 315, 1790), ("nsubdiffcont", 145, 2100, 315, 2270),
    ]
    interior = [x for x in s if not x[0].endswith("cont")] + [x for x in s if x[0].endswith("cont")]
    return compose(tpl, "dorow_tap_1", 460, "tap", interior, [])


CELLS = (inv_1, tap_1)


def main(argv):
    tpl = template.load("hd272")
    check = "--check" in argv
    differ = []
    for draw in CELLS:
        cell = draw(tpl)
        path = OUT / f"{cell.name}.mag"
        text = format_mag(cell)
        if check:
            if not path.is_file() or path.read_text() != text:
                differ.append(path.name)
        else:
            path.parent.mkdir(parents=True, exist_ok=True)
            path.write_text(text)
    if differ:
        print("differ from the drawing:", " ".join(differ))
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
