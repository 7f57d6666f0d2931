"""R11.2: every Liberty entry type of every sequential cell against our own ngspice bench.

For each sequential cell of the cell table (kind seq, its `ff` row), each template and each CI
corner, one job simulates the cell's Magic-extracted netlist (<lib_dir>/spice/<cell>.pex.spice)
in a few batch rounds of one single-threaded ngspice process each, and compares with the cell's
Liberty (<lib_dir>/dorow_<template>__<corner>.lib):

  delay groups (rising_edge / falling_edge, clear, preset): cell_rise, cell_fall, rise_transition,
      fall_transition at one point between table indices, the worst over the group's states;
  internal_power of the outputs (each related pin) and of the inputs (no output change): rise_power,
      fall_power at the same point, the mean over the group's states (each state once);
  rise_capacitance, fall_capacitance, capacitance of every input: the worst over the walk's edges;
  leakage_power per `when` state (every reachable state of inputs and stored value, the op started
      from the state the transient left) and cell_leakage_power (their mean), gmin-independent;
  setup / hold (each data pin, rise_constraint and fall_constraint), recovery / removal (each
      asynchronous pin's release edge), min_pulse_width (clock high and low, each asynchronous pin
      active): by this module's own bisection at a point between the constraint indices;
  max_transition and max_capacitance by the limits rule (dorow/charz_plan.yaml `limits`).

The cell's behaviour comes from its `ff` row alone (clocked_on, next_state, clear, preset,
clear_preset_var1/2; outputs name the state variables), never from its name; the Liberty's own
groups say which entries exist, and every edge or constraint the bench sees must have a group.

Nothing here comes from the characterizer (dorow/charz): the stimulus (a walk over the state
graph of the ff row, probe copies for the constraints), the decks, the bisection and its failure
criterion, and every measurement (crossings, transitions and charges in Python on ngspice's raw
waveforms, dorow/bench/common.py) are this module's own. Definitions (plan `sequential_entries`):

  energy of a step: VDD x the charge VPWR delivers over the step's window; shared equally by the
      outputs that switch in it, minus 1/2 C VDD^2 of each one's load (output internal_power);
      the whole figure where no output switches (input-pin internal_power, from a walk of its own:
      each measured pulse of a pin after one unmeasured pulse in the same state);
  constraint failure (the kit's criterion): the clock-to-output delay pushed out by more than
      push_out_fraction against the same copy far from the constraint, or the wrong value stored;
      removal: the clock edge loads the data input while the asynchronous pin is asserted (the
      output leaves its forced value); min_pulse_width of an asynchronous pin: the forced value not
      kept after release, or its delay pushed out. A constraint is the smallest passing offset
      (50 % to 50 %) the bisection brackets, after a count of steps.
"""
import itertools
import math
import time
from collections import deque
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from .. import cells as cell_table
from ..functional import evaluate, header, parse_function, state_text
from ..functional import load_plan as load_charz_plan
from ..paths import CI_CORNERS
from . import common, entries
from .entries import agrees, dedupe, fmt, index_equal, liberty_path, limit_agrees, when_holds, with_floor

TIMING = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
POWER = ("rise_power", "fall_power")
CAPS = ("rise_capacitance", "fall_capacitance", "capacitance")
LEAKAGE = ("leakage_power", "cell_leakage_power")
CONSTRAINTS = ("setup", "hold", "recovery", "removal", "min_pulse_width")
LIMITS = ("max_transition", "max_capacitance")
ENTRY_TYPES = TIMING + POWER + CAPS + LEAKAGE + CONSTRAINTS + LIMITS
# the tolerance of each entry type (bench_plan.yaml sequential_entries.tolerance)
TOLERANCE_OF = {**{q: "delay" for q in ("cell_rise", "cell_fall")},
                **{q: "transition" for q in ("rise_transition", "fall_transition")},
                **{q: "power" for q in POWER}, **{q: "capacitance" for q in CAPS},
                **{q: "leakage" for q in LEAKAGE}, **{q: q for q in CONSTRAINTS},
                **{q: "limits" for q in LIMITS}}
UNIT = {"delay": "ns", "transition": "ns", "power": "pJ", "capacitance": "pF", "leakage": "nW",
        **{q: "ns" for q in CONSTRAINTS}, "max_transition": "ns", "max_capacitance": "pF"}
DELAY_TYPES = ("rising_edge", "falling_edge", "clear", "preset")


def plan_section(plan):
    return plan["sequential_entries"]


def sequential_cells(path=None):
    return [c for c in (cell_table.load(path) if path else cell_table.load()) if c.is_sequential]


def report_name(cell_name):
    return f"{cell_name}_vs_liberty.md"


def jobs(templates, corners=CI_CORNERS, cells=None):
    """Every (cell name, template, corner) the check runs: each sequential cell of the table."""
    return [(c.name, t, k) for c in (cells if cells is not None else sequential_cells())
            for t in templates for k in corners]


# ---- the ff row as a state machine ----------------------------------------------------------

def _vars(tree):
    """Variable names of a parsed function."""
    if isinstance(tree, tuple):
        if tree and tree[0] == "var":
            return {tree[1]}
        return set().union(*(_vars(t) for t in tree[1:])) if len(tree) > 1 else set()
    if isinstance(tree, list):
        return set().union(*(_vars(t) for t in tree)) if tree else set()
    return set()


class Model:
    """The behaviour of a sequential cell from its cell-table row: inputs, the ff group (state
    variables, clocked_on, next_state, clear, preset, clear_preset_var1/2) and the outputs'
    functions of the state variables. A state is (input bits in cell.inputs order, IQ, IQ_N)."""

    def __init__(self, cell):
        ff = cell.ff
        self.cell = cell
        self.inputs = list(cell.inputs)
        self.iq, self.iqn = ff["state"]
        self.clock_tree = parse_function(ff["clocked_on"])
        self.next_tree = parse_function(ff["next_state"])
        self.clear_tree = parse_function(ff["clear"]) if ff.get("clear") else None
        self.preset_tree = parse_function(ff["preset"]) if ff.get("preset") else None
        both = {"L": 0, "H": 1}
        self.both = (both.get(ff.get("clear_preset_var1")), both.get(ff.get("clear_preset_var2")))
        if self.clear_tree and self.preset_tree and None in self.both:
            raise ValueError(f"cell {cell.name}: clear_preset_var1/2 must be L or H (the bench models no other)")
        self.out_trees = {o: parse_function(f) for o, f in cell.outputs.items()}
        self.clock_pins = sorted(self._pins_of(self.clock_tree))
        if len(self.clock_pins) != 1:
            raise ValueError(f"cell {cell.name}: clocked_on {ff['clocked_on']!r} must name one input")
        self.clock = self.clock_pins[0]
        self.clock_active = next(v for v in (1, 0) if evaluate(self.clock_tree, {self.clock: v}))
        self.async_pins = sorted(self._pins_of(self.clear_tree) | self._pins_of(self.preset_tree))
        self.data_pins = sorted(self._pins_of(self.next_tree))
        self.inactive = {}
        self.forces = {}     # async pin -> IQ it forces alone (others inactive)
        for p in self.async_pins:
            for v in (0, 1):
                st = {**{q: self._inactive_guess(q) for q in self.async_pins}, p: v}
                c, pr = self._async(st)
                if c or pr:
                    self.inactive[p], self.forces[p] = 1 - v, (0 if c else 1)
        for p in self.async_pins:
            if p not in self.inactive:
                raise ValueError(f"cell {cell.name}: asynchronous pin {p} forces nothing alone")

    def _pins_of(self, tree):
        return _vars(tree) & set(self.inputs) if tree is not None else set()

    def _inactive_guess(self, pin):
        """pin's value in the first assignment of the async pins that forces nothing."""
        for bits in itertools.product((1, 0), repeat=len(self.async_pins)):
            st = dict(zip(self.async_pins, bits))
            if not any(self._async(st)):
                return st[pin]
        raise ValueError(f"cell {self.cell.name}: the asynchronous pins force a value in every state")

    def _async(self, pins):
        c = bool(evaluate(self.clear_tree, pins)) if self.clear_tree else False
        p = bool(evaluate(self.preset_tree, pins)) if self.preset_tree else False
        return c, p

    def active(self, pin):
        return 1 - self.inactive[pin]

    def pins(self, state):
        bits, _, _ = state
        return dict(zip(self.inputs, bits))

    def values(self, state):
        """Every pin and output of a state: {pin: bit, output: bit}."""
        bits, iq, iqn = state
        d = dict(zip(self.inputs, bits))
        d.update({o: evaluate(t, {self.iq: iq, self.iqn: iqn}) for o, t in self.out_trees.items()})
        return d

    def outputs(self, state):
        _, iq, iqn = state
        return {o: evaluate(t, {self.iq: iq, self.iqn: iqn}) for o, t in self.out_trees.items()}

    def settle(self, pins, iq, iqn):
        c, p = self._async(pins)
        if c and p:
            return self.both
        if c:
            return 0, 1
        if p:
            return 1, 0
        return iq, iqn

    def toggle(self, state, pin):
        """The state after `pin` flips."""
        bits, iq, iqn = state
        before = dict(zip(self.inputs, bits))
        after = {**before, pin: 1 - before[pin]}
        c, p = self._async(after)
        if not (c or p) and pin == self.clock and after[pin] == self.clock_active:
            iq = evaluate(self.next_tree, before)
            iqn = 1 - iq
        elif not (c or p) and (iq, iqn) == self.both and iq == iqn:
            iqn = 1 - iq
        iq, iqn = self.settle(after, iq, iqn)
        return tuple(after[i] for i in self.inputs), iq, iqn

    def initial(self, forced_by=None):
        """A state with every asynchronous pin inactive but `forced_by` (default the first pin
        that forces 0), clock inactive, data 0: its operating point is unique (async forced)."""
        forced_by = forced_by or next(p for p in self.async_pins if self.forces[p] == 0)
        pins = {i: 0 for i in self.inputs}
        pins.update({p: self.inactive[p] for p in self.async_pins})
        pins[self.clock] = 1 - self.clock_active
        pins[forced_by] = self.active(forced_by)
        iq, iqn = self.settle(pins, 0, 1)
        return tuple(pins[i] for i in self.inputs), iq, iqn

    def reachable(self, start=None):
        start = start or self.initial()
        seen, todo = {start}, deque([start])
        while todo:
            s = todo.popleft()
            for p in self.inputs:
                n = self.toggle(s, p)
                if n not in seen:
                    seen.add(n)
                    todo.append(n)
        return sorted(seen)

    def path(self, start, goal_test):
        """Shortest list of pins to toggle from start to a state passing goal_test."""
        prev, todo = {start: None}, deque([start])
        while todo:
            s = todo.popleft()
            if goal_test(s):
                out = []
                while prev[s] is not None:
                    s0, p = prev[s]
                    out.append(p)
                    s = s0
                return out[::-1]
            for p in self.inputs:
                n = self.toggle(s, p)
                if n not in prev:
                    prev[n] = (s, p)
                    todo.append(n)
        raise ValueError(f"cell {self.cell.name}: no state reachable that the bench needs")


# ---- copies, PWL sources and the deck ---------------------------------------------------------

@dataclass
class Copy:
    """One cell under test in a transient: its own VPWR source, one PWL source per input pin
    (init level at t = 0, then ramps starting at the edges' times), a load on each output."""
    tag: str
    init: dict              # pin -> 0/1 at t = 0
    edges: list             # (t_start s, pin, level)
    ramps: dict             # pin -> full 0-100 % ramp (s)
    loads: dict             # output -> pF

    def pwl(self, pin, vdd):
        level = self.init[pin]
        pts = [(0.0, vdd * level)]
        for t, p, v in sorted(e for e in self.edges if e[1] == pin):
            if v == level:
                continue
            if t < pts[-1][0] - 1e-15:
                raise ValueError(f"copy {self.tag}: edges of {pin} overlap at {t:.4e} s")
            if t > pts[-1][0] + 1e-15:
                pts.append((t, vdd * level))
            pts.append((t + self.ramps[pin], vdd * v))
            level = v
        return pts

    def node(self, name):
        return f"{self.tag}_{name}"


def transient_text(cell, netlist, copies, head, vdd, gmin, stop, kind):
    lines = [head.replace("* dorow", f"* dorow sequential entries, transient {kind}:", 1),
             f".option gmin={gmin:g}", f'.include "{netlist.path}"']
    for c in copies:
        lines.append(f"V{c.tag}_vpwr {c.node('vpwr')} 0 {vdd}")
        for pin in cell.inputs:
            pts = c.pwl(pin, vdd) + [(stop, vdd * _last_level(c, pin))]
            lines.append(f"V{c.tag}_{pin} {c.node(pin)} 0 PWL({' '.join(f'{t:.6e} {v:g}' for t, v in pts)})")
        nodes = {"VPWR": c.node("vpwr"), "VPB": c.node("vpwr"), "VGND": "0", "VNB": "0",
                 **{p: c.node(p) for p in cell.inputs}, **{o: c.node(o) for o in cell.outputs}}
        lines.append(common.instance(c.tag, netlist, nodes))
        lines += [f"C{c.tag}_{o} {c.node(o)} 0 {c.loads[o] * 1e-12:.6e}" for o in cell.outputs]
    return "\n".join(lines + [".end"]) + "\n"


def _last_level(c, pin):
    evs = sorted(e for e in c.edges if e[1] == pin)
    return evs[-1][2] if evs else c.init[pin]


def vectors(cell, copies, currents=True):
    out = []
    for c in copies:
        out += [f"v({c.node(p)})" for p in cell.inputs] + [f"v({c.node(o)})" for o in cell.outputs]
        if currents:
            out += [f"i(v{c.tag}_vpwr)"] + [f"i(v{c.tag}_{p})" for p in cell.inputs]
    return out


@dataclass
class Tran:
    """One transient of a round: its copies, stop time, largest step, and what it writes."""
    kind: str
    copies: list
    stop: float
    step: float
    currents: bool = True
    extra: list = field(default_factory=list)   # more vectors to write (the walk's inner nodes)


def round_deck(cell, netlist, corner, name, trans, ops, plan):
    """One ngspice process: each transient (its own circuit file, sourced) and the operating
    points (`ops`: circuit text, run at gmin and at gmin_check). Returns (deck, {file: text}, vdd)."""
    lk = plan["leakage"]
    head, vdd = header(corner, f"sequential entries of {cell.name}")
    files = {}
    ctrl = [".control", "set num_threads=1"]
    for tr in trans:
        fname = f"{name}_{tr.kind}.cir"
        files[fname] = transient_text(cell, netlist, tr.copies, head, vdd, lk["gmin"], tr.stop, tr.kind)
        ctrl += [f"source {fname}",
                 f"tran {tr.step:.4e} {tr.stop:.6e} 0 {tr.step:.4e}",
                 f"write {name}_{tr.kind}.raw time " + " ".join(vectors(cell, tr.copies, tr.currents) + tr.extra)]
    if ops:
        fname = f"{name}_op.cir"
        files[fname] = ops(head, vdd)
        ctrl += [f"source {fname}", "op", f"write {name}_op.raw",
                 f"option gmin={lk['gmin_check']:g}", "op", f"write {name}_op_check.raw"]
    ctrl += ["echo DOROW done 1", "quit", ".endc"]
    # the control deck's own circuit needs no models: each sourced circuit loads them
    deck = "\n".join([head.splitlines()[0], "Rdummy dummy 0 1k"] + ctrl + [".end"]) + "\n"
    return deck, files, vdd


def run_round(deck, files, run_dir, name, kinds):
    return common.run_files(deck, files, run_dir, name, {k: f"{name}_{k}.raw" for k in kinds})


# ---- the walk: every toggle of every reachable state, one window per step -------------------

@dataclass
class Step:
    k: int
    pin: str
    rising: bool
    before: tuple          # model state
    after: tuple
    t0: float
    t1: float


def walk_pins(model, required):
    """(start state, pins to toggle): from the initial state, every (state, pin) of `required`
    toggled at least once; the shortest detour (breadth first) to the nearest state that still
    has a required toggle, fixed order (inputs order) so the walk is the same every run."""
    state = model.initial()
    todo = set(required)
    pins = []
    while todo:
        route = model.path(state, lambda s: any((s, p) in todo for p in model.inputs))
        for p in route:
            todo.discard((state, p))
            state = model.toggle(state, p)
            pins.append(p)
        p = next(p for p in model.inputs if (state, p) in todo)
        todo.discard((state, p))
        state = model.toggle(state, p)
        pins.append(p)
    return model.initial(), pins


def power_walk_pins(model):
    """The input-power walk: from the initial state, for each input and each pair of states its
    toggle moves between as an input-power edge both ways (input_power_state, no output change),
    the shortest route to the first, one unmeasured pulse of the pin there (toggled and back: the
    pin runs, as in operation), then the measured pulse. (pins to toggle, indices of the measured
    toggles)."""
    state = model.initial()
    pins, measured, done = [], [], set()
    for p in model.inputs:
        for s in model.reachable():
            s2 = model.toggle(s, p)
            if (s, p) in done or model.toggle(s2, p) != s or model.outputs(s2) != model.outputs(s) \
                    or not (input_power_state(model, p, s) and input_power_state(model, p, s2)):
                continue
            done |= {(s, p), (s2, p)}
            pins += model.path(state, lambda x, s=s: x == s) + [p, p, p, p]
            measured += [len(pins) - 2, len(pins) - 1]
            state = s
    return pins, measured


def walk_copy(tag, model, pins, slews_ns, loads, window, lead, plan):
    """A copy walking `pins` from the model's initial state: step k starts at lead + k * window."""
    state = model.initial()
    init = model.pins(state)
    ramps = {p: common.ramp_s(slews_ns[p], plan) for p in model.inputs}
    edges, steps = [], []
    for k, p in enumerate(pins):
        t0 = lead + k * window
        after = model.toggle(state, p)
        edges.append((t0, p, after[0][model.inputs.index(p)]))
        steps.append(Step(k, p, bool(after[0][model.inputs.index(p)]), state, after, t0, t0 + window))
        state = after
    return Copy(tag, init, edges, ramps, dict(loads)), steps


@dataclass
class Edge:
    """One output edge of a step, seen from the toggled pin."""
    pin: str
    pin_rising: bool
    output: str
    out_rising: bool
    before: dict           # every pin and output before the step
    delay_ns: float
    transition_ns: float

    @property
    def positive(self):
        return self.pin_rising == self.out_rising


@dataclass
class StepFigures:
    pin: str
    rising: bool
    before: dict
    switched: dict                                  # output -> rising?
    energy_pj: float                                # VPWR energy of the window
    state: tuple = ()                               # model state before the step
    share_pj: dict = field(default_factory=dict)    # output -> internal energy
    charge_pc: float = 0.0                          # the toggled pin's source charge


def measure_walk(model, copy, steps, raw, vdd, plan, loads, unsettled=None):
    """Edges and step figures of a walk. An output not settled at a window's end raises (the bench
    is wrong), unless `unsettled` is a list: the limits walk, where it means the output's transition
    at the Liberty's limit is far beyond max_transition; then the output is appended and the walk's
    measurement stops there (later steps start from an unsettled state)."""
    t = raw["time"]
    th = plan["thresholds"]
    mid = vdd * th["delay_pct"] / 100
    frac = plan_section(plan)["stimulus"]["settled_fraction"]
    edges, figs = [], []
    for s in steps:
        before, after = model.values(s.before), model.values(s.after)
        switched = {}
        for o in model.cell.outputs:
            v = common.vec(raw, f"v({copy.node(o)})")
            end = common.value_at(t, v, s.t1 - 1e-12)
            if not common.settled(end, vdd * after[o], vdd, frac) and unsettled is not None:
                unsettled.append(o)
                return edges, figs
            if not common.settled(end, vdd * after[o], vdd, frac):
                raise RuntimeError(f"{model.cell.name} {copy.tag}: output {o} at {end:.3f} V at the end of step {s.k} "
                                   f"({s.pin} {'rise' if s.rising else 'fall'} from {state_text(before)}; expected "
                                   f"{vdd * after[o]:.2f} V): the bench window is too short or the wiring is wrong")
            if before[o] != after[o]:
                switched[o] = bool(after[o])
        e = -common.charge(t, common.vec(raw, f"i(v{copy.tag}_vpwr)"), s.t0, s.t1) * vdd * 1e12
        sf = StepFigures(s.pin, s.rising, before, switched, e, s.before)
        sf.charge_pc = -common.charge(t, common.vec(raw, f"i(v{copy.tag}_{s.pin})"), s.t0, s.t1) * 1e12
        t_in = common.crossing(t, common.vec(raw, f"v({copy.node(s.pin)})"), mid, s.rising, s.t0, s.t1)
        for o, rising in switched.items():
            sf.share_pj[o] = e / len(switched) - 0.5 * loads[o] * vdd * vdd
            v = common.vec(raw, f"v({copy.node(o)})")
            t_out = common.crossing(t, v, mid, rising, s.t0, s.t1)
            tran = common.transition(t, v, vdd, rising, s.t0, s.t1, plan)
            edges.append(Edge(s.pin, s.rising, o, rising, before, (t_out - t_in) * 1e9, tran * 1e9))
        figs.append(sf)
    return edges, figs


# ---- leakage: a copy per reachable state, the op started where the walk left it -------------

def inner_nodes(netlist):
    """Nodes of the subcircuit that are not its ports, sorted."""
    ports = {q.lower() for q in netlist.ports}
    return sorted(n for n in common.subckt_nets(netlist) if n.lower() not in ports)


def state_nodes(raw, copy, steps, states, nodes, outputs):
    """{state index: {node: volts}} at the end of the walk's first window ending in each state:
    the copy's outputs and every inner node of its instance (to .nodeset the ops)."""
    t = raw["time"]
    out = {}
    for k, st in enumerate(states):
        s = next((s for s in steps if s.after == st), None)
        if s is None:
            if st != steps[0].before:
                raise RuntimeError(f"the walk never reaches state {k}")
            at = steps[0].t0 - 1e-12
        else:
            at = s.t1 - 1e-12
        d = {f"s{k}_{o}".lower(): common.value_at(t, common.vec(raw, f"v({copy.node(o)})"), at) for o in outputs}
        for n in nodes:
            d[f"xs{k}.{n}".lower()] = common.value_at(t, common.vec(raw, f"v(x{copy.tag}.{n})"), at)
        out[k] = d
    return out


def op_circuit(cell, netlist, model, states, nodesets, gmin):
    """The operating points: a copy per state, its inputs at DC, every node of the copy set
    (.nodeset) where the transient left it."""
    def text(head, vdd):
        lines = [head.replace("* dorow", "* dorow sequential entries, leakage ops:", 1), f".option gmin={gmin:g}",
                 f'.include "{netlist.path}"']
        for k, st in enumerate(states):
            tag = f"s{k}"
            lines.append(f"V{tag}_vpwr {tag}_vpwr 0 {vdd}")
            for p, v in model.pins(st).items():
                lines.append(f"V{tag}_{p} {tag}_{p} 0 {vdd * v}")
            nodes = {"VPWR": f"{tag}_vpwr", "VPB": f"{tag}_vpwr", "VGND": "0", "VNB": "0",
                     **{p: f"{tag}_{p}" for p in cell.inputs}, **{o: f"{tag}_{o}" for o in cell.outputs}}
            lines.append(common.instance(tag, netlist, nodes))
            sets = [f"v({n})={v:.6g}" for n, v in sorted(nodesets[k].items())]
            for i in range(0, len(sets), 8):
                lines.append(".nodeset " + " ".join(sets[i:i + 8]))
        return "\n".join(lines + [".end"]) + "\n"
    return text


# ---- constraints: probe copies, bisection in rounds --------------------------------------------

@dataclass
class Probe:
    """One constraint measurement: kind, constrained pin and its edge, what the bisection varies."""
    kind: str                # setup | hold | recovery | removal | min_pulse_width
    pin: str                 # constrained pin (a data pin, an async pin, the clock)
    edge: str                # rise | fall: the Liberty table it goes to (rise_constraint / fall_constraint)
    label: str
    variant: dict            # what picks the case (the constrained edge's level, the clock level, data)
    lo: float                # ns, the bracket end that must fail
    hi: float                # ns, the bracket end that must pass
    ref: tuple = ()          # the reference copy's key (probe_copy), () for the removal (no delay criterion)
    floor: float = None      # min_pulse_width: the ramp; a pass there is the figure (ramp-limited)
    history: list = field(default_factory=list)
    at_floor: bool = False

    @property
    def key(self):
        return (self.kind, self.pin, self.edge)


def probes(model, cons_plan, ramp_ns):
    """Every constraint the ff row implies, with its bracket from the plan (ns) and its reference:
    ("clock", stored value): the clock edge storing it, nothing else moving near it;
    ("async", pin, clock level): the pin asserted and held."""
    br = cons_plan["bracket_ns"]
    clk = model.clock
    edge_of = lambda v: "rise" if v else "fall"
    # a pulse is at least its ramp (a triangle, 50 % to 50 %): the bracket's lower end is beyond it
    floor = ramp_ns + br["min_pulse_width"][0]
    out = []
    for d in model.data_pins:
        for v in (1, 0):     # the constrained edge of the data pin goes to v
            out.append(Probe("setup", d, edge_of(v), f"setup {d} {edge_of(v)}", {"to": v}, *br["setup"], ("clock", v)))
            out.append(Probe("hold", d, edge_of(v), f"hold {d} {edge_of(v)}", {"to": v}, *br["hold"], ("clock", 1 - v)))
    for a in model.async_pins:
        release = model.inactive[a]
        out.append(Probe("recovery", a, edge_of(release), f"recovery {a}", {}, *br["recovery"],
                         ("clock", 1 - model.forces[a])))
        out.append(Probe("removal", a, edge_of(release), f"removal {a}", {}, *br["removal"], ()))
    for v in (model.clock_active, 1 - model.clock_active):
        # the clock held at v for the pulse: rise_constraint is the high pulse
        for data in (1, 0):
            out.append(Probe("min_pulse_width", clk, edge_of(v), f"min_pulse_width {clk} {'high' if v else 'low'} "
                             f"(stores {data})", {"level": v, "data": data}, floor, br["min_pulse_width"][1],
                             ("clock", data), floor=floor))
    for a in model.async_pins:
        act = model.active(a)
        for c in (0, 1):
            out.append(Probe("min_pulse_width", a, edge_of(act), f"min_pulse_width {a} {'high' if act else 'low'} "
                             f"({clk} {c})", {"clock": c}, floor, br["min_pulse_width"][1], ("async", a, c),
                             floor=floor))
    return out


def _held(model, forced_value=None, forced_by=None):
    """Initial pins: every async pin inactive but the one asserted at t = 0 (forced_by, or the
    first that forces forced_value), clock inactive, data 0. Returns (asserted pin, pins)."""
    a = forced_by or next(p for p in model.async_pins if model.forces[p] == forced_value)
    pins = {i: 0 for i in model.inputs}
    pins.update({p: model.inactive[p] for p in model.async_pins})
    pins[a] = model.active(a)
    pins[model.clock] = 1 - model.clock_active
    return a, pins


def probe_copy(tag, model, pr, x_ns, ramps, loads, timeline):
    """The copy of one probe at offset x_ns (50 % to 50 %), or of the reference `pr` (a key tuple).
    Every copy starts with an async pin asserted (a unique operating point) and releases it at
    timeline["release"]; the tested edge's 50 % point is at timeline["edge"]. Returns (copy,
    watch): watch {"out", "expect", "ref_pin", "ref_rising", "t_ref"; "stay" for the removal}."""
    clk, act = model.clock, model.clock_active
    half = {p: r / 2 for p, r in ramps.items()}
    t_rel, tc = timeline["release"] * 1e-9, timeline["edge"] * 1e-9
    out = next(o for o, f in model.cell.outputs.items() if f == model.iq)

    def clock_edge(t):
        return (t - half[clk], clk, act)

    def clock_store(v):
        a, init = _held(model, forced_value=1 - v)
        init.update({d: v for d in model.data_pins})
        return a, init
    if isinstance(pr, tuple):
        if pr[0] == "clock":
            a, init = clock_store(pr[1])
            edges = [(t_rel, a, model.inactive[a]), clock_edge(tc)]
            watch = {"out": out, "expect": pr[1], "ref_pin": clk, "ref_rising": bool(act), "t_ref": tc}
        else:
            _, pin, c = pr
            other = next(p for p in model.async_pins if model.forces[p] != model.forces[pin])
            _, init = _held(model, forced_by=other)
            init[clk] = c
            init.update({d: 1 - model.forces[pin] for d in model.data_pins})
            edges = [(t_rel, other, model.inactive[other]), (tc - half[pin], pin, model.active(pin))]
            watch = {"out": out, "expect": model.forces[pin], "ref_pin": pin, "ref_rising": bool(model.active(pin)),
                     "t_ref": tc}
        return Copy(tag, init, edges, ramps, dict(loads)), watch
    x = x_ns * 1e-9
    if pr.kind in ("setup", "hold"):
        v = pr.variant["to"]
        # setup: the data pin moves to v x before the edge, the output must take v;
        # hold: the data pin at 1 - v through the edge moves to v x after it, the output must keep 1 - v
        stored = v if pr.kind == "setup" else 1 - v
        a, init = clock_store(stored)
        init[pr.pin] = 1 - v
        t_d = tc - x if pr.kind == "setup" else tc + x
        edges = [(t_rel, a, model.inactive[a]), (t_d - half[pr.pin], pr.pin, v), clock_edge(tc)]
        watch = {"out": out, "expect": stored, "ref_pin": clk, "ref_rising": bool(act), "t_ref": tc}
    elif pr.kind in ("recovery", "removal"):
        a = pr.pin
        forced = model.forces[a]
        _, init = _held(model, forced_by=a)
        init.update({d: 1 - forced for d in model.data_pins})
        t_r = tc - x if pr.kind == "recovery" else tc + x
        edges = [(t_r - half[a], a, model.inactive[a]), clock_edge(tc)]
        watch = ({"out": out, "expect": 1 - forced, "ref_pin": clk, "ref_rising": bool(act), "t_ref": tc}
                 if pr.kind == "recovery" else {"out": out, "expect": forced, "stay": forced, "t_ref": tc})
    elif pr.pin == clk:
        level, data = pr.variant["level"], pr.variant["data"]
        a, init = clock_store(data)
        edges = [(t_rel, a, model.inactive[a])]
        if level == act:       # the active pulse: its leading edge loads, its width lets the slave take it
            edges += [clock_edge(tc), (tc + x - half[clk], clk, 1 - act)]
        else:                  # the inactive pulse: the master must take the data within it
            init[clk] = act
            edges += [(tc - x - half[clk], clk, 1 - act), clock_edge(tc)]
        watch = {"out": out, "expect": data, "ref_pin": clk, "ref_rising": bool(act), "t_ref": tc}
    else:                      # an async pin's active pulse
        a = pr.pin
        forced = model.forces[a]
        other = next(p for p in model.async_pins if model.forces[p] != forced)
        _, init = _held(model, forced_by=other)
        init[clk] = pr.variant["clock"]
        init.update({d: 1 - forced for d in model.data_pins})
        act_a = model.active(a)
        edges = [(t_rel, other, model.inactive[other]), (tc - half[a], a, act_a), (tc + x - half[a], a, 1 - act_a)]
        watch = {"out": out, "expect": forced, "ref_pin": a, "ref_rising": bool(act_a), "t_ref": tc}
    return Copy(tag, init, edges, ramps, dict(loads)), watch


def judge(raw, copy, watch, vdd, plan, stop):
    """(stored value right, delay ns; None where the probe has no delay criterion) of a copy."""
    t = raw["time"]
    mid = vdd * plan["thresholds"]["delay_pct"] / 100
    v = common.vec(raw, f"v({copy.node(watch['out'])})")
    final = common.value_at(t, v, stop - 1e-12)
    frac = plan_section(plan)["stimulus"]["settled_fraction"]
    right = common.settled(final, vdd * watch["expect"], vdd, frac)
    if "stay" in watch:        # removal: the output stays near its forced rail after the clock edge
        after = v[t >= watch["t_ref"] - 1e-10]
        stays = stays_near(after, vdd * watch["stay"], vdd, plan_section(plan)["constraints"]["removal_glitch_fraction"])
        return right and stays, None
    t_in = common.crossing(t, common.vec(raw, f"v({copy.node(watch['ref_pin'])})"), mid, watch["ref_rising"],
                           0.0, stop)
    t_out = common.crossing(t, v, mid, bool(watch["expect"]), watch["t_ref"] - 1e-10, stop)
    return right, (t_out - t_in) * 1e9


# ---- the bench -------------------------------------------------------------------------------

@dataclass
class Figures(entries.BenchFigures):
    """What the bench measured (point: of the walk)."""
    constraint_point: tuple      # (related slew ns, constrained slew ns)
    edges: list                  # Edge
    steps: list                  # StepFigures
    cap: dict                    # pin -> {"rise": pF, "fall": pF}
    cap_edges: dict              # pin -> {"rise": [pF per edge], "fall": [...]}
    leakage: list                # (values, vpwr nW, vpwr nW at gmin_check)
    constraints: list            # Probe (bisected)
    limits: dict                 # {"outputs": {o: {load, worst}}, "inputs": {p: {slew, worst}}}
    netlist: str = ""
    seconds: float = 0.0
    rounds: int = 0
    power_steps: list = field(default_factory=list)   # StepFigures: the input-power walk's measured toggles


def read_lib(liberty, cell_name):
    from ..views.liberty import read_liberty
    libs = read_liberty(liberty)
    if cell_name not in libs["cells"]:
        raise ValueError(f"{liberty}: no cell {cell_name}")
    return libs["cells"][cell_name]


def _indices(lib):
    """(slew index, load index) of the first 2-D delay table, and the constraint index."""
    dl = cons = None
    for pin in lib["pins"].values():
        for g in pin["timing"]:
            for q in TIMING:
                if q in g and g[q]["index_2"] and dl is None:
                    dl = (g[q]["index_1"], g[q]["index_2"])
            for q in ("rise_constraint", "fall_constraint"):
                if q in g and g[q]["index_1"] and cons is None:
                    cons = g[q]["index_1"]
    return dl, cons


def between_point(lib, plan):
    """The plan's points between table indices, from the Liberty's own index values: delay and
    energy tables at the geometric midpoints of the slew and load intervals; constraint tables at
    constraint_log_fraction of the constraint interval (on a log scale; 0.5 the geometric midpoint)."""
    pt = plan_section(plan)["point"]
    (i1, i2), ci = _indices(lib)
    a, b, c = pt["slew_interval"], pt["load_interval"], pt["constraint_interval"]
    f = pt["constraint_log_fraction"]
    return (math.sqrt(i1[a] * i1[a + 1]), math.sqrt(i2[b] * i2[b + 1])), ci[c] * (ci[c + 1] / ci[c]) ** f


def top_indices(lib, pin=None):
    tabs = [g[q] for name, p in lib["pins"].items() if pin is None or name == pin for g in p["timing"]
            for q in TIMING if q in g and g[q]["index_2"]]
    return max(max(t["index_1"]) for t in tabs), max(max(t["index_2"]) for t in tabs)


def simulate(cell, tpl_name, corner, lib_dir, run_dir, plan=None, liberty=None, netlist_path=None,
             point=None, constraint_point=None):
    """Run the bench of one sequential cell at one corner on <lib_dir>/spice/<cell>.pex.spice
    (or netlist_path). The points are read from the Liberty (`liberty`, default the library's)
    unless given (point: (slew ns, load pF); constraint_point: slew ns)."""
    plan = plan or common.load_plan()
    sp = plan_section(plan)
    st = sp["stimulus"]
    t_start = time.perf_counter()
    lib_dir = Path(lib_dir)
    liberty = Path(liberty or liberty_path(lib_dir, tpl_name, corner))
    pex = Path(netlist_path or lib_dir / "spice" / f"{cell.name}.pex.spice")
    if not pex.is_file():
        raise FileNotFoundError(f"bench: {pex} missing (build the library first)")
    netlist = common.Netlist.from_file(pex, cell.name)
    model = Model(cell)
    lib = read_lib(liberty, cell.name) if liberty.is_file() else None
    if point is None or constraint_point is None:
        if lib is None:
            raise FileNotFoundError(f"bench: {liberty} missing and no point given")
        (p, cp) = between_point(lib, plan)
        point = point or p
        constraint_point = constraint_point or cp
    slew, load = point
    name = f"seq_{cell.name}_{corner}"
    run_dir = Path(run_dir)

    # the walk (every toggle of every reachable state; its inner nodes set the leakage ops) and the
    # limits walk (arc toggles) run in the first round, with the first bisection step
    states = model.reachable()
    required = [(s, p) for s in states for p in model.inputs]
    _, pins = walk_pins(model, required)
    outs = list(cell.outputs)
    window = (common.ramp_s(slew, plan) + (st["settle_base_ns"] + st["settle_ns_per_pf"] * load) * 1e-9)
    lead = st["lead_ns"] * 1e-9
    walk, steps = walk_copy("w", model, pins, {p: slew for p in cell.inputs}, {o: load for o in outs}, window, lead, plan)
    step = st["max_step_ns"] * 1e-9
    inner = inner_nodes(netlist)
    trans = [Tran("walk", [walk], lead + len(pins) * window, step, extra=[f"v(xw.{n})" for n in inner])]
    # the input-power walk: each measured pulse after one unmeasured pulse of the pin in its state
    ppins, pmeasured = power_walk_pins(model)
    pwalk, psteps = walk_copy("p", model, ppins, {p: slew for p in cell.inputs}, {o: load for o in outs}, window,
                              lead, plan)
    trans.append(Tran("power", [pwalk], lead + len(ppins) * window, step))
    nodesets = limits = None
    lim = None
    if lib is not None:
        lim = limits_walk(model, lib, plan)
        trans.append(Tran("limits", [lim[0]], lim[2], lim[3]))
    cons = sp["constraints"]
    if cons["bisection_steps"] < 2:     # the leakage ops run in the second round
        raise ValueError(f"{common.PLAN_PATH}: sequential_entries.constraints.bisection_steps must be at least 2")
    cslew = constraint_point
    cramps = {p: common.ramp_s(cslew, plan) for p in cell.inputs}
    cloads = {o: cons["load_pf"] for o in outs}
    prs = probes(model, cons, cramps[model.clock] * 1e9)
    timeline = constraint_timeline(cons, prs)
    c_step = cons["max_step_ns"] * 1e-9

    def cons_tran(kind, xs):
        copies, watches = [], []
        for j, (pr, x) in enumerate(xs):
            c, w = probe_copy(f"c{j}", model, pr, x, cramps, cloads, timeline)
            copies.append(c)
            watches.append(w)
        return Tran(kind, copies, timeline["stop"] * 1e-9, c_step, currents=False), watches

    refs = sorted({pr.ref for pr in prs if pr.ref})
    ref_delay, leak_raws, rounds = {}, None, 0
    push = cons["push_out_fraction"]
    for r in range(cons["bisection_steps"]):
        # one bisection step of every open constraint; the first round also runs the references,
        # the pulse floors, the walk and the limits walk; the second the leakage ops
        xs = [(pr, 0.5 * (pr.lo + pr.hi)) for pr in prs if not pr.at_floor]
        if r == 0:
            xs = [(k, None) for k in refs] + [(pr, pr.floor) for pr in prs if pr.floor is not None] + xs
        tr, ws = cons_tran(f"cons{r}", xs)
        round_trans = (trans if r == 0 else []) + [tr]
        ops = op_circuit(cell, netlist, model, states, nodesets, plan["leakage"]["gmin"]) if r == 1 else None
        kinds = [t.kind for t in round_trans] + (["op", "op_check"] if ops else [])
        deck, files, vdd = round_deck(cell, netlist, corner, f"{name}_r{r}", round_trans, ops, plan)
        raws = run_round(deck, files, run_dir, f"{name}_r{r}", kinds)
        rounds += 1
        if r == 0:
            edges, figs = measure_walk(model, walk, steps, raws["walk"], vdd, plan, {o: load for o in outs})
            pfigs = measure_walk(model, pwalk, psteps, raws["power"], vdd, plan, {o: load for o in outs})[1]
            power_steps = [pfigs[k] for k in pmeasured]
            nodesets = state_nodes(raws["walk"], walk, steps, states, inner, outs)
            limits = measure_limits(model, lib, lim, raws["limits"], vdd, plan) if lim else None
        if ops:
            leak_raws = raws
        results = [judge(raws[tr.kind], c, w, vdd, plan, tr.stop) for c, w in zip(tr.copies, ws)]
        for (pr, _), (ok, d) in zip(xs, results):
            if isinstance(pr, tuple):
                if not ok:
                    raise RuntimeError(f"{cell.name} {corner}: the reference copy {pr} stored the wrong value")
                ref_delay[pr] = d
        for j, ((pr, x), (ok, d)) in enumerate(zip(xs, results)):
            if isinstance(pr, tuple):
                continue
            passed = ok and _not_pushed(d, ref_delay.get(pr.ref), push)
            pr.history.append((x, passed, d))
            if r == 0 and pr.floor is not None and x == pr.floor and not any(q is pr for q, _ in xs[:j]):
                # the floor probe (listed before the midpoint): a pass there is the figure
                pr.at_floor = bool(passed)
                if passed:
                    pr.hi = x
            elif not pr.at_floor:
                if passed:
                    pr.hi = x
                else:
                    pr.lo = x
    br = cons["bracket_ns"]
    for pr in prs:
        oks = [ok for _, ok, _ in pr.history]
        if not pr.at_floor and not any(oks):
            raise RuntimeError(f"{cell.name} {corner}: {pr.label} passes nowhere in its bracket {br[pr.kind]} ns "
                               f"(bench_plan.yaml sequential_entries.constraints.bracket_ns)")
        if not pr.at_floor and all(oks):
            raise RuntimeError(f"{cell.name} {corner}: {pr.label} passes everywhere in its bracket {br[pr.kind]} ns "
                               f"(bench_plan.yaml sequential_entries.constraints.bracket_ns)")

    caps, cap_edges = {}, {}
    for pin in cell.inputs:
        each = {"rise": [], "fall": []}
        for sf in figs:
            if sf.pin == pin:
                each["rise" if sf.rising else "fall"].append(abs(sf.charge_pc) / vdd)    # pC / V = pF
        caps[pin] = {k: max(v) for k, v in each.items()}     # the worst over the walk's edges
        cap_edges[pin] = each
    leak = []
    frac = st["settled_fraction"]
    for k, s in enumerate(states):
        vals = model.values(s)
        row = [vals]
        for op in (leak_raws["op"], leak_raws["op_check"]):
            for o in outs:
                got = float(common.vec(op, f"v(s{k}_{o})")[0])
                if not common.settled(got, vdd * vals[o], vdd, frac):
                    raise RuntimeError(f"{cell.name} {corner}: the op of state {state_text(vals)} left {o} at "
                                       f"{got:.3f} V: the nodesets did not hold the stored value")
            row.append(-vdd * float(common.vec(op, f"i(vs{k}_vpwr)")[0]) * 1e9)
        leak.append(tuple(row))
    return Figures(cell.name, tpl_name, corner, vdd, (slew, load), (cslew, cslew), edges, figs, caps, cap_edges, leak,
                   prs, limits, str(pex), time.perf_counter() - t_start, rounds, power_steps)


def stays_near(volts, rail, vdd, fraction):
    """The removal gate: every sample within fraction * VDD of the forced rail."""
    return bool(np.abs(np.asarray(volts) - rail).max() <= fraction * vdd)


def _not_pushed(delay, ref, fraction):
    """The push-out gate: a delay not more than `fraction` above the reference (nan fails; None:
    a probe without a delay criterion, the removal)."""
    if delay is None:
        return True
    return math.isfinite(delay) and math.isfinite(ref) and delay <= ref * (1 + fraction)


def constraint_timeline(cons, prs):
    """Times (ns) shared by every probe copy: the initial async release, the tested edge, the stop."""
    before = max(max(abs(pr.lo), abs(pr.hi)) for pr in prs)
    release = cons["lead_ns"]
    edge = release + cons["settle_ns"] + before
    return {"release": release, "edge": edge, "stop": edge + before + cons["settle_ns"]}


# ---- limits --------------------------------------------------------------------------------

def limits_walk(model, lib, plan):
    """A walk over every output-changing toggle at (each input at its max_transition, each output
    at its max_capacitance). Returns (copy, steps, stop, step)."""
    st = plan_section(plan)["stimulus"]
    cell = model.cell
    slews = {p: lib["pins"][p].get("max_transition", math.nan) for p in cell.inputs}
    loads = {o: lib["pins"][o].get("max_capacitance", math.nan) for o in cell.outputs}
    bad = [p for p, v in {**slews, **loads}.items() if not math.isfinite(v)]
    if bad:
        raise ValueError(f"Liberty of {cell.name}: pins {bad} carry no max_transition / max_capacitance")
    states = model.reachable()
    required = [(s, p) for s in states for p in model.inputs
                if model.outputs(s) != model.outputs(model.toggle(s, p))]
    _, pins = walk_pins(model, required)
    # the window: the slowest ramp, then long enough for an output whose transition is a few times
    # max_transition to settle; one that has not by then is past the limit (measure_limits)
    t_max = load_charz_plan()["limits"]["output_max_transition_ns"]
    window = (max(common.ramp_s(v, plan) for v in slews.values())
              + (st["settle_base_ns"] + st["limits_settle_transitions"] * t_max) * 1e-9)
    lead = st["lead_ns"] * 1e-9
    copy, steps = walk_copy("l", model, pins, slews, loads, window, lead, plan)
    return copy, steps, lead + len(pins) * window, st["limits_max_step_ns"] * 1e-9


def measure_limits(model, lib, lim, raw, vdd, plan):
    copy, steps, _, _ = lim
    unsettled = []
    edges, _ = measure_walk(model, copy, steps, raw, vdd, plan, copy.loads, unsettled)
    if unsettled:      # a transition longer than the window allows: infinitely past the limit
        edges = [Edge(e.pin, e.pin_rising, e.output, e.out_rising, e.before, e.delay_ns, math.inf) for e in edges]
        edges += [Edge(p, True, unsettled[0], True, {}, math.nan, math.inf) for p in model.cell.inputs]
    out = {"outputs": {}, "inputs": {}, "unsettled": unsettled}
    for o in model.cell.outputs:
        mine = [e.transition_ns for e in edges if e.output == o] + ([math.inf] if unsettled else [])
        out["outputs"][o] = {"load": copy.loads[o], "worst": max(mine) if mine else math.nan}
    for p in model.cell.inputs:
        mine = [e.transition_ns for e in edges if e.pin == p]
        out["inputs"][p] = {"slew": lib["pins"][p]["max_transition"], "worst": max(mine) if mine else math.nan}
    return out


# ---- the comparison --------------------------------------------------------------------------

class Entry(entries.Entry):
    units = UNIT
    tolerance_of = TOLERANCE_OF


def tolerance(plan, kind):
    """{max_relative, max_abs} of an entry type (its floor under the common name max_abs)."""
    return with_floor(plan_section(plan)["tolerance"][TOLERANCE_OF[kind]])


def lookup(table, x, y=None):
    """A Liberty table ({index_1, index_2, values}) read by linear (bilinear) interpolation;
    a scalar table is its value."""
    if table["index_1"] is None:
        return table["values"][0][0]
    i2 = table["index_2"]
    vals = table["values"] if i2 else [[v] for v in table["values"][0]]
    return common.lookup((table["index_1"], i2, vals), x, y)


def timing_suffix(model):
    return "rising" if model.clock_active else "falling"


def compare(fig, cell, liberty, plan=None):
    """Every entry of `cell` in the Liberty file against the bench figures."""
    plan = plan or common.load_plan()
    model = Model(cell)
    lib = read_lib(liberty, cell.name)
    slew, load = fig.point
    cslew = fig.constraint_point[0]
    out = []
    suffix = timing_suffix(model)
    edge_type = f"{suffix}_edge"

    # delay groups: rising_edge (clock), clear / preset (async pins)
    groups = [(pin, j, g) for pin, p in lib["pins"].items() for j, g in enumerate(p["timing"])
              if g["timing_type"] in DELAY_TYPES or (g["timing_type"] is None and any(q in g for q in TIMING))]
    for e in fig.edges:
        sense = "positive_unate" if e.positive else "negative_unate"
        if not any(g["related_pin"] == e.pin and pin == e.output and _sense_ok(g["sense"], e)
                   and _type_ok(g["timing_type"], e, model, edge_type) for pin, _, g in groups):
            out.append(Entry("timing group", f"{e.pin}->{e.output} {sense} from {state_text(e.before)}",
                             math.nan, math.nan, False, "an arc the bench sees has no Liberty group"))
    out = dedupe(out)
    for pin, j, g in groups:
        label = f"{g['related_pin']}->{pin} {g['timing_type']} {g['sense']}" + (f" when {g['when']}" if g["when"] else "")
        for q in TIMING:
            if q not in g:
                continue
            rising = q in ("cell_rise", "rise_transition")
            match = [e for e in fig.edges if e.pin == g["related_pin"] and e.output == pin and e.out_rising == rising
                     and _sense_ok(g["sense"], e) and _type_ok(g["timing_type"], e, model, edge_type)
                     and when_holds(g["when"], e.before)]
            vals = [e.delay_ns if q.startswith("cell_") else e.transition_ns for e in match]
            bench = max(vals) if vals else math.nan        # worst over the group's states
            lv = lookup(g[q], slew, load)
            out.append(Entry(q, label, lv, bench, agrees(lv, bench, tolerance(plan, q)),
                             "" if vals else "no bench edge of this pin, output, type, sense and state",
                             ("timing", pin, j, q), values=vals))

    # internal power: output groups (a related pin) and input-pin groups (no output change)
    for pin, p in lib["pins"].items():
        for j, ip in enumerate(p["internal_power"]):
            rel = ip["related_pin"]
            is_input = pin in cell.inputs
            label = (f"pin {pin}" if is_input else f"{rel}->{pin}") + (f" when {ip['when']}" if ip["when"] else "")
            for q in POWER:
                if q not in ip:
                    continue
                rising = q == "rise_power"
                if is_input:
                    vals = per_state([sf for sf in fig.power_steps if sf.pin == pin and sf.rising == rising
                                      and not sf.switched and input_power_state(model, pin, sf.state)
                                      and when_holds(ip["when"], sf.before)])
                    lv = lookup(ip[q], slew)
                    what = "no bench toggle of this pin without an output change"
                else:
                    vals = per_state([sf for sf in fig.steps if sf.switched.get(pin) is rising
                                      and sf.pin == rel and when_holds(ip["when"], sf.before)],
                                     lambda sf: sf.share_pj[pin])
                    lv = lookup(ip[q], slew, load)
                    what = "no bench event of this pin, output and state"
                bench = sum(vals) / len(vals) if vals else math.nan    # mean over the group's states
                out.append(Entry(q, label, lv, bench, agrees(lv, bench, tolerance(plan, q)),
                                 "" if vals else what, ("power", pin, j, q), values=vals))

    for pin in cell.inputs:
        c = fig.cap[pin]
        pl = lib["pins"].get(pin, {})
        vals = {"rise_capacitance": c["rise"], "fall_capacitance": c["fall"], "capacitance": (c["rise"] + c["fall"]) / 2}
        each = {"rise_capacitance": fig.cap_edges[pin]["rise"], "fall_capacitance": fig.cap_edges[pin]["fall"]}
        for q in CAPS:
            lv = pl.get(q, math.nan)
            out.append(Entry(q, f"pin {pin}", lv, vals[q], agrees(lv, vals[q], tolerance(plan, q)),
                             "worst over the walk's edges", ("pin", pin, q), values=each.get(q, [])))

    lk = plan["leakage"]
    tol = tolerance(plan, "leakage_power")
    for vals, vp, vp2 in fig.leakage:
        gmin_ok = common.within(vp2, vp, lk["gmin_max_relative"])
        matches = [w for w in lib["leakage"] if w is not None and when_holds(w, vals)]
        lv = lib["leakage"][matches[0]] if len(matches) == 1 else math.nan
        note = (f"VPWR and VPB; at gmin {lk['gmin_check']:g} {vp2 * 1e3:.4g} pW" + ("" if gmin_ok else ", NOT gmin-independent")
                + ("" if len(matches) == 1 else f"; {len(matches)} Liberty groups name this state"))
        out.append(Entry("leakage_power", f"when {state_text(vals)}", lv, vp,
                         gmin_ok and len(matches) == 1 and agrees(lv, vp, tol), note,
                         ("leakage", matches[0] if len(matches) == 1 else None)))
    for w in lib["leakage"]:
        if w is not None and not any(when_holds(w, vals) for vals, _, _ in fig.leakage):
            out.append(Entry("leakage_power", f"when {w}", lib["leakage"][w], math.nan, False,
                             "names no reachable state", ("leakage", w)))
    bench_mean = sum(r[1] for r in fig.leakage) / len(fig.leakage)
    out.append(Entry("cell_leakage_power", "mean over the reachable states", lib["cell_leakage_power"], bench_mean,
                     agrees(lib["cell_leakage_power"], bench_mean, tol), "", ("cell",), values=[r[1] for r in fig.leakage]))

    out += compare_constraints(fig, model, lib, plan, cslew, suffix)
    if fig.limits is not None:
        out += compare_limits(fig, model, lib, plan)
    return out


def per_state(steps, energy=lambda sf: sf.energy_pj):
    """Each state once: [the mean energy of the steps that leave that state] (the walk may toggle a
    pin more than once in one state), in the order the states first occur."""
    by = {}
    for sf in steps:
        by.setdefault(sf.state, []).append(energy(sf))
    return [sum(v) / len(v) for v in by.values()]


def input_power_state(model, pin, state):
    """The states an input pin's internal_power averages over (no output changes in them): every
    other asynchronous pin inactive; the clock with the data equal to the stored value (its active
    edge loads what is stored); an asynchronous pin with the stored value the one it forces; a data
    pin in either clock level."""
    pins = model.pins(state)
    _, iq, _ = state
    if any(pins[a] != model.inactive[a] for a in model.async_pins if a != pin):
        return False
    if pin == model.clock:
        return evaluate(model.next_tree, pins) == iq
    if pin in model.async_pins:
        return model.forces[pin] == iq
    return True


def _sense_ok(sense, e):
    return (sense in (None, "non_unate") or (sense == "positive_unate" and e.positive)
            or (sense == "negative_unate" and not e.positive))


def _type_ok(timing_type, e, model, edge_type):
    """A delay group's type against a bench edge: the clock's edge group takes the clock's active
    edge; clear / preset take an async pin's edges that force or release (either way)."""
    if e.pin == model.clock:
        return timing_type == edge_type and e.pin_rising == bool(model.clock_active)
    if e.pin in model.async_pins:
        # the pin's group into an output is `clear` where the value it forces drives that output to 0
        f = model.forces[e.pin]
        forced_out = evaluate(model.out_trees[e.output], {model.iq: f, model.iqn: 1 - f})
        return timing_type == ("clear" if forced_out == 0 else "preset")
    return timing_type in (None, "combinational")


CONSTRAINT_TYPES = {"setup": "setup", "hold": "hold", "recovery": "recovery", "removal": "removal",
                    "min_pulse_width": "min_pulse_width"}


def constraint_value(pr):
    """The bisected constraint (ns): the smallest passing offset found."""
    return pr.hi


def compare_constraints(fig, model, lib, plan, cslew, suffix):
    out = []
    seen = set()
    for pin, p in lib["pins"].items():
        for j, g in enumerate(p["timing"]):
            tt = g["timing_type"] or ""
            kind = next((k for k in CONSTRAINTS if tt == k or tt == f"{k}_{suffix}"), None)
            if kind is None:
                if tt.startswith(("setup", "hold", "recovery", "removal", "non_seq", "skew", "nochange")):
                    out.append(Entry("constraint group", f"{pin} {tt} related {g['related_pin']}", math.nan, math.nan,
                                     False, "a timing check the bench does not model"))
                continue
            for q in ("rise_constraint", "fall_constraint"):
                if q not in g:
                    continue
                edge = q.split("_")[0]
                mine = [pr for pr in fig.constraints if pr.kind == kind and pr.pin == pin and pr.edge == edge]
                if kind != "min_pulse_width" and g["related_pin"] != model.clock:
                    mine = []
                bench = max(constraint_value(pr) for pr in mine) if mine else math.nan   # worst case
                t = g[q]
                lv = lookup(t, cslew, cslew) if t["index_2"] else lookup(t, cslew)
                floor = any(pr.at_floor for pr in mine if constraint_value(pr) == bench)
                note = ("" if mine else "no bench constraint of this pin, type and edge") + (
                    "the ramp time (the pulse passes at the ramp)" if floor else "")
                out.append(Entry(kind, f"{pin} {tt} {q} related {g['related_pin']}", lv, bench,
                                 agrees(lv, bench, tolerance(plan, kind)), note, ("timing", pin, j, q),
                                 values=[constraint_value(pr) for pr in mine]))
                seen.update((pr.kind, pr.pin, pr.edge) for pr in mine)
    for pr in fig.constraints:
        if (pr.kind, pr.pin, pr.edge) not in seen:
            out.append(Entry("constraint group", pr.label, math.nan, constraint_value(pr), False,
                             "a constraint the bench measures has no Liberty table"))
    return dedupe(out)


def compare_limits(fig, model, lib, plan):
    """The limits rule (dorow/charz_plan.yaml limits) as libcheck applies it: each output's
    max_transition = T; the worst transition at (inputs at max_transition, outputs at
    max_capacitance) not above T, reaching T where max_capacitance lies below the top load index;
    an input without arcs at the top slew index; a bound input (below it) is not modelled here."""
    tol = plan_section(plan)["tolerance"]
    match = tol["index_match_relative"]
    t_max = load_charz_plan()["limits"]["output_max_transition_ns"]
    top_slew, _ = top_indices(lib)
    out = []
    for o in model.cell.outputs:
        pl = lib["pins"][o]
        mt, mc = pl.get("max_transition", math.nan), pl.get("max_capacitance", math.nan)
        out.append(Entry("max_transition", f"output {o}", mt, t_max, index_equal(mt, t_max, match),
                         "rule: dorow/charz_plan.yaml limits.output_max_transition_ns", ("pin", o)))
        _, top_load = top_indices(lib, o)
        below, over = mc < top_load * (1 - match), mc > top_load * (1 + match)
        worst = fig.limits["outputs"][o]["worst"]
        if not index_equal(fig.limits["outputs"][o]["load"], mc, match):
            raise ValueError(f"limits of {model.cell.name} {o} simulated at {fig.limits['outputs'][o]['load']:g} pF, "
                             f"the Liberty says {mc:g} pF: simulate at this Liberty's limits")
        out.append(Entry("max_capacitance", f"output {o}", mc, worst,
                         not over and limit_agrees(worst, t_max, below, tol["limits"]),
                         f"worst output transition at it ({'below the top load index: must reach' if below else 'must not exceed'} "
                         f"{t_max:g} ns); top load index {top_load:g} pF", ("pin", o),
                         (worst - t_max) / t_max if math.isfinite(worst) else math.nan, "ns (worst transition)"))
    for p in model.cell.inputs:
        mt = lib["pins"][p].get("max_transition", math.nan)
        rec = fig.limits["inputs"][p]
        if not index_equal(rec["slew"], mt, match):
            raise ValueError(f"limits of {model.cell.name} {p} simulated at {rec['slew']:g} ns, the Liberty says "
                             f"{mt:g} ns: simulate at this Liberty's limits")
        below, over = mt < top_slew * (1 - match), mt > top_slew * (1 + match)
        if math.isnan(rec["worst"]):      # no arc from this input (inf: past the limit)
            out.append(Entry("max_transition", f"input {p}", mt, top_slew, index_equal(mt, top_slew, match),
                             "no arc from this input: the rule gives the top slew index", ("pin", p)))
            continue
        ok = not over and not below and limit_agrees(rec["worst"], t_max, False, tol["limits"])
        out.append(Entry("max_transition", f"input {p}", mt, rec["worst"], ok,
                         ("below the top slew index: a bound input, not modelled by this bench; " if below else "")
                         + f"worst output transition of its arcs at it (must not exceed {t_max:g} ns)", ("pin", p),
                         (rec["worst"] - t_max) / t_max, "ns (worst transition)"))
    return out


def check(cell, tpl_name, corner, lib_dir, run_dir, plan=None):
    """One job: simulate and compare with the library's Liberty."""
    return entries.check_cell(simulate, compare, cell, tpl_name, corner, lib_dir, run_dir, plan or common.load_plan())


# ---- report ---------------------------------------------------------------------------------

def report(cell_name, checks, plan=None):
    """<lib_root>/reports/<cell>_vs_liberty.md: per template and corner every entry with its
    Liberty value, bench value, tolerance and verdict."""
    plan = plan or common.load_plan()
    sp = plan_section(plan)
    mine = [c for c in checks if c.cell == cell_name]
    cons = sp["constraints"]
    lines = [f"# {cell_name}: every Liberty entry type against our own bench (R11.2)", "",
             f"Bench: dorow.bench.seqcheck (plan dorow/bench/bench_plan.yaml `sequential_entries`), ngspice on the "
             f"Magic-extracted netlist, no code shared with the characterizer. Delay and energy tables read at the "
             f"geometric midpoint of input-slew indices {sp['point']['slew_interval']}-{sp['point']['slew_interval'] + 1} "
             f"and load indices {sp['point']['load_interval']}-{sp['point']['load_interval'] + 1}, constraint tables with both "
             f"pins at {sp['point']['constraint_log_fraction']:g} of constraint indices {sp['point']['constraint_interval']}-"
             f"{sp['point']['constraint_interval'] + 1} on a log scale. Delays and transitions: the worst over a group's "
             f"states; energy: the mean; pin capacitance: the worst over the walk's edges; leakage per reachable "
             f"state from VPWR and VPB, gmin-independent. Constraints: {cons['bisection_steps']} bisection steps; failure "
             f"= clock-to-output delay pushed out by more than {cons['push_out_fraction'] * 100:g} % or the wrong value "
             f"stored (removal: the output leaves its forced value); the worst of a table's cases.", ""]
    for c in mine:
        f = c.figures
        lines += [f"## {c.template} {c.corner}", "",
                  f"Point {f.point[0] * 1e3:.2f} ps, {f.point[1] * 1e3:.3f} fF; constraints at {f.constraint_point[0] * 1e3:.2f} ps "
                  f"(both pins); {len(f.steps)} walk steps, {len(f.power_steps)} measured input-power toggles, {len(f.leakage)} states, {f.rounds} ngspice rounds.", "",
                  "| entry | where | Liberty | bench | tolerance | verdict |", "|---|---|---|---|---|---|"]
        for e in c.entries:
            tk = TOLERANCE_OF.get(e.kind)
            tol = ""
            if tk and tk in sp["tolerance"] and tk != "limits":
                t = tolerance(plan, e.kind)
                tol = f"{t['max_relative'] * 100:g} % or {fmt(t.get('max_abs', 0))} {UNIT.get(tk, '')}"
            elif tk == "limits":
                tol = f"{sp['tolerance']['limits']['max_relative'] * 100:g} %"
            unit = UNIT.get(e.kind) or UNIT.get(tk or "", "")
            lines.append(f"| {e.kind} | {e.where} | {fmt(e.liberty)} {unit} | {fmt(e.bench)} {e.bench_unit or unit} | {tol} | "
                         f"{'ok' if e.passed else 'MISS'}{': ' + e.note if e.note else ''} |")
        lines.append("")
    return "\n".join(lines)


def resimulate_limits(fig, cell, netlist_path, run_dir, liberty, plan=None):
    """The limits walk again at the limits of another Liberty (a planted copy whose limits moved):
    a limits dictionary for Figures.limits."""
    plan = plan or common.load_plan()
    model = Model(cell)
    lib = read_lib(liberty, cell.name)
    netlist = common.Netlist.from_file(netlist_path, cell.name)
    lim = limits_walk(model, lib, plan)
    name = f"seqlim_{cell.name}_{fig.corner}"
    deck, files, vdd = round_deck(cell, netlist, fig.corner, name, [Tran("limits", [lim[0]], lim[2], lim[3])], None, plan)
    raws = run_round(deck, files, run_dir, name, ["limits"])
    return measure_limits(model, lib, lim, raws["limits"], vdd, plan)
