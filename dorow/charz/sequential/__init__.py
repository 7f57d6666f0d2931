"""Sequential cells (kind seq): every Liberty entry of a flip-flop from its extracted netlist in one
interactive ngspice session per corner (R7, tools.ngspice.Session), the benches deciding each
bisection step from the last. Numbers: charz_plan.yaml `sequential`.

One module per kind of work:
  stimulus  the cell's roles (from its ff group), input waveforms from edges, the deck and the
            commands of one transient
  scenes    the transients: clock to Q, clear/preset, input toggles, leakage states, check trials
  searches  timing checks by bisection: the failure criterion and the bracket
  tables    SeqCellTiming and the timing check / input power groups the Liberty writer takes
  measure   characterize_sequential(): one session, every entry
  resim     clock to Q re-simulated between table points (R9)
"""
from .measure import characterize_sequential, constraint_checks, reachable_states
from .resim import resimulate_sequential_arc
from .stimulus import Roles, SeqBench, roles_of
from .tables import CHECK_TYPES, CONSTRAINT_QUANTITIES, ConstraintTiming, InputPower, SeqCellTiming

__all__ = ["CHECK_TYPES", "CONSTRAINT_QUANTITIES", "ConstraintTiming", "InputPower", "Roles", "SeqBench",
           "SeqCellTiming", "characterize_sequential", "constraint_checks", "reachable_states",
           "resimulate_sequential_arc", "roles_of"]
