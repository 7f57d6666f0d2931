"""Stage `read`: a source .mag on its template -> interior shapes, pins and the cell frame size.

The frame (rails, wells, implants) is dropped here and drawn again from the target table.
"""
from dataclasses import dataclass, field

from .. import magfile
from ..errors import InputError
from ..rowframe import POWER_PORTS, is_frame_rect
from ..template import um

LABEL_LAYERS = ("locali",)  # signal pins are li1 shapes (R2.5)


@dataclass
class SourceCell:
    name: str
    path: object
    kind: str
    width_nm: int
    rects: list                      # interior Rects (frame removed)
    pins: list                       # signal pin Labels
    hvt: bool = False
    dropped: list = field(default_factory=list)


def read_source(path, src_tpl, kind="logic"):
    known = set(src_tpl.layers)
    cell = magfile.read(path, known_layers=known)
    bbox = cell.prop("FIXED_BBOX")
    if bbox is None:
        raise InputError(path, None, "no FIXED_BBOX property: the cell boundary is unknown")
    try:
        x1, y1, x2, y2 = (int(v) * 5 for v in bbox.split())
    except ValueError:
        raise InputError(path, None, f"malformed FIXED_BBOX {bbox!r}") from None
    site, row_h = um(src_tpl.site_w), um(src_tpl.row_h)
    if (x1, y1) != (0, 0) or y2 != row_h or x2 % site:
        raise InputError(path, None, f"FIXED_BBOX {bbox} is not whole {src_tpl.site_w} um sites by the "
                                     f"{src_tpl.row_h} um row of template {src_tpl.name}")
    for prop, _ in cell.properties:
        if prop.startswith("GDS_"):
            raise InputError(path, None, f"property {prop}: our cells must carry no GDS_* properties (RECIPES)")
    interior, dropped = [], []
    for r in cell.rects:
        role = src_tpl.layers[r.layer].get("role")
        if role == "template" or is_frame_rect(src_tpl, r, x2):
            dropped.append(r)
        else:
            interior.append(r)
    power = {name for name, _, _ in POWER_PORTS}
    pins = []
    for lb in cell.labels:
        if lb.text in power or not lb.port:
            continue
        if lb.layer not in LABEL_LAYERS:
            raise InputError(path, lb.line, f"signal pin {lb.text} is on {lb.layer}; dorow pins are li1 (locali)")
        pins.append(lb)
    hvt = any(src_tpl.layers[r.layer].get("device", "").endswith("_hvt") for r in interior)
    return SourceCell(name=cell.name, path=path, kind=kind, width_nm=x2, rects=interior, pins=pins,
                      hvt=hvt, dropped=dropped)
