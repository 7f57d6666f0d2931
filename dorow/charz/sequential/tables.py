"""What a sequential cell's characterization gives the Liberty writer (beyond charz.tables).

Timing groups into the outputs are charz.tables.ArcTiming with timing_type rising_edge (related
the clock, non_unate), clear or preset (related an asynchronous pin); their tables hold only the
quantities the arc has (a preset arc into Q only cell_rise and rise_transition). Output power
groups are charz.tables.PowerGroup, likewise with only the energies the arc has. Timing checks are
ConstraintTiming groups on the constrained pin; input-pin internal power is InputPower (1-D).
"""
from dataclasses import dataclass, field

from ..tables import CellTiming

CONSTRAINT_QUANTITIES = ("rise_constraint", "fall_constraint")
CHECK_TYPES = ("setup_rising", "hold_rising", "recovery_rising", "removal_rising", "min_pulse_width")


@dataclass
class ConstraintTiming:
    """One Liberty timing check group on `pin`: tables [index_1][index_2] in ns, index_1 the related
    pin's transition, index_2 the constrained pin's (None: a 1-D table over index_1, one row)."""
    pin: str
    related_pin: str
    timing_type: str
    index_1: list
    index_2: list
    tables: dict = field(default_factory=dict)      # CONSTRAINT_QUANTITIES -> 2-D list
    related_output_pin: str = None


@dataclass
class InputPower:
    """An input pin's internal_power (1-D over its own transition; pJ per edge)."""
    pin: str
    index_1: list
    tables: dict = field(default_factory=dict)      # rise_energy / fall_energy -> [one row]


@dataclass
class SeqCellTiming(CellTiming):
    """CellTiming of a sequential cell: functions are the ff state variables (Q: IQ), leakage `when`
    texts name inputs and outputs; plus the ff group, the clock pins, the timing checks and the
    input pins' internal power."""
    ff: dict = field(default_factory=dict)
    clocks: list = field(default_factory=list)
    constraints: list = field(default_factory=list)    # ConstraintTiming
    input_power: list = field(default_factory=list)    # InputPower
    trials: int = 0                                    # transients run by the timing checks
    seconds: dict = field(default_factory=dict)        # wall seconds per part of the work

    @property
    def is_sequential(self):
        return True

    def constraint(self, pin, timing_type, related_pin=None):
        found = [c for c in self.constraints if c.pin == pin and c.timing_type == timing_type
                 and (related_pin is None or c.related_pin == related_pin)]
        if len(found) != 1:
            raise KeyError((pin, timing_type, related_pin, len(found)))
        return found[0]
