"""R9: a KLayout XOR of diff, poly, li1 and met1 between our cells and every kit cell.

A kit cell is `equal` to ours when all four layers XOR to nothing; for each of our cells we
also keep the number of single layers that equal the closest kit cell's.
"""
import os
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as kdb

from .paths import kit_file

XOR_LAYERS = {"diff": (65, 20), "poly": (66, 20), "li1": (67, 20), "met1": (68, 20)}


def kit_libraries():
    """GDS of every kit hd cell and every kit hs cell (hs lives only in the flow's platform)."""
    hd = kit_file("libs.ref", "sky130_fd_sc_hd", "gds", "sky130_fd_sc_hd.gds")
    flow = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
    hs = flow / "platforms" / "sky130hs" / "gds" / "sky130_fd_sc_hs.gds"
    return [p for p in (hd, hs) if p.is_file()]


def _regions(layout, cell):
    out = {}
    for name, (layer, dtype) in XOR_LAYERS.items():
        idx = layout.find_layer(layer, dtype)
        out[name] = kdb.Region(cell.begin_shapes_rec(idx)).merged() if idx is not None else kdb.Region()
    return out


@dataclass
class XorReport:
    cell: str
    kit_cells: int = 0
    equal_cells: list = field(default_factory=list)           # all four layers equal
    equal_layers: dict = field(default_factory=dict)          # kit cell -> layers equal (non-empty layers only)

    def layers_equal_to(self, kit_cell):
        return self.equal_layers.get(kit_cell, [])

    @property
    def most_layers_equal(self):
        return max((len(v) for v in self.equal_layers.values()), default=0)


def compare(our_gds, our_cell, kit_gds=None):
    ours = kdb.Layout()
    ours.read(str(our_gds))
    top = ours.cell(our_cell)
    if top is None:
        raise ValueError(f"{our_gds}: no cell {our_cell}")
    mine = _regions(ours, top)
    report = XorReport(our_cell)
    for lib in kit_gds or kit_libraries():
        kit = kdb.Layout()
        kit.read(str(lib))
        for cell in kit.each_cell():
            if cell.is_top() is False and not cell.name.startswith("sky130_fd_sc"):
                continue
            theirs = _regions(kit, cell)
            report.kit_cells += 1
            same = [name for name in XOR_LAYERS if (mine[name] ^ theirs[name]).is_empty()]
            if len(same) == len(XOR_LAYERS):
                report.equal_cells.append(cell.name)
            nonempty = [n for n in same if not mine[n].is_empty()]
            if nonempty:
                report.equal_layers[cell.name] = nonempty
    return report
