"""Results of the sign-off tools, shared by the Magic, KLayout and netgen modules."""
from dataclasses import dataclass, field
from pathlib import Path


@dataclass
class DrcResult:
    count: int                                       # violation boxes (Magic) / report items (KLayout)
    by_rule: dict = field(default_factory=dict)      # rule text or category -> count
    boxes: list = field(default_factory=list)        # (rule, x1, y1, x2, y2) in um
    report: Path = None                              # the tool's own report file, if any
    seconds: float = 0.0                             # wall clock of the tool run

    @property
    def clean(self):
        return self.count == 0


@dataclass
class LvsResult:
    match: bool                 # "Circuits match uniquely." and no property errors
    property_errors: bool       # "Property errors were found."
    report: Path
    summary: str                # the final-result lines of the report
    seconds: float = 0.0
