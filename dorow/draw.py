"""Drawing helpers for cells drawn in code (cells/draw_cells.py, tests/cases/dense/draw.py).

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
               "ndiffc", "pdiffc", "polycont", "nsubdiffcont", "psubdiffcont"},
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


def pin(text, number, use, xc, yc, half):
    """A signal pin label (locali), a box of 2*half nm centred on (xc, yc)."""
    box = Rect("locali", xc - half, yc - half, xc + half, yc + half)
    return Label("locali", text, box, "flabel", True, "0 FreeSans 340 0 0 0", port=number, port_use=use)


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
