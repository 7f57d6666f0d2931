"""NLDM characterization from the extracted netlist (R7: one ngspice process per cell per corner).

One deck per cell and corner loads the models once; its .control block first runs an
operating point per valid input state at two gmin values (leakage, extrapolated to gmin = 0), then for every input event and every grid
point (input slew x output load) re-writes the input PWL sources and the load capacitors with
`alter` and runs one transient in which the event's pin rises and later falls (its complement
the opposite way, same ramp, same time), so both output edges of every arc come from the same
run. Grid, thresholds and stimulus timing come from dorow/charz_plan.yaml.

One module per kind of work:
  events   the input events the benches apply (valid states, complementary pairs, senses)
  bench    the ngspice deck: stimulus waveforms and the named measurements
  tables   one transient's measurements -> figures; the Liberty groups they fill
  measure  characterize(): one ngspice run per cell and corner
  leakage  leakage per state free of ngspice's gmin floor
  limits   each pin's max_transition / max_capacitance from the corner's own tables
  resim    one arc re-simulated between table points (R9)
  sequential  flip-flops (kind seq): their own session, benches and Liberty groups; characterize()
             and resimulate_arc() hand a sequential cell to it
"""
from .bench import Bench
from .events import SENSES, Arc, Event, arcs_of, events_of, flip
from .leakage import extrapolated, leakage_agrees, leakage_at
from .limits import pin_limits
from .measure import characterize
from .resim import resim_agrees, resimulate_arc, resimulation_point, table_value
from .tables import (DELAY_QUANTITIES, ENERGY_QUANTITIES, QUANTITIES, ArcTiming, CellTiming,
                     PowerGroup, event_figures, interpolate)

__all__ = ["Arc", "ArcTiming", "Bench", "CellTiming", "DELAY_QUANTITIES", "ENERGY_QUANTITIES", "Event",
           "PowerGroup", "QUANTITIES", "SENSES", "arcs_of", "characterize", "event_figures", "events_of",
           "extrapolated", "flip", "interpolate", "leakage_agrees", "leakage_at", "pin_limits", "resim_agrees",
           "resimulate_arc", "resimulation_point", "table_value"]
