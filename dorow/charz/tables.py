"""One transient's measurements -> figures, and the Liberty groups they fill.

Timing groups: one per (related pin, output, sense) where the arc has that sense in every held
state of the other inputs (no `when`; each table entry the worst over those states), else one per
(related pin, output, sense, state) with that state as `when` / `sdf_cond`. Internal power: one
group per timing group (related pin, output, when), the mean over its states. Energy convention (plan `method_notes`): the VPWR energy
of a window, shared equally by the outputs that switch in it, minus half the output load's
C * VDD^2 per output; it is negative where the load is charged through a pass device by an
input's driver rather than from VPWR.
"""
import math
from dataclasses import dataclass, field

DELAY_QUANTITIES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
ENERGY_QUANTITIES = ("rise_energy", "fall_energy")
QUANTITIES = DELAY_QUANTITIES + ENERGY_QUANTITIES


@dataclass
class ArcTiming:
    """One Liberty timing group (related_pin -> pin, one sense); tables [slew][load] in ns."""
    related_pin: str
    pin: str
    sense: str
    index_1: list         # input transition, ns
    index_2: list         # output load, pF
    tables: dict = field(default_factory=dict)   # DELAY_QUANTITIES -> 2-D list
    vectors: list = field(default_factory=list)  # the sensitizing states (held inputs) of this group
    timing_type: str = "combinational"
    when: str = None      # Liberty `when` (None: the arc holds in every state of the other inputs)
    sdf_cond: str = None  # the same state as an SDF / Verilog condition


@dataclass
class PowerGroup:
    """One Liberty internal_power group (related_pin -> pin); tables [slew][load] in pJ."""
    related_pin: str
    pin: str
    index_1: list
    index_2: list
    tables: dict = field(default_factory=dict)   # ENERGY_QUANTITIES -> 2-D list
    vectors: list = field(default_factory=list)
    when: str = None
    sdf_cond: str = None


@dataclass
class CellTiming:
    cell: str
    corner: str
    vdd: float
    temperature: float
    functions: dict                                   # output -> Liberty function
    inputs: list
    pin_capacitance: dict = field(default_factory=dict)   # input -> (rise_pF, fall_pF)
    leakage: list = field(default_factory=list)           # (when, nW) per valid state
    arcs: list = field(default_factory=list)              # ArcTiming (timing groups)
    power: list = field(default_factory=list)             # PowerGroup (internal_power groups)
    wall_seconds: float = 0.0
    width_um: float = None

    @property
    def cell_leakage_nw(self):
        return sum(v for _, v in self.leakage) / len(self.leakage) if self.leakage else 0.0

    def arc(self, related_pin, pin, sense=None, when=None):
        """The timing group related_pin -> pin (of `sense` and `when`; needed where the pin has
        several)."""
        found = [a for a in self.arcs if a.related_pin == related_pin and a.pin == pin
                 and (sense is None or a.sense == sense) and (when is None or a.when == when)]
        if len(found) != 1:
            raise KeyError((related_pin, pin, sense, when, [(a.sense, a.when) for a in found]))
        return found[0]

    def power_group(self, related_pin, pin, when=None):
        found = [g for g in self.power if g.related_pin == related_pin and g.pin == pin
                 and (when is None or g.when == when)]
        if len(found) != 1:
            raise KeyError((related_pin, pin, when, [g.when for g in found]))
        return found[0]


def event_figures(raw, tag, event, vdd, load_pf, plan, where):
    """The measurements of one transient of `event` (Bench.transient keys) -> figures:

    {"arcs": {(pin, out): {cell_rise, cell_fall, rise_transition, fall_transition}} (ns),
     "energy": {out: {rise_energy, fall_energy}} (pJ),
     "capacitance": {pin: (rise_pF, fall_pF)}}: the charge pin's source delivers over the
    window of each of its edges, over VDD. Raises if an output has not settled at a window's end.
    """
    tol = plan["stimulus"]["settled_fraction"] * vdd
    half_cv2 = 0.5 * load_pf * vdd * vdd            # pF V^2 = pJ
    outs = list(event.senses)
    arcs = {(pin, out): {} for pin, out in event.arcs}
    energy = {out: {} for out in outs}
    caps = {pin: {} for pin in event.pins}
    for n in (0, 1):
        for out in outs:
            edge = event.output_edge(out, n)
            rail = vdd if edge == "rise" else 0.0
            v = raw.get((tag, "settled", out, n), math.nan)
            if not abs(v - rail) <= tol:
                raise RuntimeError(f"{where}: output {out} {edge} not settled at the window's end "
                                   f"({v:.3f} V vs rail {rail} V): lengthen stimulus.settle_* in the plan")
            tran = raw.get((tag, "transition", out, n), math.nan) * 1e9
            for pin in (p for p, o in event.arcs if o == out):
                arcs[(pin, out)][f"cell_{edge}"] = raw.get((tag, "delay", pin, out, n), math.nan) * 1e9
                arcs[(pin, out)][f"{edge}_transition"] = tran
            # VPWR energy of the window = VDD * charge delivered (i(vvpwr) < 0 while delivering)
            e_window = -raw.get((tag, "vpwr_charge", n), math.nan) * vdd * 1e12
            energy[out][f"{edge}_energy"] = e_window / len(outs) - half_cv2
        for pin in event.pins:
            q = raw.get((tag, "input_charge", pin, n), math.nan)
            caps[pin][event.input_edge(pin, n)] = abs(q) / vdd * 1e12
    return {"arcs": arcs, "energy": energy,
            "capacitance": {p: (c["rise"], c["fall"]) for p, c in caps.items()}}


def interpolate(index_1, index_2, table, x, y):
    """Bilinear interpolation (linear extrapolation outside the grid), as STA tools do."""
    def bracket(index, v):
        k = max(0, min(len(index) - 2, next((n for n in range(len(index) - 1) if v <= index[n + 1]), len(index) - 2)))
        return k, (v - index[k]) / (index[k + 1] - index[k])
    i, fx = bracket(index_1, x)
    j, fy = bracket(index_2, y)
    t = table
    return ((1 - fx) * (1 - fy) * t[i][j] + fx * (1 - fy) * t[i + 1][j]
            + (1 - fx) * fy * t[i][j + 1] + fx * fy * t[i + 1][j + 1])
