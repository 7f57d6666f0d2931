"""Stage `write`: the retargeted .mag (frame from the target table + solved shapes) and LEF."""
from ..magfile import Label, MagCell, Rect, format_mag
from ..rowframe import frame
from ..views.lef import cell_lef


def build_cell(source, problem, solution, dst_tpl):
    grid = problem.grid_nm
    width_nm = solution.sites * problem.site * grid
    numbers = {}                    # one port number per pin, however many labels it has
    for lb in source.pins:
        numbers.setdefault(lb.text, len(numbers) + 1)
    rects, labels, props = frame(dst_tpl, width_nm, kind=source.kind, hvt=source.hvt,
                                 first_port=len(numbers) + 1)
    x = solution.x
    pin_shapes = {}
    for s in problem.shapes:
        box = (x[s.L] * grid, s.y1 * grid, x[s.R] * grid, s.y2 * grid)
        if s.layer.startswith("spot:"):
            continue                # a landing spot is where a router may land, not a drawn shape
        if s.layer.startswith("label:"):
            pin_shapes[s.line] = box
        else:
            rects.append(Rect(s.layer, *box, line=s.line))
    out_labels = []
    for lb in source.pins:
        box = Rect(lb.layer, *pin_shapes[lb.line])
        out_labels.append(Label(lb.layer, lb.text, box, lb.kind, lb.sticky, lb.extra, port=numbers[lb.text],
                                port_use=lb.port_use, line=lb.line))
    cell = MagCell(name=source.name, rects=rects, labels=out_labels + labels, properties=props)
    return cell


def texts(cell, dst_tpl):
    """{suffix: text} for everything the retargeter writes for one cell."""
    return {".mag": format_mag(cell), ".lef": cell_lef(cell, dst_tpl)}
