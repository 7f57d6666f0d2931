"""R5.2 for the flip-flop: our dorow_dffsr_1 beside the kit's sky130_fd_sc_hd__dfbbp_1, in one
ngspice bench per template and corner (plan: bench_plan.yaml `kit_compare_dff`).

Netlists, each driven by the same ideal ramps, loaded alike on Q and Q_N, at the same corner:
  - ours as extracted (<lib_dir>/spice/dorow_dffsr_1.pex.spice), or a netlist given by hand;
  - the kit's hd dfbbp_1 from the kit's SPICE netlist (no parasitics, no junction areas: it
    flatters the kit), and the same cell extracted by Magic from the kit's layout (comparable).
One ngspice session per netlist and corner (models loaded once): the main run (CLK->Q and
CLK->Q_N at each load, energy per cycle over a fixed pseudo-random D stream, the asynchronous
set / reset sequence), the leakage states (a short run whose final node voltages seed each
state's operating point), and the setup and hold bisection (four searches side by side, D's
source altered between runs). Every figure is measured in Python on the raw waveforms (common.py).
Beside them the kit's hd and hs Liberty and our own Liberty where they hold the cell, read at
the same slew and loads.

Priority: ours clears when SET_B and RESET_B are both low (cells.yaml ff clear_preset_var1 L);
the kit's dfbbp_1 presets (its Liberty's clear_preset_var1 H). Each netlist is checked against
its own.
"""
import math
import random
import re
import threading
import time
from dataclasses import dataclass, field
from pathlib import Path

from .. import cells as cell_table
from ..kitref import cell_text, kit_area
from ..errors import NoKitError
from ..paths import CORNERS, flow_platform_file, kit_file
from ..tools import ngspice
from . import common, entries, kitcompare

INPUTS = ("CLK", "D", "SET_B", "RESET_B")
OUTPUTS = ("Q", "Q_N")
SEARCHES = (("setup", "rise"), ("setup", "fall"), ("hold", "rise"), ("hold", "fall"))
REPORT = "dorow_dffsr_1_vs_kit.md"


def section(plan):
    return plan["kit_compare_dff"]


# ---- stimulus ---------------------------------------------------------------------------------

@dataclass
class Drive:
    """Levels (0/1) of the inputs over time: an initial level and ramps starting at given times."""
    initial: dict
    ramps: dict = field(default_factory=dict)      # pin -> [(ramp start s, new level)]

    def set(self, t, pin, level):
        now = self.level(pin, t)
        if now != level:
            self.ramps.setdefault(pin, []).append((t, level))

    def level(self, pin, t=math.inf):
        """The level a pin has reached (its last ramp starting before t)."""
        v = self.initial[pin]
        for start, new in self.ramps.get(pin, []):
            if start < t:
                v = new
        return v

    def pwl(self, pin, vdd, ramp, stop):
        pts, v = [(0.0, vdd * self.initial[pin])], self.initial[pin]
        for start, new in self.ramps.get(pin, []):
            pts += [(start, vdd * v), (start + ramp, vdd * new)]
            v = new
        pts.append((max(stop, pts[-1][0] + ramp), vdd * v))
        return pts

    def high_intervals(self, pin, stop):
        """From the start of each rising ramp to the start of the next falling one."""
        out, start = [], (0.0 if self.initial[pin] else None)
        for t, new in self.ramps.get(pin, []):
            if new and start is None:
                start = t
            elif not new and start is not None:
                out.append((start, t))
                start = None
        if start is not None:
            out.append((start, stop))
        return out


def next_q(q, pins, both_low_q):
    """The stored value after the asynchronous inputs act (q where they do not)."""
    if not pins["SET_B"] and not pins["RESET_B"]:
        return both_low_q
    if not pins["RESET_B"]:
        return 0
    if not pins["SET_B"]:
        return 1
    return q


def energy_stream(kd):
    """D at each cycle of the energy stream: a toggle with probability `activity` per cycle."""
    e = kd["energy"]
    rng = random.Random(e["seed"])
    d, out = 0, []
    for _ in range(e["cycles"]):
        if rng.random() < e["activity"]:
            d = 1 - d
        out.append(d)
    return out


def states_of(both_low_q):
    """Every reachable state {SET_B, RESET_B, CLK, D, Q}: Q free where SET_B = RESET_B = 1, else
    as the asynchronous inputs (and the cell's priority) set it."""
    out = []
    for set_b, reset_b in ((1, 1), (0, 1), (1, 0), (0, 0)):
        pins = {"SET_B": set_b, "RESET_B": reset_b}
        qs = (0, 1) if set_b and reset_b else (next_q(None, pins, both_low_q),)
        for clk in (0, 1):
            for d in (0, 1):
                for q in qs:
                    out.append({"SET_B": set_b, "RESET_B": reset_b, "CLK": clk, "D": d, "Q": q})
    return out


def state_text(st):
    return " ".join(f"{p}={st[p]}" for p in ("SET_B", "RESET_B", "CLK", "D", "Q"))


@dataclass
class Run:
    """One transient's stimulus and what it expects."""
    drive: Drive
    stop: float
    cycles: list = field(default_factory=list)   # (cycle start, CLK rise start, CLK fall start, cycle end, D)
    checks: list = field(default_factory=list)   # (time, what, Q the cell's function names then)
    tour: list = field(default_factory=list)     # (time, state): each leakage state reached


class Timeline:
    """Builds a Run: events at the current time, the expected Q tracked (ideal events)."""

    def __init__(self, initial, both_low_q, q):
        self.drive = Drive(dict(initial))
        self.t = 0.0
        self.prio = both_low_q
        self.q = q
        self.checks = []

    def pins(self):
        return {p: self.drive.level(p) for p in INPUTS}

    def set(self, pin, level):
        """An input changes now; True when it did."""
        if self.drive.level(pin) == level:
            return False
        before = self.pins()
        self.drive.set(self.t, pin, level)
        now = self.pins()
        if pin == "CLK" and level and now["SET_B"] and now["RESET_B"]:
            self.q = before["D"]
        self.q = next_q(self.q, now, self.prio)
        return True

    def wait(self, dt, what=None):
        self.t += dt
        if what:
            self.checks.append((self.t, what, self.q))


def clock_cycle(tl, d, period, what):
    """One clock period on the timeline: D set a quarter period before the rising edge, the clock
    high for half a period; (start, rise, fall, end, d)."""
    start = tl.t
    tl.set("D", d)
    tl.wait(period / 4)
    rise = tl.t
    tl.set("CLK", 1)
    tl.wait(period / 2, f"{what} CLK high")
    fall = tl.t
    tl.set("CLK", 0)
    tl.wait(period / 4, f"{what} end")
    return start, rise, fall, tl.t, d


def delay_run(kd, both_low_q):
    """Run A (fine steps): a reset, cycle 0 taking D = 1 (Q rises) and cycle 1 taking D = 0 (Q
    falls): the delays; the asynchronous sequence (SET_B low, high; RESET_B low; SET_B low, both
    low: the priority; SET_B high; RESET_B high); then the state tour: each leakage state reached
    by forcing its stored value (SET_B or RESET_B low), setting CLK and D, releasing."""
    m = kd["main"]
    period, window, tour_w = m["period_ns"] * 1e-9, m["async_window_ns"] * 1e-9, m["tour_window_ns"] * 1e-9
    tl = Timeline({"CLK": 0, "D": 0, "SET_B": 1, "RESET_B": 0}, both_low_q, 0)
    tl.wait(m["reset_ns"] * 1e-9)
    tl.set("RESET_B", 1)
    tl.wait(window, "reset released")
    cycles = []
    for k, d in enumerate((1, 0)):
        cycles.append(clock_cycle(tl, d, period, f"cycle {k}"))
    for pin, level, what in (("SET_B", 0, "SET_B low"), ("SET_B", 1, "SET_B released"),
                             ("RESET_B", 0, "RESET_B low"), ("SET_B", 0, "SET_B and RESET_B low"),
                             ("SET_B", 1, "SET_B released, RESET_B low"), ("RESET_B", 1, "RESET_B released")):
        tl.set(pin, level)
        tl.wait(window, what)
    tour = []
    for st in states_of(both_low_q):
        force = ("SET_B", "RESET_B") if st["Q"] else ("RESET_B", "SET_B")
        steps = [[(force[1], 1), (force[0], 0)], [("CLK", st["CLK"]), ("D", st["D"])],
                 [("SET_B", st["SET_B"]), ("RESET_B", st["RESET_B"])]]
        for step in steps:
            if any([tl.set(pin, level) for pin, level in step]):
                tl.wait(tour_w)
        tl.checks.append((tl.t, f"state {state_text(st)}", tl.q))
        tour.append((tl.t, st))
    return Run(tl.drive, tl.t, cycles, tl.checks, tour)


def stream_run(kd, both_low_q):
    """Run B (coarser steps): a reset, then the energy stream's cycles."""
    m = kd["main"]
    period = m["period_ns"] * 1e-9
    tl = Timeline({"CLK": 0, "D": 0, "SET_B": 1, "RESET_B": 0}, both_low_q, 0)
    tl.wait(m["reset_ns"] * 1e-9)
    tl.set("RESET_B", 1)
    tl.wait(m["async_window_ns"] * 1e-9, "reset released")
    cycles = []
    for k, d in enumerate(energy_stream(kd)):
        cycles.append(clock_cycle(tl, d, period, f"stream cycle {k}"))
    return Run(tl.drive, tl.t, cycles, tl.checks)


def toggles(kd):
    ds = [0] + energy_stream(kd)
    return sum(a != b for a, b in zip(ds, ds[1:]))


def ramp_s(plan):
    """Full 0-100 % time (s) of the plan's input ramp."""
    return common.ramp_s(section(plan)["input_slew_ns"], plan)


# ---- netlists ---------------------------------------------------------------------------------

@dataclass
class Dut:
    key: str            # ours | kit_spice | kit_magic
    label: str
    netlist: common.Netlist
    both_low_q: int     # Q with SET_B and RESET_B both low (the cell's priority)
    area_um2: float


def _q_of(var):
    return {"H": 1, "L": 0}[str(var).upper()]


def duts(tpl, lib_dir, run_dir, plan, netlist=None, cell=None):
    kd = section(plan)
    cell = cell or cell_table.by_name(kd["cell"])
    if list(cell.kit_compare) != [kd["kit_hd"]] or cell.area_kit_hs != kd["kit_hs"]:
        raise ValueError(f"bench_plan.yaml kit_compare_dff kit cells ({kd['kit_hd']}, {kd['kit_hs']}) differ from "
                         f"cells.yaml's ({cell.kit_compare}, {cell.area_kit_hs})")
    spice = Path(netlist) if netlist else Path(lib_dir) / "spice" / f"{cell.name}.pex.spice"
    if not spice.is_file():
        raise FileNotFoundError(f"kit_dff bench: {spice} missing (build the library first)")
    ours = common.Netlist.from_file(spice)
    how = "extracted" if netlist is None else f"netlist {spice.name}"
    try:
        area = kitcompare.lef_area(Path(lib_dir) / f"dorow_{tpl}.lef", cell.name)
    except (KeyError, FileNotFoundError):
        if netlist is None:
            raise
        area = math.nan          # a netlist given by hand (before the layout) has no LEF
    kit = kd["kit_hd"]
    kit_ff = liberty_cell(kit_liberty("hd", kd["corners"][0]), kit)["ff"]
    raw = kitcompare.kit_raw_netlist([kit], run_dir)[kit]
    pex = kitcompare.kit_extracted_netlist(kit, run_dir)
    return [Dut("ours", f"{cell.name} ({tpl}, {how})", ours, _q_of(cell.ff["clear_preset_var1"]), area),
            Dut("kit_spice", f"kit {kit} (kit SPICE)", raw, _q_of(kit_ff["clear_preset_var1"]), kit_area("hd", kit)),
            Dut("kit_magic", f"kit {kit} (Magic-extracted kit layout)", pex, _q_of(kit_ff["clear_preset_var1"]),
                kit_area("hd", kit))]


# ---- decks ------------------------------------------------------------------------------------

def new_copy(tag, label):
    return common.Copy(tag, label, {p: (p, 1) for p in INPUTS}, {})


def pwl_text(drive, pin, vdd, ramp, stop):
    return " ".join(f"{t:.6e} {v:g}" for t, v in drive.pwl(pin, vdd, ramp, stop))


def copy_lines(c, dut, drive, vdd, ramp, stop, load_pf):
    """A copy of the cell: its own VPWR source, one PWL source per input (DC where drive is a
    state), loads on Q and Q_N."""
    nodes = common.supplies(c)
    nodes.update({p: c.node(p) for p in INPUTS + OUTPUTS})
    lines = [f"V{c.tag}_vpwr {c.vpwr} 0 {vdd}"]
    for p in INPUTS:
        if isinstance(drive, dict):
            lines.append(f"{c.src(p)} {c.node(p)} 0 {vdd * drive[p]:g}")
        else:
            lines.append(f"{c.src(p)} {c.node(p)} 0 PWL({pwl_text(drive, p, vdd, ramp, stop)})")
    lines.append(common.instance(c.tag, dut.netlist, nodes))
    if load_pf:
        lines += [f"C{c.tag}_{o} {c.node(o)} 0 {load_pf * 1e-12:.6e}" for o in OUTPUTS]
    return lines


def circuit(corner, title, dut, body, gmin):
    head, _ = common.header(corner, title)
    return "\n".join([head, f".option gmin={gmin:g}", f'.include "{dut.netlist.path}"'] + body + [".end"]) + "\n"


def _vecs(c):
    return " ".join([f"v({c.node(p)})" for p in INPUTS + OUTPUTS] + [f"i(v{c.tag}_vpwr)"]
                    + [f"i({c.src(p)})" for p in INPUTS])


def tran(step, stop):
    return f"tran {min(step, stop / 50):.4e} {stop:.6e} 0 {step:.4e}"


# ---- measurements -----------------------------------------------------------------------------

def measure_delays(raw, c, run, vdd, plan):
    t = raw["time"]
    mid = vdd * plan["thresholds"]["delay_pct"] / 100
    out = {}
    clk = common.vec(raw, f"v({c.node('CLK')})")
    for start, rise, fall, end, d in run.cycles:
        t_clk = common.crossing(t, clk, mid, True, rise, fall)
        for o in OUTPUTS:
            rising = bool(d) if o == "Q" else not d
            t_o = common.crossing(t, common.vec(raw, f"v({c.node(o)})"), mid, rising, rise, fall)
            out[(o, "rise" if rising else "fall")] = (t_o - t_clk) * 1e12
    return out


def measure_settled(raw, c, run, vdd, kd):
    """(what, output, expected bit, volts) at each window's end."""
    t, out = raw["time"], []
    for when, what, q in run.checks:
        for o, bit in (("Q", q), ("Q_N", 1 - q)):
            out.append((what, o, bit, common.value_at(t, common.vec(raw, f"v({c.node(o)})"), when - 1e-12)))
    return out


def measure_energy(raw, c, run, vdd):
    """(VPWR, CLK and D drivers) energy per cycle (fJ) over the run's cycles."""
    t = raw["time"]
    t0, t1 = run.cycles[0][0], run.cycles[-1][3]
    n = len(run.cycles)
    q_vpwr = -common.charge(t, common.vec(raw, f"i(v{c.tag}_vpwr)"), t0, t1)
    q_in = 0.0
    for p in ("CLK", "D"):
        i = -common.vec(raw, f"i({c.src(p)})")
        q_in += sum(common.charge(t, i, max(a, t0), min(b, t1))
                    for a, b in run.drive.high_intervals(p, run.stop) if min(b, t1) > max(a, t0))
    return vdd * q_vpwr / n * 1e15, vdd * q_in / n * 1e15


@dataclass
class Search:
    kind: str            # setup | hold
    edge: str            # D's edge the constraint names (Liberty rise_constraint: D rising)
    d0: int              # D before its edge
    q0: int              # Q forced before the clock edge
    captured: int        # Q the clock edge must store
    lo: float = None     # offset (s) that fails
    hi: float = None     # offset (s) that passes
    ref_ps: float = None  # CLK->Q at the far end
    far_ok: bool = None
    near_ok: bool = None
    runs: list = field(default_factory=list)    # (offset s, CLK->Q ps, passed)

    @property
    def bracketed(self):
        return bool(self.far_ok) and self.near_ok is False

    @property
    def value_ps(self):
        return self.hi * 1e12 if self.bracketed else math.nan

    @property
    def resolution_ps(self):
        return (self.hi - self.lo) * 1e12 if self.bracketed else math.nan


def new_search(kind, edge):
    d0 = 0 if edge == "rise" else 1
    if kind == "setup":          # D takes its new value before the edge: Q leaves the old one
        return Search(kind, edge, d0, d0, 1 - d0)
    return Search(kind, edge, d0, 1 - d0, d0)   # hold: D leaves the captured value after the edge


def search_drive(s, offset, sp, ramp):
    """A search run's levels: the old Q forced until release, CLK's 50 % point at clock_ns, D's
    50 % point `offset` before it (setup) or after it (hold)."""
    t_clk = sp["clock_ns"] * 1e-9
    drv = Drive({"CLK": 0, "D": s.d0, "SET_B": 0 if s.q0 else 1, "RESET_B": 1 if s.q0 else 0})
    drv.set(sp["release_ns"] * 1e-9, "SET_B" if s.q0 else "RESET_B", 1)
    drv.set(t_clk - ramp / 2, "CLK", 1)
    t_d = t_clk - offset if s.kind == "setup" else t_clk + offset
    drv.set(t_d - ramp / 2, "D", 1 - s.d0)
    return drv


def search_run(raw, c, s, vdd, plan, stop):
    """(stored, CLK->Q ps) of one search run: stored when Q and Q_N end settled at the value
    the edge must store."""
    kd = section(plan)
    t = raw["time"]
    mid = vdd * plan["thresholds"]["delay_pct"] / 100
    t_clk = common.crossing(t, common.vec(raw, f"v({c.node('CLK')})"), mid, True, 0.0, stop)
    q = common.vec(raw, f"v({c.node('Q')})")
    delay = (common.crossing(t, q, mid, bool(s.captured), t_clk, stop) - t_clk) * 1e12
    band = kd["settled_fraction"]
    stored = (common.settled(common.value_at(t, q, stop - 1e-12), vdd * s.captured, vdd, band)
              and common.settled(common.value_at(t, common.vec(raw, f"v({c.node('Q_N')})"), stop - 1e-12),
                                 vdd * (1 - s.captured), vdd, band))
    return stored, delay


def search_passes(stored, delay_ps, ref_ps, pushout):
    """The setup / hold criterion: the value stored and CLK->Q at most `pushout` over the
    reference (the far end's)."""
    return bool(stored) and math.isfinite(delay_ps) and delay_ps <= ref_ps * (1 + pushout)


# ---- one netlist at one corner: one ngspice session -------------------------------------------

def simulate_dut(dut, corner, run_dir, plan):
    """Every ngspice figure of one netlist at one corner, in one session (three circuits: the
    delay and energy runs, the leakage operating points, the setup / hold searches)."""
    kd, lk = section(plan), plan["leakage"]
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    vdd = CORNERS[corner][2]
    ramp = ramp_s(plan)
    fine, coarse = kd["max_step_ns"] * 1e-9, kd["stream_max_step_ns"] * 1e-9
    loads = kd["loads_pf"]
    t_start = time.perf_counter()
    name = f"kitdff_{dut.key}_{corner}"
    out = {"label": dut.label, "key": dut.key, "corner": corner, "area_um2": dut.area_um2, "source": "ngspice",
           "both_low_q": dut.both_low_q, "stream": (kd["energy"]["cycles"], toggles(kd))}
    run_a, run_b = delay_run(kd, dut.both_low_q), stream_run(kd, dut.both_low_q)
    copies = [new_copy(f"m{j}", dut.label) for j in range(len(loads))]
    body = [x for c, load in zip(copies, loads) for x in copy_lines(c, dut, run_a.drive, vdd, ramp, run_a.stop, load)]
    inner = [n for n in common.subckt_nets(dut.netlist) if n not in dut.netlist.ports]
    with ngspice.Session(circuit(corner, f"{dut.label} beside the kit: delays, energy", dut, body, lk["gmin"]),
                         run_dir, name) as s:
        # run A: delays, the asynchronous sequence, the state tour (every net of the first copy kept)
        probe = " ".join(f"v(x{copies[0].tag}.{n})" for n in inner)
        s.send([tran(fine, run_a.stop), f"write {name}_a.raw time {' '.join(_vecs(c) for c in copies)} {probe}"])
        raw = common.read_raw(run_dir / f"{name}_a.raw")
        out["delays_ps"] = {}
        out["settled"] = []
        for c, load in zip(copies, loads):
            for (o, e), v in measure_delays(raw, c, run_a, vdd, plan).items():
                out["delays_ps"][(o, e, load)] = v
            out["settled"] += [(load, *x) for x in measure_settled(raw, c, run_a, vdd, kd)]
        seeds = []
        t = raw["time"]
        for when, st in run_a.tour:
            at = when - 1e-12
            v = {n: common.value_at(t, common.vec(raw, f"v(x{copies[0].tag}.{n})"), at) for n in inner}
            v.update({o: common.value_at(t, common.vec(raw, f"v({copies[0].node(o)})"), at) for o in OUTPUTS})
            seeds.append(v)
        # run B: the energy stream, the same circuit with its sources altered, coarser steps
        cmds = [f"alter @{c.src(p)}[pwl] = [ {pwl_text(run_b.drive, p, vdd, ramp, run_b.stop)} ]"
                for c in copies for p in INPUTS]
        s.send(cmds + [tran(coarse, run_b.stop), f"write {name}_b.raw time {' '.join(_vecs(c) for c in copies)}"])
        raw = common.read_raw(run_dir / f"{name}_b.raw")
        out["energy_vpwr_fj"], out["energy_drivers_fj"] = {}, {}
        for c, load in zip(copies, loads):
            out["energy_vpwr_fj"][load], out["energy_drivers_fj"][load] = measure_energy(raw, c, run_b, vdd)
            out["settled"] += [(load, *x) for x in measure_settled(raw, c, run_b, vdd, kd)]

        # leakage: one copy per state at DC, each seeded (.nodeset) with its node voltages in the tour
        sts = [st for _, st in run_a.tour]
        sc = [new_copy(f"s{i}", dut.label) for i in range(len(sts))]
        body = []
        for c, st, seed in zip(sc, sts, seeds):
            c.state = {p: st[p] for p in INPUTS}
            body += copy_lines(c, dut, c.state, vdd, ramp, 0.0, 0.0)
            body.append(".nodeset " + " ".join([f"v(x{c.tag}.{n})={seed[n]:.6g}" for n in inner]
                                               + [f"v({c.node(o)})={seed[o]:.6g}" for o in OUTPUTS]))
        (run_dir / f"{name}_op.cir").write_text(circuit(corner, f"{dut.label} leakage states", dut, body, lk["gmin"]))
        s.send([f"source {name}_op.cir", "op", f"write {name}_op.raw", f"option gmin={lk['gmin_check']:g}", "op",
                f"write {name}_opcheck.raw"])
        op, opc = common.read_raw(run_dir / f"{name}_op.raw"), common.read_raw(run_dir / f"{name}_opcheck.raw")
        leak = [common.static_power(c, op, vdd) * 1e12 for c in sc]
        leak_chk = [common.static_power(c, opc, vdd) * 1e12 for c in sc]
        out["leakage_pw"] = sum(leak) / len(leak)
        out["leakage_check_pw"] = sum(leak_chk) / len(leak_chk)
        out["leakage_states"] = [(state_text(st), a, b) for st, a, b in zip(sts, leak, leak_chk)]
        out["levels"] = [(state_text(st), o, bit, float(common.vec(op, f"v({c.node(o)})")[0]))
                         for st, c in zip(sts, sc) for o, bit in (("Q", st["Q"]), ("Q_N", 1 - st["Q"]))]

        # setup and hold: four bisections side by side, D's sources altered between runs
        sp = kd["search"]
        stop = sp["stop_ns"] * 1e-9
        far, near = sp["far_ns"] * 1e-9, sp["near_ns"] * 1e-9
        searches = [new_search(k, e) for k, e in SEARCHES]
        hc = [new_copy(f"h{i}", dut.label) for i in range(len(searches))]
        body = [x for srch, c in zip(searches, hc)
                for x in copy_lines(c, dut, search_drive(srch, far, sp, ramp), vdd, ramp, stop, loads[0])]
        (run_dir / f"{name}_search.cir").write_text(circuit(corner, f"{dut.label} setup and hold", dut, body,
                                                            lk["gmin"]))
        s.send([f"source {name}_search.cir"])

        def run(offsets, k):
            cmds = [f"alter @{c.src('D')}[pwl] = [ {pwl_text(search_drive(srch, off, sp, ramp), 'D', vdd, ramp, stop)} ]"
                    for srch, c, off in zip(searches, hc, offsets)]
            s.send(cmds + [tran(fine, stop), f"write {name}_search{k}.raw time {' '.join(_vecs(c) for c in hc)}"])
            r = common.read_raw(run_dir / f"{name}_search{k}.raw")
            return [search_run(r, c, srch, vdd, plan, stop) for srch, c in zip(searches, hc)]
        for srch, (stored, d) in zip(searches, run([far] * len(searches), 0)):
            srch.ref_ps, srch.hi = d, far
            srch.far_ok = search_passes(stored, d, d, sp["pushout"])
            srch.runs.append((far, d, srch.far_ok))
        for srch, (stored, d) in zip(searches, run([near] * len(searches), 1)):
            srch.lo = near
            srch.near_ok = search_passes(stored, d, srch.ref_ps, sp["pushout"])
            srch.runs.append((near, d, srch.near_ok))
        for k in range(sp["steps"]):
            mids = [(srch.lo + srch.hi) / 2 for srch in searches]
            for srch, m, (stored, d) in zip(searches, mids, run(mids, k + 2)):
                ok = search_passes(stored, d, srch.ref_ps, sp["pushout"])
                srch.runs.append((m, d, ok))
                if srch.bracketed:
                    if ok:
                        srch.hi = m
                    else:
                        srch.lo = m
        out["searches"] = searches
        out["setup_ps"] = {x.edge: x.value_ps for x in searches if x.kind == "setup"}
        out["hold_ps"] = {x.edge: x.value_ps for x in searches if x.kind == "hold"}
    out["seconds"] = time.perf_counter() - t_start
    return out


# The kit's netlists measure the same for every template: once per corner and plan in a session.
_KIT = {}
_KIT_LOCK = threading.Lock()


def simulate_kit(dut, corner, run_dir, plan):
    key = (dut.key, str(dut.netlist.path.name), corner, repr(section(plan)), repr(plan["leakage"]),
           repr(plan["thresholds"]))
    with _KIT_LOCK:
        lock = _KIT.setdefault(key, (threading.Lock(), {}))
    with lock[0]:
        if "rows" not in lock[1]:
            lock[1]["rows"] = simulate_dut(dut, corner, run_dir, plan)
        return lock[1]["rows"]


# ---- Liberty ----------------------------------------------------------------------------------

def kit_liberty(family, corner):
    """The kit's Liberty of a family at a corner; None where the kit ships none (hs: tt only)."""
    if family == "hd":
        return kit_file("libs.ref", "sky130_fd_sc_hd", "lib", f"sky130_fd_sc_hd__{corner}.lib")
    try:
        return flow_platform_file("lib", f"sky130_fd_sc_hs__{corner}.lib")
    except NoKitError:
        flow_platform_file("lib")          # the platform itself must exist: only the corner is missing
        return None


def liberty_cell(path, cell):
    """One cell of a Liberty file (dorow.views.liberty.read_liberty form), parsed from the library
    header and that cell alone (the kit's files are large)."""
    from ..views.liberty import read_liberty
    text = Path(path).read_text()
    head = text[:text.index("cell (")] if "cell (" in text else text[:re.search(r"\bcell\s*\(", text).start()]
    return read_liberty(path, text=head + cell_text(text, cell) + "\n}\n")["cells"][cell]


def _table(t):
    """A read_liberty table as common.lookup takes it (a 1-D table: one value per index_1 row)."""
    if t["index_2"] is None:
        return t["index_1"], None, [[v] for v in t["values"][0]]
    return t["index_1"], t["index_2"], t["values"]


def _mean(xs):
    xs = [x for x in xs if x is not None and math.isfinite(x)]
    return sum(xs) / len(xs) if xs else math.nan


def liberty_row(c, label, corner, plan, area=None):
    """A Liberty cell's figures at the bench's slew and loads, in the bench's units: delays of the
    rising_edge groups, setup and hold at (CLK slew, D slew), energy per cycle as the bench
    defines it (a model from the internal power tables, below), cell_leakage_power."""
    kd = section(plan)
    slew, loads, vdd = kd["input_slew_ns"], kd["loads_pf"], CORNERS[corner][2]
    pins = c["pins"]
    out = {"label": label, "key": "liberty", "corner": corner, "source": "Liberty",
           "area_um2": c["area"] if area is None else area, "delays_ps": {}, "setup_ps": {}, "hold_ps": {}}
    for o in OUTPUTS:
        groups = [g for g in pins[o]["timing"] if g["related_pin"] == "CLK" and g["timing_type"] == "rising_edge"]
        for load in loads:
            for e in ("rise", "fall"):
                vals = [common.lookup(_table(g[f"cell_{e}"]), slew, load) for g in groups if f"cell_{e}" in g]
                out["delays_ps"][(o, e, load)] = max(vals) * 1e3 if vals else math.nan
    for kind in ("setup", "hold"):
        groups = [g for g in pins["D"]["timing"] if g["related_pin"] == "CLK" and g["timing_type"] == f"{kind}_rising"]
        for e in ("rise", "fall"):
            vals = [common.lookup(_table(g[f"{e}_constraint"]), slew, slew) for g in groups if f"{e}_constraint" in g]
            out[f"{kind}_ps"][e] = max(vals) * 1e3 if vals else math.nan
    # energy per cycle at the stream's activity a: CLK's internal rise + fall every cycle; per
    # toggle of Q (a per cycle, half rises) the mean of Q's and of Q_N's rise and fall internal
    # power (related CLK, at the first load), the load's C x VDD^2 (one output rises) and the
    # mean of D's rise and fall internal power. Drivers: C_CLK x VDD^2 per cycle, C_D x VDD^2
    # per D rise (a / 2 per cycle).
    a = kd["energy"]["activity"]
    load = loads[0]

    def pin_power(pin, related=None, at_load=None):
        groups = [g for g in pins[pin]["internal_power"] if g["related_pin"] == related]
        return _mean([sum(common.lookup(_table(g[q]), slew, at_load) if g[q]["index_2"] else
                          common.lookup(_table(g[q]), slew) for q in ("rise_power", "fall_power"))
                      for g in groups if {"rise_power", "fall_power"} <= set(g)])
    e = pin_power("CLK") + pin_power("D") * a / 2
    e += a / 2 * (pin_power("Q", "CLK", load) + pin_power("Q_N", "CLK", load)) + a * load * vdd * vdd
    out["energy_vpwr_fj"] = {load: e * 1e3}
    out["energy_drivers_fj"] = {load: (pins["CLK"]["capacitance"] + a / 2 * pins["D"]["capacitance"]) * vdd * vdd * 1e3}
    out["leakage_pw"] = c["cell_leakage_power"] * 1e3
    out["both_low_q"] = _q_of(c["ff"]["clear_preset_var1"]) if c.get("ff", {}).get("clear_preset_var1") else None
    return out


def liberty_rows(tpl, lib_dir, corner, plan, cell_name):
    kd = section(plan)
    rows = [liberty_row(liberty_cell(kit_liberty("hd", corner), kd["kit_hd"]),
                        f"kit {kd['kit_hd']} (Liberty {corner})", corner, plan)]
    hs = kit_liberty("hs", corner)
    if hs is not None:
        rows.append(liberty_row(liberty_cell(hs, kd["kit_hs"]), f"kit {kd['kit_hs']} (Liberty {corner})",
                                corner, plan))
    ours = entries.liberty_path(lib_dir, tpl, corner)
    if ours.is_file() and re.search(rf'\bcell\s*\(\s*"?{re.escape(cell_name)}"?\s*\)', ours.read_text()):
        rows.append(liberty_row(liberty_cell(ours, cell_name), f"{cell_name} (our Liberty {corner})",
                                corner, plan))
    return rows


# ---- the bench --------------------------------------------------------------------------------

def simulate(tpl, lib_dir, run_dir, plan=None, netlist=None, cell=None, corners=None):
    """Our cell of one template beside the kit at the plan's corners. netlist replaces the
    extracted dorow_dffsr_1 netlist (before the layout exists: the hand CDL); cell replaces the
    cell table's row. Returns {"template", "corners": {corner: {"rows": [row dict]}}, "seconds",
    "hs_corners"}; rows: ours, the kit's SPICE, the kit's Magic extraction, then the Liberty rows."""
    plan = plan or common.load_plan()
    kd = section(plan)
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    t0 = time.perf_counter()
    cell = cell or cell_table.by_name(kd["cell"])
    ds = duts(tpl, lib_dir, run_dir, plan, netlist, cell)
    out = {"template": tpl, "corners": {}, "netlist": str(ds[0].netlist.path), "how": ds[0].label}
    for corner in corners or kd["corners"]:
        rows = [simulate_dut(d, corner, run_dir / corner, plan) if d.key == "ours"
                else simulate_kit(d, corner, run_dir / corner, plan) for d in ds]
        rows += liberty_rows(tpl, lib_dir, corner, plan, cell.name)
        out["corners"][corner] = {"rows": rows}
    out["hs_corners"] = [k for k in kd["corners"] if kit_liberty("hs", k) is not None]
    out["seconds"] = time.perf_counter() - t0
    return out


# ---- gates ------------------------------------------------------------------------------------

def level_ok(volts, bit, vdd, limit_v):
    return common.level_ok(volts, vdd * bit, limit_v)


def failures(figures, plan=None):
    """The bench's own gates that missed, as (check, text), over {tpl: simulate()}:
    kit dff settled  an output off its rail at a window's end of the main run (the bench is wrong)
    kit dff level    R8: Q or Q_N off its rail by more than max_level_loss_v in a leakage state
    kit dff gmin     a leakage moving more than gmin_max_relative when gmin is lowered
    kit dff search   a setup / hold search whose far end fails or near end passes (no boundary)
    kit dff figure   a delay, constraint window, energy or leakage not measured or not physical"""
    plan = plan or common.load_plan()
    kd, lk = section(plan), plan["leakage"]
    out = []
    for tpl, f in figures.items():
        for corner, cf in f["corners"].items():
            vdd = CORNERS[corner][2]
            for r in cf["rows"]:
                if r["source"] != "ngspice":
                    continue
                where = f"{tpl} {corner} {r['label']}"
                for load, what, o, bit, v in r["settled"]:
                    if not common.settled(v, vdd * bit, vdd, kd["settled_fraction"]):
                        out.append(("kit dff settled", f"{where} {load * 1e3:g} fF: {o} at {v:.3f} V after {what} "
                                                       f"(expected {vdd * bit:.2f} V)"))
                for st, o, bit, v in r["levels"]:
                    if not level_ok(v, bit, vdd, kd["max_level_loss_v"]):
                        out.append(("kit dff level", f"{where} state {st}: {o} at {v:.3f} V (expected "
                                                     f"{vdd * bit:.2f} V within {kd['max_level_loss_v']:g} V)"))
                if not common.within(r["leakage_check_pw"], r["leakage_pw"], lk["gmin_max_relative"]):
                    out.append(("kit dff gmin", f"{where}: leakage {r['leakage_pw']:.3f} pW at gmin {lk['gmin']:g}, "
                                                f"{r['leakage_check_pw']:.3f} pW at {lk['gmin_check']:g}"))
                for s in r["searches"]:
                    if not s.bracketed:
                        out.append(("kit dff search", f"{where} {s.kind} D {s.edge}: far end "
                                                      f"{'passes' if s.far_ok else 'FAILS'}, near end "
                                                      f"{'PASSES' if s.near_ok else 'fails'}"))
                bad = [k for k, v in r["delays_ps"].items() if not (math.isfinite(v) and v > 0)]
                # an unbracketed search has no value: the search gate above reports it
                window = [s.edge for s in r["searches"] if s.kind == "setup" and s.bracketed
                          and all(h.bracketed for h in r["searches"] if h.kind == "hold" and h.edge == s.edge)
                          and not r["setup_ps"][s.edge] + r["hold_ps"][s.edge] > 0]
                if bad or window or not r["energy_vpwr_fj"][kd["loads_pf"][0]] > 0 or not r["leakage_pw"] > 0:
                    out.append(("kit dff figure", f"{where}: delays {bad}, setup + hold not positive for D {window}, "
                                                  f"energy {r['energy_vpwr_fj']}, leakage {r['leakage_pw']}"))
    return out


# ---- report -----------------------------------------------------------------------------------

def _f(x, fmt):
    return "-" if x is None or (isinstance(x, float) and not math.isfinite(x)) else format(x, fmt)


def _pct(ours, kit):
    if not (math.isfinite(ours) and math.isfinite(kit)) or kit == 0:
        return ""
    return f" ({(ours - kit) / abs(kit) * 100:+.0f} %)"


def _diff_ps(ours, kit):
    if not (math.isfinite(ours) and math.isfinite(kit)):
        return ""
    return f" ({ours - kit:+.0f})"


def row_by(rows, key, label_part=None):
    for r in rows:
        if r["key"] == key and (label_part is None or label_part in r["label"]):
            return r
    return None


def tables(rows, plan):
    """Three tables of one template and corner: delays, setup and hold, area / energy / leakage.
    Beside each kit figure, ours against it: percent (delays, energy, leakage, area), ps (setup,
    hold, which cross zero)."""
    kd = section(plan)
    l0, l1 = kd["loads_pf"]
    ours = rows[0]
    cols = [(o, e, l) for l in (l0, l1) for o in OUTPUTS for e in ("rise", "fall")]
    lines = ["| cell (netlist) | " + " | ".join(f"CLK->{o} {e} @{l * 1e3:g} fF ps" for o, e, l in cols) + " |",
             "|---" * (len(cols) + 1) + "|"]
    for r in rows:
        lines.append(f"| {r['label']} | " + " | ".join(
            _f(r["delays_ps"][k], ".1f") + ("" if r is ours else _pct(ours["delays_ps"][k], r["delays_ps"][k]))
            for k in cols) + " |")
    lines += ["", "| cell (netlist) | setup D rise ps | setup D fall ps | hold D rise ps | hold D fall ps |",
              "|---|---|---|---|---|"]
    for r in rows:
        cells = []
        for kind in ("setup", "hold"):
            for e in ("rise", "fall"):
                v = r[f"{kind}_ps"][e]
                cells.append(_f(v, ".1f") + ("" if r is ours else _diff_ps(ours[f"{kind}_ps"][e], v)))
        lines.append(f"| {r['label']} | " + " | ".join(cells) + " |")
    lines += ["", f"| cell (netlist) | area um2 | energy/cycle VPWR @{l0 * 1e3:g} fF fJ | CLK + D drivers fJ | "
                  f"leakage pW |", "|---|---|---|---|---|"]
    for r in rows:
        other = r is not ours
        lines.append(
            f"| {r['label']} | {_f(r['area_um2'], '.2f')}{_pct(ours['area_um2'], r['area_um2']) if other else ''} | "
            f"{_f(r['energy_vpwr_fj'][l0], '.1f')}"
            f"{_pct(ours['energy_vpwr_fj'][l0], r['energy_vpwr_fj'][l0]) if other else ''} | "
            f"{_f(r['energy_drivers_fj'][l0], '.1f')}"
            f"{_pct(ours['energy_drivers_fj'][l0], r['energy_drivers_fj'][l0]) if other else ''} | "
            f"{_f(r['leakage_pw'], '.1f')}{_pct(ours['leakage_pw'], r['leakage_pw']) if other else ''} |")
    return lines


def definitions(plan, hs_corners):
    kd, lk = section(plan), plan["leakage"]
    m, e, sp = kd["main"], kd["energy"], kd["search"]
    slew = kd["input_slew_ns"] * 1e3
    l0, l1 = (x * 1e3 for x in kd["loads_pf"])
    hs = ", ".join(hs_corners) if hs_corners else "none"
    return (
        f"One ngspice session per netlist and corner (dorow.bench.kitdff; plan dorow/bench/bench_plan.yaml "
        f"kit_compare_dff), every netlist on the same stimulus: ideal ramps of {slew:g} ps (20-80 %) on CLK, D, SET_B "
        f"and RESET_B, Q and Q_N both loaded with {l0:g} fF or {l1:g} fF, delays 50 %-50 %. CLK->Q and CLK->Q_N: "
        f"a {m['period_ns']:g} ns clock after a reset, D changing a quarter period before the rising edge. "
        f"Setup and hold of D (Liberty sense: rise_constraint for D rising), each by bisection with the same criterion "
        f"for every netlist: a run fails when Q ends off the value the edge must store or CLK->Q is more than "
        f"{sp['pushout'] * 100:g} % over the run with D {sp['far_ns']:g} ns from the edge (the kit Liberty's "
        f"violation_delay_degrade_pct is 10); the bracket {sp['near_ns']:g} .. {sp['far_ns']:g} ns, {sp['steps']} steps, "
        f"the smallest passing offset reported (resolution "
        f"{(sp['far_ns'] - sp['near_ns']) / 2 ** sp['steps'] * 1e3:.2f} ps); a negative hold: D may change before "
        f"the edge. Energy per cycle: {e['cycles']} cycles of a fixed pseudo-random D stream (seed {e['seed']}, a "
        f"toggle with probability {e['activity']:g} per cycle), VDD x charge from VPWR per cycle with {l0:g} fF on Q "
        f"and Q_N (the loads' C x VDD^2 included); apart, VDD x the charge the CLK and D drivers deliver while rising "
        f"or high (what a CMOS driver pays). Leakage: the mean over every reachable state (SET_B, RESET_B, CLK, D and "
        f"the stored value; SET_B and RESET_B both low as each cell's priority: ours clears, the kit's dfbbp_1 "
        f"presets) of VDD x (current from VPWR + current out of every input held high), each state's operating point "
        f"seeded with the node voltages of a run that reaches it, at gmin {lk['gmin']:g} S; the same at "
        f"{lk['gmin_check']:g} S agrees within {lk['gmin_max_relative'] * 100:g} %. The kit's SPICE netlist carries no "
        f"parasitics and no drain/source areas (it flatters the kit); the Magic-extracted kit layout is extracted as our "
        f"cells are, the comparable row. Liberty rows: the kit's hd Liberty and its hs Liberty (of the bench's "
        f"corners, the kit ships the hs Liberty at {hs}) at the same slew and loads, setup and hold at (CLK slew, "
        f"D slew) = ({slew:g}, {slew:g}) ps interpolated in the kit's constraint tables; energy from the internal "
        f"power tables: CLK's rise + fall each cycle, per toggle (probability {e['activity']:g}) the mean rise/fall "
        f"internal power of Q, of Q_N (related CLK, "
        f"{l0:g} fF) and of D plus C_load x VDD^2, drivers C_CLK x VDD^2 + {e['activity']:g} / 2 x C_D x VDD^2 (a "
        f"model, not a measurement); leakage cell_leakage_power. Area: LEF SIZE (ours, kit hd), Liberty (kit hs). "
        f"Beside each kit figure, ours against it: percent for delay, energy, leakage and area, ps for setup and hold "
        f"(which cross zero).")


def _than(ours, kit, less, more):
    return less if ours < kit else more


def findings(figures, plan):
    """What the tables show, figures quoted from them."""
    kd = section(plan)
    l0, l1 = kd["loads_pf"]
    out = []
    for tpl, f in figures.items():
        for corner, cf in f["corners"].items():
            rows = cf["rows"]
            ours, kit, raw = rows[0], row_by(rows, "kit_magic"), row_by(rows, "kit_spice")
            lib = row_by(rows, "liberty", f"kit {kd['kit_hd']} (Liberty")

            def worst(r, load):
                return max(r["delays_ps"][(o, e, load)] for o in OUTPUTS for e in ("rise", "fall"))
            w_o, w_k = [worst(ours, x) for x in (l0, l1)], [worst(kit, x) for x in (l0, l1)]
            speed = ", ".join(f"{a:.0f} against {b:.0f} ps at {x * 1e3:g} fF ({_than(a, b, 'faster', 'slower')})"
                              for a, b, x in zip(w_o, w_k, (l0, l1)))
            win_o = {e: ours["setup_ps"][e] + ours["hold_ps"][e] for e in ("rise", "fall")}
            win_k = {e: kit["setup_ps"][e] + kit["hold_ps"][e] for e in ("rise", "fall")}
            s_o, s_k = max(ours["setup_ps"].values()), max(kit["setup_ps"].values())
            e_o, e_k = ours["energy_vpwr_fj"][l0], kit["energy_vpwr_fj"][l0]
            d_o, d_k = ours["energy_drivers_fj"][l0], kit["energy_drivers_fj"][l0]
            area = ("no layout yet" if not math.isfinite(ours["area_um2"]) else
                    f"{ours['area_um2']:.2f} um2 against {kit['area_um2']:.2f} um2 "
                    f"({_than(ours['area_um2'], kit['area_um2'], 'smaller', 'larger')})")
            text = (f"{tpl} {corner}: area {area}. Worst CLK->Q/Q_N against the extracted kit dfbbp_1: {speed}; "
                    f"the kit's own SPICE netlist reads {worst(raw, l0):.0f} ps at {l0 * 1e3:g} fF. Worst setup "
                    f"{s_o:.0f} ps against {s_k:.0f} ps; setup + hold window {win_o['rise']:.0f} (D rise) / "
                    f"{win_o['fall']:.0f} (D fall) ps "
                    f"against {win_k['rise']:.0f} / {win_k['fall']:.0f} ps. Energy per cycle from VPWR {e_o:.1f} fJ "
                    f"against {e_k:.1f} fJ ({_than(e_o, e_k, 'less', 'more')}), the CLK and D drivers {d_o:.1f} fJ "
                    f"against {d_k:.1f} fJ ({_than(d_o, d_k, 'less', 'more')}). Leakage {ours['leakage_pw']:.0f} pW "
                    f"against {kit['leakage_pw']:.0f} pW.")
            if lib:
                text += (f" The kit's {corner} Liberty gives the cell {lib['leakage_pw']:.0f} pW of leakage, "
                         f"{lib['leakage_pw'] / kit['leakage_pw']:.2g} times what its extracted layout leaks here.")
            out.append(text)
    out.append("Why: every device of ours is a standard-threshold nfet_01v8 / pfet_01v8, where the kit's pull-ups are "
               "pfet_01v8_hvt: ours leaks more and its pull-ups are stronger. Our Q and Q_N are each one inverter from a "
               "storage node (s1 and the slave AOI's output); the kit's Q is two inverters and its Q_N one behind its "
               "slave storage node. Our CLK pin drives the two-finger clock inverter and four clocked devices (eight "
               "gates) where the kit's drives one inverter: our clock driver pays more. Our master stores on an AOI21 "
               "whose pull-up is two 0.42 um pfets in series, on the path D rising crosses before the edge. The kit's "
               "own SPICE netlist has no parasitics and no junction areas and reads faster than its extracted layout: "
               "only the extracted rows compare like with like.")
    return " ".join(out)


def report(figures, plan=None):
    """lib/reports/dorow_dffsr_1_vs_kit.md from {tpl: simulate()}."""
    plan = plan or common.load_plan()
    kd = section(plan)
    hs = next(iter(figures.values()))["hs_corners"] if figures else []
    lines = [f"# {kd['cell']} beside the kit's {kd['kit_hd'].split('__')[1]} (R5.2)", "", definitions(plan, hs), ""]
    for tpl, f in figures.items():
        for corner, cf in f["corners"].items():
            lines += [f"## {tpl} {corner}", ""] + tables(cf["rows"], plan) + [""]
            cycles, flips = cf["rows"][0]["stream"]
            lines += [f"Energy stream: {cycles} cycles, {flips} toggles of D.", ""]
    lines += ["## What it shows", "", findings(figures, plan), ""]
    return "\n".join(lines)


def datasheet_section(figures, tpl, plan=None):
    """The markdown lines of our datasheet's section beside the kit (one template, every corner):
    ours, the extracted kit cell and the kit's hd Liberty."""
    plan = plan or common.load_plan()
    kd = section(plan)
    l0, l1 = kd["loads_pf"]
    f = figures[tpl] if "corners" not in figures else figures
    lines = [f"## Beside the kit (ngspice bench, {kd['input_slew_ns'] * 1e3:g} ps input ramps)", "",
             f"| corner | cell (netlist) | worst CLK->Q/Q_N @{l0 * 1e3:g} fF ps | @{l1 * 1e3:g} fF ps | "
             f"setup rise / fall ps | hold rise / fall ps | energy/cycle fJ | leakage pW |",
             "|---|---|---|---|---|---|---|---|"]
    for corner, cf in f["corners"].items():
        for r in cf["rows"]:
            if r["key"] not in ("ours", "kit_magic") and not r["label"].startswith(f"kit {kd['kit_hd']} (Liberty"):
                continue
            w = [max(r["delays_ps"][(o, e, l)] for o in OUTPUTS for e in ("rise", "fall")) for l in (l0, l1)]
            lines.append(f"| {corner} | {r['label']} | {_f(w[0], '.1f')} | {_f(w[1], '.1f')} | "
                         f"{_f(r['setup_ps']['rise'], '.1f')} / {_f(r['setup_ps']['fall'], '.1f')} | "
                         f"{_f(r['hold_ps']['rise'], '.1f')} / {_f(r['hold_ps']['fall'], '.1f')} | "
                         f"{_f(r['energy_vpwr_fj'][l0], '.1f')} | {_f(r['leakage_pw'], '.1f')} |")
    lines += ["", f"Energy per cycle from VPWR at {kd['energy']['activity'] * 100:g} % data activity, loads' C x VDD^2 "
                  f"included; leakage: mean over the reachable states. Details: lib/reports/{REPORT}.", ""]
    return lines


def summary_lines(figures, plan=None):
    """One line per template, corner and row (ours and the kit's, measured and from the Liberty
    files), for the test run's closing summary: CLK->Q rise / fall at the first load, setup and
    hold (D rise / fall), energy per cycle (VPWR), leakage, area."""
    plan = plan or common.load_plan()
    load = section(plan)["loads_pf"][0]
    out = []
    for tpl, f in figures.items():
        for corner, c in f["corners"].items():
            for r in c["rows"]:
                d = r.get("delays_ps", {})
                clk_q = "/".join(_f(d.get(("Q", e, load), math.nan), ".0f") for e in ("rise", "fall"))
                setup = "/".join(_f(r.get("setup_ps", {}).get(e, math.nan), ".0f") for e in ("rise", "fall"))
                hold = "/".join(_f(r.get("hold_ps", {}).get(e, math.nan), ".0f") for e in ("rise", "fall"))
                energy = r.get("energy_vpwr_fj", {}).get(load, math.nan)
                out.append(f"{tpl} {corner.split('_')[0]} {r['label']}: CLK->Q rise/fall {clk_q} ps at "
                           f"{load * 1e3:.0f} fF, setup {setup} ps, hold {hold} ps (D rise/fall), energy/cycle "
                           f"{_f(energy, '.1f')} fJ, leakage {_f(r.get('leakage_pw', math.nan), '.1f')} pW, "
                           f"area {_f(r.get('area_um2', math.nan), '.2f')} um2")
    return out
