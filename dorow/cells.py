"""The cell table (cells/cells.yaml): one row per cell drives every per-cell check."""
from dataclasses import dataclass, field

import yaml

from .errors import InputError
from .paths import CELLS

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

    @property
    def source_mag(self):
        return CELLS / "hd272" / f"{self.name}.mag"

    @property
    def cdl(self):
        return CELLS / "cdl" / f"{self.name}.cdl"

    @property
    def has_logic(self):
        return bool(self.outputs)


def load(path=CELLS / "cells.yaml"):
    data = yaml.safe_load(path.read_text())
    cells = []
    for row in data.get("cells", []):
        try:
            cells.append(Cell(**row))
        except TypeError as e:
            raise InputError(path, None, f"cell row {row.get('name')}: {e}") from None
    return cells


def by_name(name):
    for c in load():
        if c.name == name:
            return c
    raise KeyError(name)
