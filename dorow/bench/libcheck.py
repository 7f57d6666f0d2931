"""R11.2: every Liberty entry type of every combinational cell against our own ngspice bench.

For each logic cell of the cell table (cells/cells.yaml), each template and each CI corner, one
job (one single-threaded ngspice process) simulates the cell's Magic-extracted netlist
(<lib_dir>/spice/<cell>.pex.spice) and compares with the cell's Liberty:

  cell_rise, cell_fall, rise_transition, fall_transition, rise_power, fall_power
      at one point between table indices (plan `liberty_entries.point`: the geometric midpoint
      of two neighbouring index values of the Liberty's own input-slew and load indices);
  rise_capacitance, fall_capacitance, capacitance
      as the characterization plan (dorow/charz_plan.yaml `nominal`) defines pin capacitance:
      gate inputs at the grid point nearest the nominal point, diffusion inputs (cells.yaml
      `diffusion_inputs`) at exactly the nominal point; `capacitance` is the mean of the two;
  leakage_power per `when` state and cell_leakage_power (the mean over the valid states),
      gmin-independent: operating points at the plan's gmin and again at gmin_check;
  max_transition and max_capacitance
      by the limits rule (dorow/charz_plan.yaml `limits`): a rectangle of (input slew, load) in
      which no output transition exceeds the output max_transition T, each output's max_transition
      T. One transient drives each input pin at its own max_transition (a complementary pin at its
      own, switching with its partner) into each output's max_capacitance. Each output's worst
      transition there, and each input's worst transition over the edges it drives, must not be
      above T by more than the tolerance, and must reach T within it where the limit binds (an
      output's max_capacitance below its top load index; an input's max_transition below the
      largest input-slew index: the rule then lowered it until its arcs reach T). A limit past the
      tables' largest index is a miss (the tables do not describe it). A bound input also says that
      an output it reaches has max_capacitance = C_target = min_capacitance_fraction x C_fast: a
      second transient (every input at the smallest slew index, each output at max_capacitance /
      min_capacitance_fraction) must show such an output's worst transition reaching T.

Nothing here comes from the characterizer (dorow/charz): the events, the stimulus, the deck and
every measurement are this module's own (crossings, transitions and charges in Python on
ngspice's raw waveforms, dorow/bench/common.py).

Stimulus: one transient per point walks the cell through a sequence of states of its
independent inputs, one input per step (a complementary pin driven as the inverse of its
partner with the same ramp), every step one window long. For every event (an input toggled in
a held state of the others that changes an output) the sequence sets the held state, then
raises and lowers the input; those two steps are measured. Energy of a step: VDD x the charge
VPWR delivers over its window, shared equally by the outputs that switch in it, minus 1/2 C VDD^2
of each such output's load (the characterization plan's internal_power convention).
"""
import itertools
import math
import time
from dataclasses import dataclass, field
from pathlib import Path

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
LIMITS = ("max_transition", "max_capacitance")
ENTRY_TYPES = TIMING + POWER + CAPS + LEAKAGE + LIMITS
# the tolerance of each entry type (bench_plan.yaml liberty_entries.tolerance)
TOLERANCE_OF = {**{q: "delay" for q in ("cell_rise", "cell_fall")},
                **{q: "transition" for q in ("rise_transition", "fall_transition")},
                **{q: "power" for q in POWER}, **{q: "capacitance" for q in CAPS},
                **{q: "leakage" for q in LEAKAGE}, **{q: "limits" for q in LIMITS}}
UNIT = {"delay": "ns", "transition": "ns", "power": "pJ", "capacitance": "pF", "leakage": "nW",
        "max_transition": "ns", "max_capacitance": "pF"}


def logic_cells():
    # combinational cells only: sequential cells have their own bench (seqcheck)
    return [c for c in cell_table.load() if c.is_combinational]


def charz_limits():
    """The limits rule's figures (dorow/charz_plan.yaml limits)."""
    return load_charz_plan()["limits"]


def charz_output_max_transition():
    """The limits rule's output max_transition T."""
    return float(charz_limits()["output_max_transition_ns"])


def charz_nominal():
    """The characterization plan's nominal point (where it defines pin capacitance) and grid."""
    p = load_charz_plan()
    return p["nominal"], p["grid"]


# ---- events and the state sequence (from the cell table alone) ------------------------------

def pin_state(cell, state):
    """A state of the independent inputs with every pin (a complementary pin the inverse)."""
    return {p: (1 - state[cell.complements[p]] if p in cell.complements else state[p]) for p in cell.inputs}


def pins_of(cell, name):
    """The pins driven by independent input `name`: (pin, polarity), the input itself first."""
    return [(name, 1)] + [(p, 0) for p, q in cell.complements.items() if q == name]


def events(cell):
    """[(toggled input, held state of the other independent inputs)] where an output follows."""
    ind = cell.independent_inputs
    trees = [parse_function(f) for f in cell.outputs.values()]
    out = []
    for x in ind:
        others = [i for i in ind if i != x]
        for bits in itertools.product((0, 1), repeat=len(others)):
            held = dict(zip(others, bits))
            lo, hi = pin_state(cell, {**held, x: 0}), pin_state(cell, {**held, x: 1})
            if any(evaluate(t, lo) != evaluate(t, hi) for t in trees):
                out.append((x, held))
    return out


def sequence(cell):
    """(states, measured steps): states of the independent inputs, one input changing per step
    (step k goes from states[k-1] to states[k]); each event's rise and fall are measured."""
    ind = cell.independent_inputs
    state = {i: 0 for i in ind}
    states, measured = [dict(state)], []
    for x, held in events(cell):
        target = {**held, x: 0}
        for i in ind:
            if state[i] != target[i]:
                state = {**state, i: target[i]}
                states.append(dict(state))
        for v in (1, 0):
            state = {**state, x: v}
            states.append(dict(state))
            measured.append(len(states) - 1)
    return states, measured


# ---- the deck -------------------------------------------------------------------------------

@dataclass
class Transient:
    """One transient of the cell walking the sequence: per-input ramps (s), per-output loads (pF)."""
    kind: str
    ramps: dict          # input pin -> full 0-100 % ramp (s)
    loads: dict          # output -> pF
    lead: float
    window: float
    step: float
    states: list
    measured: list

    def start(self, k):
        return self.lead + (k - 1) * self.window

    @property
    def stop(self):
        return self.start(len(self.states))

    def toggled(self, k):
        a, b = self.states[k - 1], self.states[k]
        changed = [i for i in a if a[i] != b[i]]
        if len(changed) != 1:
            raise ValueError(f"step {k} changes {changed}: one input per step")
        return changed[0]

    def pwl(self, name, pin, pol, vdd):
        """The source of `pin` (driven by independent input `name`, inverted if not pol)."""
        def level(k):
            v = self.states[k][name]
            return vdd * (v if pol else 1 - v)
        pts = [(0.0, level(0))]
        for k in range(1, len(self.states)):
            if level(k) != level(k - 1):
                t = self.start(k)
                pts += [(t, level(k - 1)), (t + self.ramps[pin], level(k))]
        pts.append((self.stop, level(len(self.states) - 1)))
        return pts


def make_transient(kind, cell, slews_ns, loads, plan, per_ramp=True):
    """A transient of the plan's stimulus: slews_ns {independent input: 20-80 % slew (ns)}, a
    complementary pin at its partner's slew unless slews_ns names it (the limits transient). The
    largest internal step is a fraction of the shortest ramp (per_ramp: delays are measured from
    the input's edge) and never above the plan's max_step_ns; without per_ramp (the limits
    transient, which measures output transitions of about max_transition) max_step_ns alone."""
    st = plan["liberty_entries"]["stimulus"]
    states, measured = sequence(cell)
    ramps = {pin: common.ramp_s(slews_ns.get(pin, slews_ns[n]), plan)
             for n in cell.independent_inputs for pin, _ in pins_of(cell, n)}
    longest = max(ramps.values())
    window = longest + (st["settle_base_ns"] + st["settle_ns_per_pf"] * max(loads.values())) * 1e-9
    step = st["max_step_ns"] * 1e-9
    if per_ramp:
        step = min(min(ramps.values()) * st["max_step_fraction_of_ramp"], step)
    return Transient(kind, ramps, dict(loads), st["lead_ns"] * 1e-9, window, step, states, measured)


def _supplies(vpwr):
    return {"VPWR": vpwr, "VPB": vpwr, "VGND": "0", "VNB": "0"}


def transient_text(cell, netlist, tr, head, vdd, gmin):
    lines = [head.replace("* dorow", f"* dorow Liberty entries, transient {tr.kind}:", 1),
             f".option gmin={gmin:g}", f'.include "{netlist.path}"', f"Vvpwr vpwr 0 {vdd}"]
    for name in cell.independent_inputs:
        for pin, pol in pins_of(cell, name):
            pts = " ".join(f"{t:.6e} {v:g}" for t, v in tr.pwl(name, pin, pol, vdd))
            lines.append(f"V_{pin} in_{pin} 0 PWL({pts})")
    nodes = {**_supplies("vpwr"), **{p: f"in_{p}" for p in cell.inputs}, **{o: f"out_{o}" for o in cell.outputs}}
    lines.append(common.instance("dut", netlist, nodes))
    lines += [f"Cl_{o} out_{o} 0 {tr.loads[o] * 1e-12:.6e}" for o in cell.outputs]
    return "\n".join(lines + [".end"]) + "\n"


def transient_vectors(cell):
    return (["time"] + [f"v(in_{p})" for p in cell.inputs] + [f"v(out_{o})" for o in cell.outputs]
            + ["i(vvpwr)"] + [f"i(v_{p})" for p in cell.inputs])


def deck(cell, netlist, corner, name, transients, plan):
    """One ngspice process: an operating point per valid state at gmin and at gmin_check
    (leakage), then each transient (its own circuit file, sourced). Returns (deck, {file: text}, vdd)."""
    lk = plan["leakage"]
    head, vdd = header(corner, f"Liberty entries of {cell.name}")
    lines = [head, f".option gmin={lk['gmin']:g}", f'.include "{netlist.path}"']
    for k, st in enumerate(common.valid_states(cell.independent_inputs)):
        lines.append(f"Vs{k}_vpwr s{k}_vpwr 0 {vdd}")
        for p, v in pin_state(cell, st).items():
            lines.append(f"Vs{k}_{p} s{k}_{p} 0 {vdd * v}")
        nodes = {**_supplies(f"s{k}_vpwr"), **{p: f"s{k}_{p}" for p in cell.inputs},
                 **{o: f"s{k}_{o}" for o in cell.outputs}}
        lines.append(common.instance(f"s{k}", netlist, nodes))
    ctrl = [".control", "set num_threads=1", "op", f"write {name}_op.raw",
            f"option gmin={lk['gmin_check']:g}", "op", f"write {name}_opcheck.raw"]
    files = {}
    for tr in transients:
        fname = f"{name}_{tr.kind}.cir"
        files[fname] = transient_text(cell, netlist, tr, head, vdd, lk["gmin"])
        ctrl += [f"source {fname}", f"tran {tr.step:.4e} {tr.stop:.6e} 0 {tr.step:.4e}",
                 f"write {name}_{tr.kind}.raw " + " ".join(transient_vectors(cell))]
    ctrl += ["echo DOROW done 1", "quit", ".endc", ".end"]
    return "\n".join(lines + ctrl) + "\n", files, vdd


def run_deck(text, files, run_dir, name, kinds):
    raws = {"op": f"{name}_op.raw", "op_check": f"{name}_opcheck.raw", **{k: f"{name}_{k}.raw" for k in kinds}}
    return common.run_files(text, files, run_dir, name, raws)


# ---- measurements ---------------------------------------------------------------------------

@dataclass
class Edge:
    """One output edge in a measured step, seen from one switching pin."""
    k: int
    pin: str               # a switching input pin (the toggled input or its partner)
    pin_rising: bool
    output: str
    out_rising: bool
    before: dict           # every pin's value before the step
    delay_ns: float        # 50 % of pin to 50 % of output
    transition_ns: float   # lower-upper threshold time of the output edge

    @property
    def positive(self):
        return self.pin_rising == self.out_rising


@dataclass
class StepFigures:
    k: int
    toggled: str
    before: dict                                  # pins before the step
    after: dict                                   # pins after the step
    switched: dict                                # output -> rising?
    energy_pj: dict = field(default_factory=dict)  # output -> pJ (the Liberty's internal energy)
    charge_pc: dict = field(default_factory=dict)  # switching pin -> charge its source delivered (pC)


def measure(cell, tr, raw, vdd, plan):
    """Edges and step figures of every measured step; raises if any step has not settled."""
    t = raw["time"]
    th = plan["thresholds"]
    mid = vdd * th["delay_pct"] / 100
    trees = {o: parse_function(f) for o, f in cell.outputs.items()}
    frac = plan["liberty_entries"]["stimulus"]["settled_fraction"]
    edges, steps = [], []
    for k in range(1, len(tr.states)):
        name = tr.toggled(k)
        before, after = pin_state(cell, tr.states[k - 1]), pin_state(cell, tr.states[k])
        t0, t1 = tr.start(k), tr.start(k + 1)
        switched = {}
        for o, tree in trees.items():
            y0, y1 = evaluate(tree, before), evaluate(tree, after)
            v = common.vec(raw, f"v(out_{o})")
            end = common.value_at(t, v, t1 - 1e-12)
            if not common.settled(end, vdd * y1, vdd, frac):
                raise RuntimeError(f"{cell.name} transient {tr.kind}: output {o} at {end:.3f} V at the end of step {k} "
                                   f"(expected {vdd * y1:.2f} V): the bench window is too short or the wiring is wrong")
            if y0 != y1:
                switched[o] = bool(y1)
        if k not in tr.measured:
            continue
        sf = StepFigures(k, name, before, after, switched)
        e_vpwr = -common.charge(t, common.vec(raw, "i(vvpwr)"), t0, t1) * vdd * 1e12   # pJ
        for o, rising in switched.items():
            sf.energy_pj[o] = e_vpwr / len(switched) - 0.5 * tr.loads[o] * vdd * vdd
            v = common.vec(raw, f"v(out_{o})")
            t_out = common.crossing(t, v, mid, rising, t0, t1)
            tran = common.transition(t, v, vdd, rising, t0, t1, plan)
            for pin, pol in pins_of(cell, name):
                pin_rising = bool(after[pin])
                t_in = common.crossing(t, common.vec(raw, f"v(in_{pin})"), mid, pin_rising, t0, t1)
                edges.append(Edge(k, pin, pin_rising, o, rising, before, (t_out - t_in) * 1e9, tran * 1e9))
        for pin, pol in pins_of(cell, name):
            sf.charge_pc[pin] = -common.charge(t, common.vec(raw, f"i(v_{pin})"), t0, t1) * 1e12
        steps.append(sf)
    return edges, steps


@dataclass
class Figures(entries.BenchFigures):
    """What the bench measured (point: of the timing/power transient)."""
    edges: list                  # Edge, timing transient
    steps: list                  # StepFigures, timing transient
    cap: dict                    # pin -> {"rise": pF, "fall": pF}
    cap_points: dict             # pin -> (slew ns, load pF)
    leakage: list                # (pin state, vpwr nW, inputs nW, vpwr nW at gmin_check, inputs nW at gmin_check)
    limits: dict                 # limit_records(): the transitions at the Liberty's limits
    netlist: str = ""
    seconds: float = 0.0


def between_point(lib, plan):
    """The plan's point between table indices: geometric midpoints of the Liberty's own index
    values (index_1: input slew, index_2: load) at the plan's intervals."""
    pt = plan["liberty_entries"]["point"]
    i1, i2, _ = next(next(iter(g.tables.values())) for g in lib.timing if g.tables)
    a, b = pt["slew_interval"], pt["load_interval"]
    return math.sqrt(i1[a] * i1[a + 1]), math.sqrt(i2[b] * i2[b + 1])


def top_indices(lib, pin=None):
    """(largest input-slew index, largest load index) over the timing tables (into `pin`)."""
    tabs = [t for g in lib.timing if pin is None or g.pin == pin for t in g.tables.values()]
    return max(max(t[0]) for t in tabs), max(max(t[1]) for t in tabs)


def bottom_slew(lib):
    """The smallest input-slew index over the timing tables."""
    return min(min(t[0]) for g in lib.timing for t in g.tables.values())


def limit_point(cell, lib):
    """The limits transient's point from the Liberty: each input pin at its own max_transition,
    each output at its max_capacitance."""
    slews = {p: lib.max_transition[p] for p in cell.inputs}
    loads = {o: lib.max_capacitance[o] for o in cell.outputs}
    return slews, loads


def bound_inputs(cell, lib, plan):
    """Input pins whose max_transition lies below the largest input-slew index: the rule says their
    arcs reach T there at C_target(o) = min_capacitance_fraction x C_fast(o) of an output o."""
    top_slew, _ = top_indices(lib)
    match = plan["liberty_entries"]["tolerance"]["index_match_relative"]
    return [p for p in cell.inputs if lib.max_transition[p] < top_slew * (1 - match)]


def fast_point(cell, lib):
    """The fast transient's point: every input at the smallest input-slew index, each output at
    max_capacitance / min_capacitance_fraction (at most its top load index): where an input limit
    binds on output o, max_capacitance(o) = C_target(o), so there the worst transition into o must
    reach T (C_fast(o) is where it does at the smallest slew)."""
    bottom = bottom_slew(lib)
    fraction = charz_limits()["min_capacitance_fraction"]
    slews = {n: bottom for n in cell.independent_inputs}
    loads = {o: min(lib.max_capacitance[o] / fraction, top_indices(lib, o)[1]) for o in cell.outputs}
    return slews, loads


def limit_transients(cell, lib, plan):
    """The limits transient at (each input's max_transition, each output's max_capacitance), and
    where an input limit binds, the fast transient (fast_point)."""
    slews, loads = limit_point(cell, lib)
    trs = [make_transient("limits", cell, slews, loads, plan, per_ramp=False)]
    if bound_inputs(cell, lib, plan):
        trs.append(make_transient("fastlimit", cell, *fast_point(cell, lib), plan, per_ramp=False))
    return trs


def limit_records(cell, lib, plan, measured):
    """{"outputs": {output: {load, slews, worst, edges}}, "inputs": {pin: {slew, worst}}} from the
    measured limits transient (transient kind -> (edges, steps)): the worst output transition into
    each output, and over the edges each input pin drives."""
    slews, loads = limit_point(cell, lib)
    out = {"outputs": {}, "inputs": {}}
    edges, _ = measured["limits"]
    for o in cell.outputs:
        mine = [e for e in edges if e.output == o]
        out["outputs"][o] = {"load": loads[o], "slews": dict(slews),
                             "worst": max(e.transition_ns for e in mine) if mine else math.nan,
                             "edges": [(e.pin, e.pin_rising, e.out_rising, e.transition_ns) for e in mine]}
    for p in cell.inputs:
        mine = [e.transition_ns for e in edges if e.pin == p]
        out["inputs"][p] = {"slew": slews[p], "worst": max(mine) if mine else math.nan}
    if "fastlimit" in measured:
        edges, _ = measured["fastlimit"]
        fast_slews, fast_loads = fast_point(cell, lib)
        fraction = charz_limits()["min_capacitance_fraction"]
        out["fast"] = {o: {"load": fast_loads[o], "claimed": loads[o] / fraction,
                           "worst": max((e.transition_ns for e in edges if e.output == o), default=math.nan)}
                       for o in cell.outputs}
    return out


def capacitance_points(cell, lib=None):
    """pin -> (slew ns, load pF) where the characterization plan defines its capacitance: gate
    inputs at the grid point nearest the nominal point, diffusion inputs at the nominal point."""
    nominal, grid = charz_nominal()
    ns, nl = nominal["input_transition_ns"], nominal["output_load_pf"]
    gs = min(grid["input_transition_ns"], key=lambda s: abs(s - ns))
    gl = min(grid["output_load_pf"], key=lambda c: abs(c - nl))
    return {p: ((ns, nl) if p in cell.diffusion_inputs else (gs, gl)) for p in cell.inputs}


def simulate(cell, tpl_name, corner, lib_dir, run_dir, plan=None, liberty=None):
    """Run the bench of one cell at one corner on <lib_dir>/spice/<cell>.pex.spice. The timing
    point and the limits point are read from the Liberty (`liberty`, default the library's)."""
    plan = plan or common.load_plan()
    t0 = time.perf_counter()
    lib_dir = Path(lib_dir)
    liberty = Path(liberty or liberty_path(lib_dir, tpl_name, corner))
    pex = lib_dir / "spice" / f"{cell.name}.pex.spice"
    if not pex.is_file():
        raise FileNotFoundError(f"bench: {pex} missing (build the library first)")
    netlist = common.Netlist.from_file(pex, cell.name)
    lib = common.read_cell(liberty, cell.name)
    slew, load = between_point(lib, plan)
    ind = cell.independent_inputs
    trs = [make_transient("timing", cell, {n: slew for n in ind}, {o: load for o in cell.outputs}, plan)]
    cap_points = capacitance_points(cell)
    by_point = {}
    for pin, ptx in cap_points.items():
        by_point.setdefault(ptx, []).append(pin)
    cap_kind = {}
    for j, (ptx, pins) in enumerate(sorted(by_point.items())):
        kind = f"cap{j}"
        trs.append(make_transient(kind, cell, {n: ptx[0] for n in ind}, {o: ptx[1] for o in cell.outputs}, plan))
        cap_kind.update({p: kind for p in pins})
    trs += limit_transients(cell, lib, plan)
    name = f"libent_{cell.name}_{corner}"
    text, files, vdd = deck(cell, netlist, corner, name, trs, plan)
    raws = run_deck(text, files, run_dir, name, [tr.kind for tr in trs])

    measured = {tr.kind: measure(cell, tr, raws[tr.kind], vdd, plan) for tr in trs}
    edges, steps = measured["timing"]
    caps = {}
    for pin in cell.inputs:
        kind = cap_kind[pin]
        c = {"rise": 0.0, "fall": 0.0}
        for sf in measured[kind][1]:
            if pin in sf.charge_pc:
                key = "rise" if sf.after[pin] else "fall"
                c[key] = max(c[key], abs(sf.charge_pc[pin]) / vdd)    # pC / V = pF; worst over events
        caps[pin] = c
    leak = []
    for k, st in enumerate(common.valid_states(ind)):
        pins = pin_state(cell, st)
        row = [pins]
        for op in (raws["op"], raws["op_check"]):
            p_vpwr = -vdd * float(common.vec(op, f"i(vs{k}_vpwr)")[0]) * 1e9
            p_in = sum(-vdd * float(common.vec(op, f"i(vs{k}_{p})")[0]) * 1e9 for p, v in pins.items() if v)
            row += [p_vpwr, p_in]
        leak.append(tuple(row))
    limits = limit_records(cell, lib, plan, measured)
    return Figures(cell.name, tpl_name, corner, vdd, (slew, load), edges, steps, caps, cap_points, leak, limits,
                   str(pex), time.perf_counter() - t0)


def resimulate_limits(fig, cell, lib_dir, run_dir, liberty, plan=None):
    """The limits transients again at the limits of another Liberty (a planted copy whose limits
    moved): a limit_records() dictionary for compare(limits=...)."""
    plan = plan or common.load_plan()
    lib = common.read_cell(liberty, cell.name)
    netlist = common.Netlist.from_file(Path(lib_dir) / "spice" / f"{cell.name}.pex.spice", cell.name)
    trs = limit_transients(cell, lib, plan)
    name = f"limits_{cell.name}_{fig.corner}"
    text, files, vdd = deck(cell, netlist, fig.corner, name, trs, plan)
    raws = run_deck(text, files, run_dir, name, [tr.kind for tr in trs])
    return limit_records(cell, lib, plan, {tr.kind: measure(cell, tr, raws[tr.kind], vdd, plan) for tr in trs})


# ---- the comparison -------------------------------------------------------------------------

class Entry(entries.Entry):
    units = UNIT
    tolerance_of = TOLERANCE_OF


def compare(fig, cell, liberty, plan=None, limits=None):
    """Every entry of `cell` in the Liberty file against the bench figures. `limits` replaces
    fig.limits (a re-simulation at another Liberty's limits point)."""
    plan = plan or common.load_plan()
    tols = plan["liberty_entries"]["tolerance"]
    lib = common.read_cell(liberty, cell.name)
    slew, load = fig.point
    out = []

    # timing groups: each key once, every bench arc covered by one
    seen = {}
    for g in lib.timing:
        key = (g.related, g.pin, g.sense, g.when)
        seen[key] = seen.get(key, 0) + 1
        if seen[key] == 2:
            out.append(Entry("timing group", f"{g.related}->{g.pin} {g.sense} when {g.when}", math.nan, math.nan,
                             False, "two groups for one arc, sense and state", ("timing", *key)))
    for e in fig.edges:
        sense = "positive_unate" if e.positive else "negative_unate"
        pair = {p for p, _ in pins_of(cell, e.pin if e.pin not in cell.complements else cell.complements[e.pin])}
        if not any(g.related in pair and g.pin == e.output and g.sense == sense and when_holds(g.when, e.before)
                   for g in lib.timing):
            out.append(Entry("timing group", f"{e.pin}->{e.output} {sense} in state {state_text(e.before)}",
                             math.nan, math.nan, False, "an arc the bench sees has no Liberty group"))
    out = dedupe(out)

    for g in lib.timing:
        label = f"{g.related}->{g.pin} {g.sense}" + (f" when {g.when}" if g.when else "")
        for q in TIMING:
            if q not in g.tables:
                continue
            rising = q in ("cell_rise", "rise_transition")
            match = [e for e in fig.edges if e.pin == g.related and e.output == g.pin and e.out_rising == rising
                     and (g.sense != "positive_unate" or e.positive) and (g.sense != "negative_unate" or not e.positive)
                     and when_holds(g.when, e.before)]
            vals = [e.delay_ns if q.startswith("cell_") else e.transition_ns for e in match]
            bench = max(vals) if vals else math.nan      # worst over the group's states
            lv = common.lookup(g.tables[q], slew, load)
            tol = tols[TOLERANCE_OF[q]]
            out.append(Entry(q, label, lv, bench, agrees(lv, bench, with_floor(tol)),
                             "" if vals else "no bench edge of this pin, output, sense and state",
                             ("timing", g.related, g.pin, g.sense, g.when)))

    for pin, related, when, tabs in lib.power:
        if related is None:
            continue
        label = f"{related}->{pin}" + (f" when {when}" if when else "")
        for q in POWER:
            if q not in tabs:
                continue
            rising = q == "rise_power"
            vals = [sf.energy_pj[pin] for sf in fig.steps if sf.switched.get(pin) is rising
                    and related in dict(pins_of(cell, sf.toggled)) and when_holds(when, sf.before)]
            bench = sum(vals) / len(vals) if vals else math.nan       # mean over the group's states
            lv = common.lookup(tabs[q], slew, load)
            out.append(Entry(q, label, lv, bench, agrees(lv, bench, with_floor(tols["power"])),
                             "" if vals else "no bench event of this pin, output and state", ("power", related, pin, when)))

    for pin in cell.inputs:
        c = fig.cap[pin]
        pt = fig.cap_points[pin]
        note = f"{'diffusion' if pin in cell.diffusion_inputs else 'gate'} input at {pt[0]:g} ns, {pt[1]:g} pF"
        vals = {"rise_capacitance": c["rise"], "fall_capacitance": c["fall"], "capacitance": (c["rise"] + c["fall"]) / 2}
        libv = {"rise_capacitance": lib.rise_caps.get(pin, math.nan), "fall_capacitance": lib.fall_caps.get(pin, math.nan),
                "capacitance": lib.caps.get(pin, math.nan)}
        for q in CAPS:
            out.append(Entry(q, f"pin {pin}", libv[q], vals[q], agrees(libv[q], vals[q], with_floor(tols["capacitance"])),
                             note, ("pin", pin)))

    lk = plan["leakage"]
    mean = {}
    for pins, vp, vi, vp2, vi2 in fig.leakage:
        gmin_ok = common.within(vp2, vp, lk["gmin_max_relative"])
        mean.setdefault("vpwr", []).append(vp)
        matches = [w for w in lib.leakage_when if w is not None and when_holds(w, pins)]
        lv = lib.leakage_when[matches[0]] if len(matches) == 1 else math.nan
        note = (f"VPWR only; the inputs held high supply {vi * 1e3:.3g} pW more; at gmin {lk['gmin_check']:g} "
                f"{vp2 * 1e3:.4g} pW" + ("" if gmin_ok else ", NOT gmin-independent")
                + ("" if len(matches) == 1 else f"; {len(matches)} Liberty groups name this state"))
        out.append(Entry("leakage_power", f"when {state_text(pins)}", lv, vp,
                         gmin_ok and len(matches) == 1 and agrees(lv, vp, with_floor(tols["leakage"])), note,
                         ("leakage", matches[0] if len(matches) == 1 else None)))
    bench_mean = sum(mean["vpwr"]) / len(mean["vpwr"])
    out.append(Entry("cell_leakage_power", "mean over the valid states", lib.leakage_nw, bench_mean,
                     agrees(lib.leakage_nw, bench_mean, with_floor(tols["leakage"])), "", ("cell",)))

    # limits: the transitions at the rectangle's corner (each input at its max_transition, each
    # output at its max_capacitance) from the bench, against the plan's output max_transition
    top_slew, _ = top_indices(lib)
    match = tols["index_match_relative"]
    lims = limits or fig.limits
    out_max = charz_output_max_transition()
    stale = [p for p in cell.inputs if not index_equal(lims["inputs"][p]["slew"], lib.max_transition.get(p, math.nan), match)]
    stale += [o for o in cell.outputs if not index_equal(lims["outputs"][o]["load"], lib.max_capacitance.get(o, math.nan), match)]
    if stale:
        raise ValueError(f"{liberty}: limits of {cell.name} pins {stale} differ from the simulated point: "
                         f"resimulate_limits() first")

    def limit_entry(kind, where, value, top, unit, worst, key, at):
        """One limit: not past the tables' top index, its worst transition not above out_max, and
        reaching it where the limit binds (below the top index); `at`: the simulated point."""
        below = value < top * (1 - match)
        over = value > top * (1 + match)
        state = ("below the top index: must reach" if below else
                 "past the top index: the tables do not describe it" if over else "the top index: must not exceed")
        return Entry(kind, where, value, worst, not over and math.isfinite(value) and limit_agrees(worst, out_max, below, tols["limits"]),
                     f"{at}: worst output transition ({state} max_transition {out_max:g} ns); top index "
                     f"{top:g} {unit}", key, (worst - out_max) / out_max if math.isfinite(worst) else math.nan,
                     "ns (worst transition)")
    bound = bound_inputs(cell, lib, plan)
    if bound:
        _, fast_loads = fast_point(cell, lib)
        if "fast" not in lims or not all(index_equal(lims["fast"][o]["load"], fast_loads[o], match) for o in cell.outputs):
            raise ValueError(f"{liberty}: the fast point of {cell.name} was not simulated at these limits: "
                             f"resimulate_limits() first")
    for pin in cell.inputs:
        rec = lims["inputs"][pin]
        e = limit_entry("max_transition", f"input {pin}", lib.max_transition.get(pin, math.nan), top_slew, "ns",
                        rec["worst"], ("pin", pin), f"{pin} at {rec['slew']:g} ns, outputs at max_capacitance")
        if pin in bound:
            # a bound input: on some output it reaches, max_capacitance = C_target, so at the
            # smallest slew that output reaches T at max_capacitance / min_capacitance_fraction
            fast = []
            for o in sorted({g.pin for g in lib.timing if g.related == pin}):
                f, top_load = lims["fast"][o], top_indices(lib, o)[1]
                fast.append((o, f, f["claimed"] <= top_load * (1 + match)
                             and limit_agrees(f["worst"], out_max, True, tols["limits"])))
            e.passed = e.passed and any(ok for _, _, ok in fast)
            e.note += "; bound, so C_fast = max_capacitance / min_capacitance_fraction must hold on an output: " + ", ".join(
                f"{o} {fmt(f['claimed'])} pF (simulated at {fmt(f['load'])} pF, smallest slew): worst {fmt(f['worst'])} ns"
                + ("" if ok else " MISS") for o, f, ok in fast)
        out.append(e)
    for o in cell.outputs:
        _, top_load = top_indices(lib, o)
        mc, mt = lib.max_capacitance.get(o, math.nan), lib.max_transition.get(o, math.nan)
        out.append(Entry("max_transition", f"output {o}", mt, out_max, index_equal(mt, out_max, match),
                         "rule: dorow/charz_plan.yaml limits.output_max_transition_ns", ("pin", o)))
        rec = lims["outputs"][o]
        slews = ", ".join(f"{n} {s:g} ns" for n, s in rec["slews"].items())
        out.append(limit_entry("max_capacitance", f"output {o}", mc, top_load, "pF", rec["worst"], ("pin", o),
                               f"at {fmt(mc)} pF, {slews}"))
    return out


def check(cell, tpl_name, corner, lib_dir, run_dir, plan=None):
    """One job: simulate and compare with the library's Liberty."""
    return entries.check_cell(simulate, compare, cell, tpl_name, corner, lib_dir, run_dir, plan or common.load_plan())


def jobs(templates, corners=CI_CORNERS):
    """Every (cell name, template, corner) the check runs: each logic cell of the table."""
    return [(c.name, t, k) for c in logic_cells() for t in templates for k in corners]


# ---- report ---------------------------------------------------------------------------------

def report_name(cell_name):
    return f"{cell_name}_vs_liberty.md"


def report(cell_name, checks, plan=None):
    """lib/reports/<cell>_vs_liberty.md: per template and corner, each entry type's count, the
    largest difference and every miss."""
    plan = plan or common.load_plan()
    le = plan["liberty_entries"]
    tols = le["tolerance"]
    mine = [c for c in checks if c.cell == cell_name]
    lines = [f"# {cell_name}: every Liberty entry type against our own bench (R11.2)", "",
             f"Bench: dorow.bench.libcheck (plan dorow/bench/bench_plan.yaml `liberty_entries`), ngspice on the "
             f"Magic-extracted netlist, no code shared with the characterizer. Tables read at the geometric midpoint "
             f"of input-slew indices {le['point']['slew_interval']}-{le['point']['slew_interval'] + 1} and load indices "
             f"{le['point']['load_interval']}-{le['point']['load_interval'] + 1} (worst over a group's states for "
             f"delays and transitions, mean for energy); pin capacitance where dorow/charz_plan.yaml defines it; "
             f"leakage from VPWR per state, gmin-independent; limits simulated at (each input at its own max_transition, "
             f"each output at its max_capacitance): the worst output transition against the output max_transition, "
             f"reaching it where a limit binds. Tolerances: delay and transition {tols['delay']['max_relative'] * 100:g} % or "
             f"{tols['delay']['max_abs_ns'] * 1e3:g} ps, energy {tols['power']['max_relative'] * 100:g} % or "
             f"{tols['power']['max_abs_pj'] * 1e3:g} fJ, capacitance {tols['capacitance']['max_relative'] * 100:g} % or "
             f"{tols['capacitance']['max_abs_pf'] * 1e3:g} fF, leakage {tols['leakage']['max_relative'] * 100:g} %, "
             f"limits {tols['limits']['max_relative'] * 100:g} %.", ""]
    if mine:
        pts = {f"{c.figures.point[0] * 1e3:.1f} ps, {c.figures.point[1] * 1e3:.3f} fF" for c in mine}
        lines += [f"Point between indices: {', '.join(sorted(pts))}. Each cell: entries that agree / entries, and the "
                  f"largest relative difference Liberty - bench (max_capacitance and input max_transition: the worst "
                  f"transition at the limits against the output max_transition).", "",
                  "| entry type | " + " | ".join(f"{c.template} {c.corner}" for c in mine) + " |",
                  "|---|" + "---|" * len(mine)]
        for kind in ENTRY_TYPES + ("timing group",):
            cols = []
            for c in mine:
                es = [e for e in c.entries if e.kind == kind]
                rel = [abs(e.relative) for e in es if math.isfinite(e.relative)]
                cols.append(f"{sum(e.passed for e in es)} / {len(es)}" + (f", {max(rel) * 100:.1f} %" if rel else ""))
            if any(c.split(" / ")[1].split(",")[0] != "0" for c in cols):
                lines.append(f"| {kind} | " + " | ".join(cols) + " |")
        lines.append("")
    for c in mine:
        for e in c.misses():
            lines.append(f"- MISS {c.template} {c.corner}: {e.text()}")
    return "\n".join(lines)
