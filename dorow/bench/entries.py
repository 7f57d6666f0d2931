"""What the two Liberty benches (libcheck: combinational cells, seqcheck: sequential cells) share:
one Liberty entry against the bench, its gate, and a cell's verdict. Each bench keeps its own
stimulus, measurements and definitions; only the comparison's shape is common."""
import math
from dataclasses import dataclass, field
from pathlib import Path

from ..functional import evaluate, parse_function
from . import common


@dataclass
class Entry:
    """One Liberty entry against the bench. A bench subclasses it with its own `units` (entry type or
    tolerance name -> unit) and `tolerance_of` (entry type -> tolerance name)."""
    kind: str            # entry type, or a coverage kind ("timing group", "constraint group")
    where: str           # the group, pin or state
    liberty: float
    bench: float
    passed: bool
    note: str = ""
    key: tuple = ()      # what a planted copy edits: ("timing", ...), ("power", ...), ("pin", pin),
                         # ("leakage", when), ("cell",)
    deviation: float = None   # a relative figure where Liberty and bench are not the same quantity
    bench_unit: str = None    # where the bench figure is another quantity (a limit's worst transition)
    values: list = field(default_factory=list)   # the bench values the figure reduces (states, edges, cases)

    units = {}
    tolerance_of = {}

    @property
    def check(self):
        """The check's name, as a GAPS.md row would name it."""
        return f"Liberty {self.kind} vs bench"

    def text(self):
        unit = self.units.get(self.kind) or self.units.get(self.tolerance_of.get(self.kind, ""), "")
        return (f"{self.kind} {self.where}: Liberty {fmt(self.liberty)} {unit}, bench {fmt(self.bench)} "
                f"{self.bench_unit or unit}" + (f" ({self.note})" if self.note else "")).replace("  ", " ")

    @property
    def relative(self):
        """(Liberty - bench) / |bench|, or the entry's own deviation where the two are not the same
        quantity (the limits: the worst transition at the limit against the output max_transition)."""
        if self.deviation is not None:
            return self.deviation
        if not (math.isfinite(self.liberty) and math.isfinite(self.bench)) or self.bench == 0:
            return math.nan
        return (self.liberty - self.bench) / abs(self.bench)


def fmt(x):
    return "-" if x is None or not math.isfinite(x) else f"{x:.5g}"


def with_floor(tol):
    """A plan tolerance with its absolute floor (max_abs_ns, max_abs_pj, ...) under the common name
    max_abs."""
    t = {"max_relative": tol["max_relative"]}
    key = next((k for k in tol if k.startswith("max_abs")), None)
    if key:
        t["max_abs"] = tol[key]
    return t


def agrees(liberty, bench, tol):
    """The gate of one entry: |Liberty - bench| within tol's max_relative of the bench value or
    within its absolute floor (max_abs, in the entry's unit); nan fails."""
    if not (math.isfinite(liberty) and math.isfinite(bench)):
        return False
    return common.within(liberty, bench, tol["max_relative"], tol.get("max_abs", 0.0))


def limit_agrees(worst_ns, max_transition, below_top, tol):
    """The limits gate: the worst output transition at (input max_transition, max_capacitance)
    not above max_transition by more than tol, and within tol of it where max_capacitance is
    below the top load index (there the limit is where the transition reaches max_transition)."""
    if not (math.isfinite(worst_ns) and math.isfinite(max_transition)):
        return False
    r = tol["max_relative"]
    if worst_ns > max_transition * (1 + r):
        return False
    return not below_top or worst_ns >= max_transition * (1 - r)


def index_equal(value, reference, match):
    """A Liberty limit equal to the value its rule names (an index, the plan's figure), within the
    printing of 7 digits: |value - reference| <= match * reference."""
    return math.isfinite(value) and abs(value - reference) <= match * abs(reference)


def when_holds(when, values):
    """A Liberty `when` (None: always) under {pin: 0/1}."""
    return when is None or bool(evaluate(parse_function(when), values))


def dedupe(entries):
    """Entries without repeats of (kind, where, note), in order."""
    out, seen = [], set()
    for e in entries:
        if (e.kind, e.where, e.note) not in seen:
            seen.add((e.kind, e.where, e.note))
            out.append(e)
    return out


@dataclass
class BenchFigures:
    """What a bench measured for one cell, template and corner, before any Liberty comparison; each
    bench adds its own figures."""
    cell: str
    template: str
    corner: str
    vdd: float
    point: tuple                 # (slew ns, load pF) at which the delay and power tables are read


@dataclass
class CellCheck:
    """One cell, template and corner: the bench's figures and every entry's verdict."""
    cell: str
    template: str
    corner: str
    liberty: str
    figures: object
    entries: list

    @property
    def passed(self):
        return all(e.passed for e in self.entries)

    def misses(self):
        return [e for e in self.entries if not e.passed]

    def select(self, types, coverage=()):
        """(the entries of these types and coverage kinds, each printed as a line; the types that
        have no entry)."""
        mine = [e for e in self.entries if e.kind in (*types, *coverage)]
        for e in mine:
            print(f"{self.template} {self.corner} {self.cell} {'ok  ' if e.passed else 'MISS'} {e.text()}")
        return mine, [k for k in types if not any(e.kind == k for e in mine)]


def liberty_path(lib_dir, tpl_name, corner):
    """The library's Liberty of one template and corner."""
    return Path(lib_dir) / f"dorow_{tpl_name}__{corner}.lib"


def check_cell(simulate, compare, cell, tpl_name, corner, lib_dir, run_dir, plan):
    """One job of a bench: its simulate(cell, template, corner, lib_dir, run_dir, plan) compared by
    its compare(figures, cell, liberty, plan) with the library's Liberty."""
    lib = liberty_path(lib_dir, tpl_name, corner)
    fig = simulate(cell, tpl_name, corner, lib_dir, run_dir, plan)
    return CellCheck(cell.name, tpl_name, corner, str(lib), fig, compare(fig, cell, lib, plan))
