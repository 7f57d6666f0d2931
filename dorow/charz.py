"""NLDM characterization from the extracted netlist (R7: one ngspice process per cell per corner).

One deck per cell and corner loads the models once; its .control block first runs an
operating point per input state (leakage), then for every arc and every grid point
(input slew x output load) re-writes the input PWL sources and the load capacitor with
`alter` and runs one transient in which the active input rises and later falls, so both
output edges of the arc come from the same run. Grid, thresholds and stimulus timing come
from dorow/charz_plan.yaml.
"""
import math
import time
from dataclasses import dataclass, field
from pathlib import Path

from .functional import (combinations, evaluate, header, instance_line, load_plan,
                         parse_function, supply_nodes)
from .paths import CORNERS
from .tools import ngspice

QUANTITIES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition",
              "rise_energy", "fall_energy")


@dataclass
class Arc:
    """One combinational arc under one sensitizing state of the other inputs."""
    related_pin: str
    pin: str
    sense: str            # positive_unate | negative_unate
    others: dict          # the other inputs' values that make `pin` follow `related_pin`

    @property
    def when(self):
        return "&".join(n if v else f"!{n}" for n, v in self.others.items())


@dataclass
class ArcTiming:
    """Liberty tables of one (related_pin -> pin) timing group; [slew][load], ns and pJ."""
    related_pin: str
    pin: str
    sense: str
    index_1: list         # input transition, ns
    index_2: list         # output load, pF
    tables: dict = field(default_factory=dict)   # quantity -> 2-D list
    vectors: list = field(default_factory=list)  # the sensitizing states characterized


@dataclass
class CellTiming:
    cell: str
    corner: str
    vdd: float
    temperature: float
    functions: dict                                   # output -> Liberty function
    inputs: list
    pin_capacitance: dict = field(default_factory=dict)   # input -> (rise_pF, fall_pF)
    leakage: list = field(default_factory=list)           # (when, nW)
    arcs: list = field(default_factory=list)              # ArcTiming
    wall_seconds: float = 0.0
    width_um: float = None

    @property
    def cell_leakage_nw(self):
        return sum(v for _, v in self.leakage) / len(self.leakage) if self.leakage else 0.0

    def arc(self, related_pin, pin):
        for a in self.arcs:
            if a.related_pin == related_pin and a.pin == pin:
                return a
        raise KeyError((related_pin, pin))


def arcs_of(cell):
    """Every (input -> output) arc with each sensitizing state of the other inputs."""
    out = []
    for pin, func in cell.outputs.items():
        tree = parse_function(func)
        for rel in cell.inputs:
            others = [p for p in cell.inputs if p != rel]
            for state in combinations(others):
                lo = evaluate(tree, {**state, rel: 0})
                hi = evaluate(tree, {**state, rel: 1})
                if lo != hi:
                    out.append(Arc(rel, pin, "positive_unate" if hi else "negative_unate", state))
    return out


def _ramp_s(slew_ns, th):
    """Full 0-100 % duration of a linear ramp whose lower-upper threshold time is slew_ns."""
    span = (th["slew_upper_threshold_pct"] - th["slew_lower_threshold_pct"]) / 100.0
    return slew_ns * 1e-9 / span


class _Bench:
    """Builds the deck text: one transient per (arc, grid point), every meas named and echoed."""

    def __init__(self, cell, pex_netlist, corner, plan):
        self.cell, self.corner, self.plan = cell, corner, plan
        self.th, self.st = plan["thresholds"], plan["stimulus"]
        self.head, self.vdd = header(corner, f"characterization of {cell.name}")
        nodes = supply_nodes()
        nodes.update({p: f"in_{p}" for p in cell.inputs})
        nodes.update({p: f"out_{p}" for p in cell.outputs})
        self.xline, _ = instance_line(cell, pex_netlist, nodes)
        self.pex = Path(pex_netlist).resolve()
        self.ctrl = []
        self.meas = {}     # meas name -> key tuple

    def netlist(self):
        lines = [self.head, f'.include "{self.pex}"', f"Vvpwr vpwr 0 {self.vdd}", self.xline]
        lines += [f"V{p} in_{p} 0 PWL(0 0 1 0)" for p in self.cell.inputs]
        lines += [f"Cl_{p} out_{p} 0 1f" for p in self.cell.outputs]
        return "\n".join(lines)

    def _m(self, name, key, text):
        self.meas[name] = key
        self.ctrl += [f"meas tran {name} {text}", f"echo DOROW {name} $&{name}"]

    def leakage(self):
        for k, state in enumerate(combinations(self.cell.inputs)):
            for p, v in state.items():
                lvl = self.vdd * v
                self.ctrl.append(f"alter @V{p}[pwl] = [ 0 {lvl} 1 {lvl} ]")
            name = f"leak{k}"
            self.meas[name] = ("leakage", k)
            self.ctrl += ["op", f"let {name} = -vvpwr#branch * {self.vdd}", f"echo DOROW {name} $&{name}"]

    def transient(self, tag, arc, slew_ns, load_pf):
        """Inputs: arc.related_pin rises at lead, falls one window later; others held."""
        vdd, st, th = self.vdd, self.st, self.th
        ramp = _ramp_s(slew_ns, th)
        window = ramp + (st["settle_base_ns"] + st["settle_ns_per_pf"] * load_pf) * 1e-9
        t1 = st["lead_ns"] * 1e-9
        t2 = t1 + window
        stop = t2 + window
        for p in self.cell.inputs:
            if p == arc.related_pin:
                pts = [0, 0, t1, 0, t1 + ramp, vdd, t2, vdd, t2 + ramp, 0]
            else:
                lvl = vdd * arc.others[p]
                pts = [0, lvl, 1, lvl]
            self.ctrl.append(f"alter @V{p}[pwl] = [ {' '.join(f'{x:.6e}' for x in pts)} ]")
        for p in self.cell.outputs:
            self.ctrl.append(f"alter Cl_{p} = {load_pf * 1e-12:.6e}")
        step = ramp * st["max_step_fraction_of_ramp"]
        self.ctrl.append(f"tran {step:.4e} {stop:.6e} 0 {step:.4e}")

        vin = vdd * th["input_threshold_pct"] / 100
        vout = vdd * th["output_threshold_pct"] / 100
        vlo = vdd * th["slew_lower_threshold_pct"] / 100
        vhi = vdd * th["slew_upper_threshold_pct"] / 100
        a, y = f"v(in_{arc.related_pin})", f"v(out_{arc.pin})"
        # input rising edge -> output edge `first`; input falling -> the other one
        first, second = ("rise", "fall") if arc.sense == "positive_unate" else ("fall", "rise")
        for n, (in_edge, out_edge, t_from, t_to) in enumerate(
                (("rise", first, t1, t2), ("fall", second, t2, stop))):
            self._m(f"d{tag}_{n}", (tag, f"cell_{out_edge}"),
                    f"TRIG {a} VAL={vin} TD={t_from:.6e} {in_edge.upper()}=1 "
                    f"TARG {y} VAL={vout} TD={t_from:.6e} {out_edge.upper()}=1")
            v_start, v_end = (vlo, vhi) if out_edge == "rise" else (vhi, vlo)
            self._m(f"t{tag}_{n}", (tag, f"{out_edge}_transition"),
                    f"TRIG {y} VAL={v_start} TD={t_from:.6e} {out_edge.upper()}=1 "
                    f"TARG {y} VAL={v_end} TD={t_from:.6e} {out_edge.upper()}=1")
            self._m(f"q{tag}_{n}", (tag, f"{out_edge}_charge"),
                    f"INTEG i(vvpwr) FROM={t_from:.6e} TO={t_to:.6e}")
            self._m(f"c{tag}_{n}", (tag, f"{in_edge}_input_charge"),
                    f"INTEG i(v{arc.related_pin}) FROM={t_from:.6e} TO={t_to:.6e}")
            # the output must have settled at the window's end (else the window is too short)
            self._m(f"s{tag}_{n}", (tag, f"{out_edge}_settled_v"),
                    f"FIND {y} AT={t_to - 1e-12:.6e}")

    def deck(self):
        return "\n".join([self.netlist(), ".control", "set num_threads=1", *self.ctrl,
                          "quit", ".endc", ".end"]) + "\n"


def _arc_figures(raw, tag, vdd, load_pf, plan, where):
    """Raw meas values of one transient -> {quantity: value} in ns / pJ / pF; checks settling."""
    tol = plan["stimulus"]["settled_fraction"] * vdd
    got = {q: v for (t, q), v in raw.items() if t == tag}
    for edge, rail in (("rise", vdd), ("fall", 0.0)):
        v = got.get(f"{edge}_settled_v", math.nan)
        if not abs(v - rail) <= tol:
            raise RuntimeError(f"{where}: output {edge} not settled at the window's end "
                               f"({v:.3f} V vs rail {rail} V): lengthen stimulus.settle_* in the plan")
    half_cv2 = 0.5 * load_pf * vdd * vdd            # pF V^2 = pJ
    fig = {q: got.get(q, math.nan) * 1e9 for q in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")}
    # supply energy = VDD * charge delivered (i(vvpwr) < 0 while delivering), C -> pJ
    fig["rise_energy"] = -got.get("rise_charge", math.nan) * vdd * 1e12 - half_cv2
    fig["fall_energy"] = -got.get("fall_charge", math.nan) * vdd * 1e12 - half_cv2
    fig["rise_capacitance"] = abs(got.get("rise_input_charge", math.nan)) / vdd * 1e12
    fig["fall_capacitance"] = abs(got.get("fall_input_charge", math.nan)) / vdd * 1e12
    return fig


def _collect(bench, stdout):
    vals = ngspice.results(stdout)
    raw = {}
    for name, key in bench.meas.items():
        raw[key] = vals.get(name, math.nan)
    return raw


def characterize(cell, pex_netlist, corner, run_dir, plan=None):
    """One ngspice process: leakage per input state, NLDM tables for every arc."""
    plan = plan or load_plan()
    t0 = time.monotonic()
    section, temp, vdd = CORNERS[corner]
    timing = CellTiming(cell.name, corner, vdd, temp, dict(cell.outputs), list(cell.inputs))
    if not cell.outputs:        # taps and fills: no timing
        timing.wall_seconds = time.monotonic() - t0
        return timing
    slews = plan["grid"]["input_transition_ns"]
    loads = plan["grid"]["output_load_pf"]
    bench = _Bench(cell, pex_netlist, corner, plan)
    bench.leakage()
    arcs = arcs_of(cell)
    for k, arc in enumerate(arcs):
        for i, s in enumerate(slews):
            for j, c in enumerate(loads):
                bench.transient(f"a{k}_{i}_{j}", arc, s, c)
    nominal = plan["nominal"]
    stdout = ngspice.run(bench.deck(), run_dir, f"charz_{cell.name}_{corner}")
    raw = _collect(bench, stdout)

    for k, state in enumerate(combinations(cell.inputs)):
        when = "&".join(p if v else f"!{p}" for p, v in state.items())
        timing.leakage.append((when, raw[("leakage", k)] * 1e9))

    groups = {}
    caps = {}
    i_nom = min(range(len(slews)), key=lambda i: abs(slews[i] - nominal["input_transition_ns"]))
    j_nom = min(range(len(loads)), key=lambda j: abs(loads[j] - nominal["output_load_pf"]))
    for k, arc in enumerate(arcs):
        key = (arc.related_pin, arc.pin)
        g = groups.get(key)
        if g is None:
            g = groups[key] = ArcTiming(arc.related_pin, arc.pin, arc.sense, list(slews), list(loads),
                                        {q: [[None] * len(loads) for _ in slews] for q in QUANTITIES})
        elif g.sense != arc.sense:
            g.sense = "non_unate"
        g.vectors.append(arc.others)
        for i, s in enumerate(slews):
            for j, c in enumerate(loads):
                where = f"{cell.name} {corner} {arc.related_pin}->{arc.pin} when {arc.when or '-'} slew {s} ns load {c} pF"
                fig = _arc_figures(raw, f"a{k}_{i}_{j}", vdd, c, plan, where)
                for q in QUANTITIES:
                    old = g.tables[q][i][j]
                    if old is None:
                        g.tables[q][i][j] = fig[q]
                    elif q.endswith("energy"):   # mean over vectors (running)
                        n = len(g.vectors)
                        g.tables[q][i][j] = old + (fig[q] - old) / n
                    else:                        # worst over vectors
                        g.tables[q][i][j] = max(old, fig[q])
                if (i, j) == (i_nom, j_nom):
                    r, f = caps.get(arc.related_pin, (0.0, 0.0))
                    caps[arc.related_pin] = (max(r, fig["rise_capacitance"]), max(f, fig["fall_capacitance"]))
    timing.arcs = list(groups.values())
    timing.pin_capacitance = {p: caps.get(p, (math.nan, math.nan)) for p in cell.inputs}
    timing.wall_seconds = time.monotonic() - t0
    return timing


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


def resim_agrees(simulated, table_interpolated, plan=None):
    """Re-simulated value vs table: within the plan's relative OR absolute tolerance."""
    r = (plan or load_plan())["resimulate"]
    diff = abs(simulated - table_interpolated)
    return diff <= r["max_abs_ns"] or diff <= r["max_relative"] * abs(simulated)


def resimulate_arc(cell, pex_netlist, corner, liberty_path, arc, slew, load, run_dir, plan=None):
    """Re-simulate one arc at (slew ns, load pF) and interpolate the Liberty table there.

    arc: (related_pin, pin, quantity), quantity one of cell_rise, cell_fall, rise_transition,
    fall_transition. Returns (simulated, table_interpolated) in ns. With several sensitizing
    states the worst is taken, as in characterize().
    """
    from .views.liberty import read_liberty
    plan = plan or load_plan()
    related, pin, quantity = arc
    lib = read_liberty(liberty_path)
    tab = lib["cells"][cell.name]["pins"][pin]["timing"][related][quantity]
    interpolated = interpolate(tab["index_1"], tab["index_2"], tab["values"], slew, load)
    bench = _Bench(cell, pex_netlist, corner, plan)
    arcs = [a for a in arcs_of(cell) if a.related_pin == related and a.pin == pin]
    if not arcs:
        raise KeyError(f"{cell.name}: no arc {related} -> {pin}")
    for k, a in enumerate(arcs):
        bench.transient(f"r{k}", a, slew, load)
    stdout = ngspice.run(bench.deck(), run_dir, f"resim_{cell.name}_{corner}_{related}_{pin}_{quantity}")
    raw = _collect(bench, stdout)
    _, _, vdd = CORNERS[corner]
    simulated = max(_arc_figures(raw, f"r{k}", vdd, load, plan, f"{cell.name} {corner} resim")[quantity]
                    for k in range(len(arcs)))
    return simulated, interpolated


def resimulation_point(plan=None):
    """The plan's between-table-points (slew, load): geometric midpoints of the stated intervals."""
    plan = plan or load_plan()
    g, r = plan["grid"], plan["resimulate"]
    s, c = g["input_transition_ns"], g["output_load_pf"]
    i, j = r["slew_interval"], r["load_interval"]
    return math.sqrt(s[i] * s[i + 1]), math.sqrt(c[j] * c[j + 1])
