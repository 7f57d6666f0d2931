"""The cell table (cells/cells.yaml): one row per cell drives every per-cell check."""
from dataclasses import dataclass, field

import yaml

from .errors import InputError
from .paths import CASES, CELLS

SUPPLIES = ("VGND", "VNB", "VPB", "VPWR")


@dataclass
class Cell:
    name: str
    kind: str                 # logic | tap | fill | seq
    description: str
    inputs: list = field(default_factory=list)
    outputs: dict = field(default_factory=dict)
    area_kit_hd: str = ""
    area_kit_hs: str = ""
    complements: dict = field(default_factory=dict)      # pin -> partner it is the inverse of
    diffusion_inputs: list = field(default_factory=list)  # inputs on pass-device diffusions
    kit_compare: list = field(default_factory=list)       # kit hd cells for the R5.2 bench
    # sequential cells (kind seq): the Liberty ff group, {state: [IQ, IQ_N], clocked_on, next_state,
    # clear, preset, clear_preset_var1, clear_preset_var2}; outputs name the state variables
    ff: dict = field(default_factory=dict)

    @property
    def source_mag(self):
        return CELLS / "hd272" / f"{self.name}.mag"

    @property
    def cdl(self):
        return CELLS / "cdl" / f"{self.name}.cdl"

    @property
    def has_logic(self):
        return bool(self.outputs)

    @property
    def is_sequential(self):
        return self.kind == "seq"

    @property
    def is_combinational(self):
        return self.kind == "logic"

    @property
    def clock(self):
        """The clock pin of a sequential cell (its ff group's clocked_on), else None."""
        return self.ff.get("clocked_on") if self.ff else None

    @property
    def independent_inputs(self):
        """Inputs that are not the complement of another: the variables of the functions."""
        return [p for p in self.inputs if p not in self.complements]

    def partner(self, pin):
        """The pin driven as the inverse of `pin` (None for a single-rail input)."""
        for p, q in self.complements.items():
            if pin == p:
                return q
            if pin == q:
                return p
        return None


def load(path=CELLS / "cells.yaml"):
    data = yaml.safe_load(path.read_text())
    cells = []
    for row in data.get("cells", []):
        try:
            cell = Cell(**row)
        except TypeError as e:
            raise InputError(path, None, f"cell row {row.get('name')}: {e}") from None
        for pin, partner in cell.complements.items():
            if pin not in cell.inputs or partner not in cell.inputs or partner in cell.complements:
                raise InputError(path, None, f"cell {cell.name}: complements {pin}: {partner} must pair an "
                                             f"input with an independent input")
        if (cell.kind == "seq") != bool(cell.ff):
            raise InputError(path, None, f"cell {cell.name}: a sequential cell (kind seq) has an ff group, no other has")
        if cell.ff:
            need = {"state", "clocked_on", "next_state"}
            if not need <= set(cell.ff) or cell.ff["clocked_on"] not in cell.inputs:
                raise InputError(path, None, f"cell {cell.name}: ff needs {sorted(need)}, clocked_on an input")
        for pin in cell.diffusion_inputs:
            if pin not in cell.inputs:
                raise InputError(path, None, f"cell {cell.name}: diffusion input {pin} is not an input")
        cells.append(cell)
    return cells


def by_name(name):
    for c in load():
        if c.name == name:
            return c
    raise KeyError(name)


@dataclass
class DenseCase:
    """A dense test cell of the retargeter (tests/cases/dense/cases.yaml): drawn by the project,
    with a hand CDL; not a library cell."""
    name: str
    draw: str                 # the drawing script beside it
    description: str
    max_sites: int            # the widest a library designer would draw it on hd272
    kind: str = "logic"
    folder: object = CASES / "dense"
    free_line: str = ""       # why the n half may have a straight free line (a cell too sparse for none)

    @property
    def source_mag(self):
        return self.folder / f"{self.name}.mag"

    @property
    def cdl(self):
        return self.folder / f"{self.name}.cdl"


def load_cases(path=CASES / "dense" / "cases.yaml"):
    data = yaml.safe_load(path.read_text())
    out = []
    for row in data.get("cases", []):
        try:
            out.append(DenseCase(folder=path.parent, **row))
        except TypeError as e:
            raise InputError(path, None, f"case row {row.get('name')}: {e}") from None
    return out
