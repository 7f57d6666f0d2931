"""The sequential bench: the cell's roles (clock, data, clear, preset, outputs), input waveforms
built from edges at their threshold times, and the deck and commands of one transient.

Inputs are ideal voltage sources with linear ramps, as in the combinational bench (charz.bench):
an edge is placed by the time its ramp crosses the input threshold, its slew is the lower-upper
threshold time. Every transient starts with a clear or preset asserted, so the operating point
ngspice computes at t = 0 has one solution (with both asynchronous pins released a bistable
circuit has three: the two states and the metastable point between them).
"""
import math
import re
from dataclasses import dataclass

from ...functional import header
from ..bench import dut_lines, ramp_s


# rounding slack when an edge starts exactly where the last one ends (a triangular pulse)
OVERLAP_NS = 1e-9


def ramp_ns(slew_ns, th):
    """Full 0-100 % duration (ns) of a linear ramp whose lower-upper threshold time is slew_ns."""
    return ramp_s(slew_ns, th) * 1e9


def _async_pin(expr, what, cell):
    """`!PIN` -> (PIN, 0) (asserted low), `PIN` -> (PIN, 1); None -> None."""
    if not expr:
        return None
    m = re.fullmatch(r"\s*(!?)\s*([A-Za-z_]\w*)\s*", expr)
    if not m or m.group(2) not in cell.inputs:
        raise ValueError(f"{cell.name}: ff {what} {expr!r} is not an input pin or its negation")
    return m.group(2), 0 if m.group(1) else 1


@dataclass
class Roles:
    """What each pin of a sequential cell does, from its ff group (cells.yaml)."""
    clock: str
    data: str
    clear: tuple        # (pin, asserted level) or None
    preset: tuple       # (pin, asserted level) or None
    q: str              # the output that is the state (ff state[0])
    qn: str             # the output that is its complement (state[1]), or None
    both: int           # Q while clear and preset are both asserted (clear_preset_var1 L -> 0, H -> 1)

    @property
    def async_pins(self):
        return [p for p, _ in (x for x in (self.clear, self.preset) if x)]

    def asserted(self, pin):
        return next(lvl for p, lvl in (self.clear, self.preset) if p == pin)

    def forcing(self, q):
        """(pin, asserted level) of the asynchronous input that forces Q = q."""
        return self.clear if q == 0 else self.preset

    def forced(self, pin):
        """The Q value the asynchronous `pin` forces."""
        return 0 if self.clear and pin == self.clear[0] else 1

    @property
    def winner(self):
        """(pin, asserted level) of the asynchronous input that wins when both are asserted."""
        return self.clear if self.both == 0 else self.preset

    @property
    def loser(self):
        return self.preset if self.both == 0 else self.clear

    def released(self):
        """{pin: released level} of the asynchronous inputs."""
        return {p: 1 - lvl for p, lvl in (self.clear, self.preset)}


def roles_of(cell):
    """The Roles of a sequential cell; raises (naming the cell) for forms the bench does not drive:
    a clock that is not a plain input (negative edge), next_state not a plain input, outputs that
    are not the state variables, a cell without both a clear and a preset (every transient starts
    from a state one of them forces)."""
    ff = cell.ff
    state = list(ff.get("state") or [])
    if ff.get("clocked_on") not in cell.inputs:
        raise ValueError(f"{cell.name}: ff clocked_on {ff.get('clocked_on')!r}: the bench drives a positive-edge "
                         f"clock that is an input pin")
    if ff.get("next_state") not in cell.inputs:
        raise ValueError(f"{cell.name}: ff next_state {ff.get('next_state')!r}: the bench drives a plain data pin")
    clear, preset = _async_pin(ff.get("clear"), "clear", cell), _async_pin(ff.get("preset"), "preset", cell)
    if not (clear and preset):
        raise ValueError(f"{cell.name}: the sequential bench starts every transient from a state forced by the clear "
                         f"or the preset; a cell without both is not characterized yet")
    by_var = {v: o for o, v in cell.outputs.items()}
    if len(state) != 2 or state[0] not in by_var:
        raise ValueError(f"{cell.name}: ff state {state}: outputs {cell.outputs} must name the state variables")
    both = {"L": 0, "H": 1}.get(ff.get("clear_preset_var1"))
    if both is None or ff.get("clear_preset_var2") not in ("L", "H") or \
            {"L": 0, "H": 1}[ff["clear_preset_var2"]] != 1 - both:
        raise ValueError(f"{cell.name}: ff clear_preset_var1/2 {ff.get('clear_preset_var1')}/"
                         f"{ff.get('clear_preset_var2')}: the bench measures a cell in which one of clear and "
                         f"preset wins (L/H or H/L)")
    return Roles(ff["clocked_on"], ff["next_state"], clear, preset, by_var[state[0]], by_var.get(state[1]), both)


class Stimulus:
    """Every input's waveform in one transient: an initial level and edges (times in ns)."""

    def __init__(self, th, levels):
        self.th = th
        self.level0 = dict(levels)
        self.edges = {p: [] for p in levels}       # pin -> [(start, end, level)]

    def at_threshold(self, start, ramp, rising):
        """Time a ramp starting at `start` crosses the input threshold."""
        frac = self.th["input_threshold_pct"] / 100
        return start + ramp * (frac if rising else 1 - frac)

    def edge(self, pin, t_cross, slew_ns, level):
        """Move `pin` to `level` with a ramp of slew_ns crossing the input threshold at t_cross;
        returns (start, end) of the ramp. Raises if it overlaps the pin's previous edge or does not
        change the level."""
        ramp = ramp_ns(slew_ns, self.th)
        rising = level == 1
        start = t_cross - (self.at_threshold(0.0, ramp, rising))
        prev = self.edges[pin][-1] if self.edges[pin] else None
        now = prev[2] if prev else self.level0[pin]
        if now == level:
            raise ValueError(f"stimulus: {pin} is already {level} at {t_cross:.4f} ns")
        if start < -OVERLAP_NS or (prev and start < prev[1] - OVERLAP_NS):
            raise ValueError(f"stimulus: {pin} edge at {t_cross:.4f} ns overlaps its previous edge or t = 0")
        start = max(start, prev[1] if prev else 0.0)
        self.edges[pin].append((start, start + ramp, level))
        return start, start + ramp

    def edge_from(self, pin, start, slew_ns, level):
        """An edge whose ramp starts at `start`; returns (start, threshold time, end)."""
        ramp = ramp_ns(slew_ns, self.th)
        t_cross = start + self.at_threshold(0.0, ramp, level == 1)
        self.edge(pin, t_cross, slew_ns, level)
        return start, t_cross, start + ramp

    def level(self, pin):
        return self.edges[pin][-1][2] if self.edges[pin] else self.level0[pin]

    @property
    def last_end(self):
        return max((e[1] for es in self.edges.values() for e in es), default=0.0)

    def pwl(self, pin, vdd):
        """PWL points (s, V) of one pin."""
        lvl = self.level0[pin]
        pts = [0.0, vdd * lvl]
        for start, end, level in self.edges[pin]:
            pts += [start * 1e-9, vdd * lvl, end * 1e-9, vdd * level]
            lvl = level
        if pts[-2] < 1e-9:
            pts += [1e-9 + pts[-2], vdd * lvl]
        return pts


def _vector(points):
    return f"[ {' '.join(f'{x:.9e}' for x in points)} ]"


class SeqBench:
    """The deck of a sequential cell (netlist, sources, loads; no .control: a Session drives it) and
    the commands of one transient with its measurements, each echoed as `DOROW name value`."""

    def __init__(self, cell, netlist, corner, plan):
        self.cell, self.corner, self.plan = cell, corner, plan
        self.th = plan["thresholds"]
        self.sq = plan["sequential"]
        self.roles = roles_of(cell)
        self.head, self.vdd = header(corner, f"sequential characterization of {cell.name}")
        self.dut = dut_lines(cell, netlist, self.head, self.vdd)

    def deck(self):
        return "\n".join(self.dut + [".end"]) + "\n"

    def stimulus(self, levels):
        return Stimulus(self.th, levels)

    def volts(self, pct):
        return self.vdd * pct / 100

    # -- measurements: (name, meas text) ------------------------------------------------
    @staticmethod
    def cross(name, node, volts, rising, after_ns):
        """Time (s) `node` first crosses volts the given way after after_ns."""
        return name, f"WHEN v({node})={volts:.6g} {'RISE' if rising else 'FALL'}=1 TD={after_ns * 1e-9:.9e}"

    @staticmethod
    def find(name, node, at_ns):
        return name, f"FIND v({node}) AT={at_ns * 1e-9:.9e}"

    @staticmethod
    def integ(name, expr, from_ns, to_ns):
        return name, f"INTEG {expr} FROM={from_ns * 1e-9:.9e} TO={to_ns * 1e-9:.9e}"

    @staticmethod
    def extreme(name, node, kind, from_ns, to_ns):
        return name, f"{kind} v({node}) FROM={from_ns * 1e-9:.9e} TO={to_ns * 1e-9:.9e}"

    def commands(self, stim, load_pf, stop_ns, step_ns, meas):
        """The alter, tran and meas commands of one transient."""
        out = [f"alter @V{p}[pwl] = {_vector(stim.pwl(p, self.vdd))}" for p in self.cell.inputs]
        out += [f"alter Cl_{p} = {load_pf * 1e-12:.6e}" for p in self.cell.outputs]
        out.append(f"tran {step_ns * 1e-9:.4e} {stop_ns * 1e-9:.9e} 0 {step_ns * 1e-9:.4e}")
        for name, text in meas:
            out += [f"meas tran {name} {text}", f"echo DOROW {name} $&{name}"]
        # each tran keeps its vectors in a new plot: dropped, or a session of a thousand transients
        # slows down as it grows
        return out + ["destroy all"]

    def run(self, session, stim, load_pf, stop_ns, step_ns, meas):
        """One transient in the session: {name: value} (s, V, C; nan where not measured)."""
        got = session.measure(self.commands(stim, load_pf, stop_ns, step_ns, meas))
        return {name: got.get(name, math.nan) for name, _ in meas}
