"""What the benches share: the plan, netlist copies with their own ideal sources, the deck, the
raw-file reader and the measurements (crossings, charges) done in Python on the waveforms.

Nothing here comes from the characterizer (dorow/charz): no `.meas`, no `alter` loop.
A bench is one transient in which every device under test is a separate copy with its own
supply and input sources (ideal, so copies cannot disturb each other), plus copies held at
each valid input state for the operating points (leakage, static levels).

Energy of a copy (the definition every bench uses):
    E = VDD * (Q_VPWR + sum over input sources of Q_in while that input is high or rising)
Q_VPWR is the charge the copy's VPWR source delivers; Q_in the charge an input source
delivers from the start of its rising ramp to the start of its next falling ramp. A CMOS
driver pays VDD * (charge it delivers while its pull-up is on) from its supply and nothing
while its pull-down is on, so this is what the cell costs in a CMOS-driven netlist; it counts
what the diffusion inputs of a pass cell draw from their drivers (load charge included).
Leakage uses the same definition at DC: VDD * (I_VPWR + sum of currents out of high inputs).
"""
import math
import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
import yaml

from ..functional import evaluate, header, parse_function
from ..kitref import cell_text
from ..tools import ngspice

PLAN_PATH = Path(__file__).with_name("bench_plan.yaml")


def load_plan(path=PLAN_PATH):
    return yaml.safe_load(Path(path).read_text())


def ramp_s(slew_ns, plan):
    """Full 0-100 % time (s) of a linear ramp whose lower-upper threshold time is slew_ns."""
    th = plan["thresholds"]
    return slew_ns * 1e-9 / ((th["slew_upper_pct"] - th["slew_lower_pct"]) / 100.0)


# ---- netlists -------------------------------------------------------------------------------

def subckt_ports(text, name):
    """Ports of `.subckt name` in a netlist text (continuation lines joined)."""
    text = re.sub(r"\n\+", " ", text)
    m = re.search(rf"^\.subckt[ \t]+{re.escape(name)}((?:[ \t]+[^\s=]+(?=\s|$))*)", text, re.M | re.I)
    if not m:
        raise ValueError(f"no .subckt {name}")
    return m.group(1).split()


def subckt_text(text, name):
    """The `.subckt name` ... `.ends` block of a multi-cell netlist."""
    m = re.search(rf"^\.subckt[ \t]+{re.escape(name)}\b.*?^\.ends\b[^\n]*\n?", text, re.M | re.S | re.I)
    if not m:
        raise ValueError(f"no .subckt {name}")
    return m.group(0)


@dataclass
class Netlist:
    """One subcircuit definition usable in a deck: its file, name and port order."""
    name: str            # subckt name
    path: Path           # file holding the definition (included once per deck)
    ports: list

    @classmethod
    def from_file(cls, path, name=None):
        text = Path(path).read_text()
        if name is None:
            name, _ = ngspice.subckt(path)
        return cls(name, Path(path).resolve(), subckt_ports(text, name))


# ---- copies ---------------------------------------------------------------------------------

SUPPLY_PORTS = {"VPWR": "pwr", "VPB": "pwr", "VGND": "gnd", "VNB": "gnd"}


def subckt_nets(netlist):
    """Every net of a subcircuit (a Netlist), ports first, then the others in the order its
    element lines name them (ground left out); an element kind not read raises."""
    text = re.sub(r"\n\+", " ", Path(netlist.path).read_text())
    body = subckt_text(text, netlist.name).splitlines()[1:-1]
    nets = list(netlist.ports)
    for line in body:
        tok = line.split()
        if not tok or tok[0][0] in "*.":
            continue
        kind = tok[0][0].upper()
        if kind == "X":           # the last plain token before the parameters is the subcircuit
            nodes = [t for t in tok[1:] if "=" not in t][:-1]
        elif kind == "M":
            nodes = tok[1:5]
        elif kind in "CRDVL":
            nodes = tok[1:3]
        else:
            raise ValueError(f"{netlist.path}: element {tok[0]} not read")
        nets += [n for n in nodes if n not in nets and n != "0"]
    return nets


@dataclass
class Copy:
    """One device under test: instances, its own VPWR source, one source per driven input.

    sources: {source pin: (independent input, polarity)}: polarity 1 drives the input as it
    is, 0 as its inverse (a complementary pin). outputs: {output node label: function text of
    the independent inputs}. Node names are prefixed with the tag.
    """
    tag: str
    label: str
    sources: dict
    outputs: dict
    load_pf: float = 0.0
    lines: list = field(default_factory=list)
    state: dict = None       # fixed input state (operating-point copies); None: the sequence

    def node(self, pin):
        return f"{self.tag}_{pin}"

    @property
    def vpwr(self):
        return f"{self.tag}_vpwr"

    def src(self, pin):
        return f"v{self.tag}_{pin}".lower()

    def pin_state(self, state):
        """A state of the independent inputs with every driven pin added (a complementary pin the
        inverse of its input), so an output function over the cell's pins can be evaluated."""
        return {**state, **{p: (state[n] if pol else 1 - state[n]) for p, (n, pol) in self.sources.items()}}


def instance(inst_name, netlist, nodes):
    """`Xname n1 n2 ... subckt` with every port mapped through `nodes` (supplies by role)."""
    missing = [p for p in netlist.ports if p not in nodes]
    if missing:
        raise ValueError(f"{netlist.name}: ports {missing} not connected")
    return f"X{inst_name} {' '.join(nodes[p] for p in netlist.ports)} {netlist.name}"


def supplies(copy):
    return {p: (copy.vpwr if role == "pwr" else "0") for p, role in SUPPLY_PORTS.items()}


def single_cell(tag, label, netlist, sources, outputs, load_pf, state=None):
    """A copy made of one cell whose input pins are driven by sources (pin -> (input, pol))
    and whose outputs {pin: function} are loaded with load_pf each."""
    c = Copy(tag, label, sources, {}, load_pf, state=state)
    nodes = supplies(c)
    nodes.update({p: c.node(p) for p in sources})
    for pin, func in outputs.items():
        nodes[pin] = c.node(pin)
        c.outputs[c.node(pin)] = func
    c.lines.append(instance(tag, netlist, nodes))
    return c


def with_inverters(tag, label, xor, inv, load_pf, state=None):
    """Our PTL cell plus the two inverters it needs when only A and B exist: A, B come from
    sources; dorow_inv_1 instances make A_N and B_N."""
    c = Copy(tag, label, {"A": ("A", 1), "B": ("B", 1)}, {}, load_pf, state=state)
    sup = supplies(c)
    for pin in ("A", "B"):
        c.lines.append(instance(f"{tag}_inv{pin}", inv, {**sup, "A": c.node(pin), "Y": c.node(pin + "_N")}))
    nodes = {**sup, **{p: c.node(p) for p in ("A", "A_N", "B", "B_N")}, "X": c.node("X"), "X_N": c.node("X_N")}
    c.lines.append(instance(tag, xor, nodes))
    c.outputs = {c.node("X"): "A^B", c.node("X_N"): "!(A^B)"}
    return c


# ---- stimulus and deck ----------------------------------------------------------------------

@dataclass
class Stimulus:
    inputs: list            # independent inputs
    sequence: list          # states (lists of 0/1), the first is the initial state
    ramp: float             # s, full 0-100 %
    lead: float             # s
    window: float           # s
    step: float             # s, max internal step

    @classmethod
    def from_plan(cls, plan, slew_ns=None, window_ns=None):
        st = plan["stimulus"]
        ramp = ramp_s(slew_ns if slew_ns is not None else st["input_slew_ns"], plan)
        return cls(list(st["inputs"]), [list(s) for s in st["sequence"]], ramp, st["lead_ns"] * 1e-9,
                   (window_ns or st["window_ns"]) * 1e-9, ramp * st["max_step_fraction_of_ramp"])

    def start(self, k):
        """Start of event k's ramp (k = 1 .. len(sequence) - 1); k = len: the end."""
        return self.lead + (k - 1) * self.window

    @property
    def stop(self):
        return self.start(len(self.sequence))

    def state(self, k):
        return dict(zip(self.inputs, self.sequence[k]))

    def pwl(self, name, pol, vdd):
        """PWL points of an input driven as `name` (pol 1) or its inverse (pol 0)."""
        idx = self.inputs.index(name)

        def level(k):
            v = self.sequence[k][idx]
            return vdd * (v if pol else 1 - v)
        pts = [(0.0, level(0))]
        for k in range(1, len(self.sequence)):
            if level(k) != level(k - 1):
                t = self.start(k)
                pts += [(t, level(k - 1)), (t + self.ramp, level(k))]
        pts.append((self.stop, level(len(self.sequence) - 1)))
        return pts


def raw_names(name):
    return {"op": f"{name}_op.raw", "op_check": f"{name}_opcheck.raw", "tran": f"{name}_tran.raw"}


def deck(corner, title, name, netlists, copies, stim, gmin, gmin_check=None):
    """Two ngspice circuits run by one process: the main deck holds the copies at fixed input
    states and runs the operating points (written to <name>_op.raw, and <name>_opcheck.raw
    at gmin_check); it then `source`s the transient circuit (<name>_tran.cir: the copies on
    the PWL sequence, their loads) and writes the vectors that measure it to <name>_tran.raw.
    Returns (main deck text, transient circuit text, VDD)."""
    head, vdd = header(corner, title)
    raw = raw_names(name)
    common_lines = [f".option gmin={gmin:g}"] + [f'.include "{p}"' for p in dict.fromkeys(n.path for n in netlists)]
    op_lines, tran_lines, tran_vecs = [], [], []
    for c in copies:
        lines = op_lines if c.state is not None else tran_lines
        lines.append(f"V{c.tag}_vpwr {c.vpwr} 0 {vdd}")
        for pin, (src_name, pol) in c.sources.items():
            if c.state is not None:
                v = c.state[src_name] if pol else 1 - c.state[src_name]
                lines.append(f"{c.src(pin)} {c.node(pin)} 0 {vdd * v}")
            else:
                pts = " ".join(f"{t:.6e} {v:g}" for t, v in stim.pwl(src_name, pol, vdd))
                lines.append(f"{c.src(pin)} {c.node(pin)} 0 PWL({pts})")
        lines += c.lines
        if c.state is None:
            lines += [f"C{node} {node} 0 {c.load_pf * 1e-12:.6e}" for node in c.outputs]
            tran_vecs += [f"v({n})" for n in (*c.outputs, *(c.node(p) for p in c.sources))]
            tran_vecs += [f"i(v{c.tag}_vpwr)"] + [f"i({c.src(p)})" for p in c.sources]
    if not op_lines:
        op_lines = ["Rdummy_op dummy_op 0 1k"]
    ctrl = [".control", "set num_threads=1", "op", f"write {raw['op']}"]
    if gmin_check is not None:
        ctrl += [f"option gmin={gmin_check:g}", "op", f"write {raw['op_check']}"]
    tran_text = None
    if tran_lines:
        tran_text = "\n".join([head.replace("* dorow", "* dorow transient:", 1)] + common_lines + tran_lines + [".end"]) + "\n"
        ctrl += [f"source {name}_tran.cir",
                 f"tran {stim.step:.4e} {stim.stop:.6e} 0 {stim.step:.4e}",
                 f"write {raw['tran']} time " + " ".join(tran_vecs)]
    ctrl += ["echo DOROW done 1", "quit", ".endc", ".end"]
    return "\n".join([head] + common_lines + op_lines + ctrl) + "\n", tran_text, vdd


def read_raw(path):
    """ngspice raw file (binary or ascii, real) -> {vector name (lower case): numpy array}."""
    data = Path(path).read_bytes()
    names, npoints, nvars, pos = [], 0, 0, 0
    while True:
        end = data.index(b"\n", pos)
        line = data[pos:end].decode("ascii", "replace")
        pos = end + 1
        if line.startswith("No. Variables:"):
            nvars = int(line.split(":")[1])
        elif line.startswith("No. Points:"):
            npoints = int(line.split(":")[1])
        elif line.startswith("Flags:") and "complex" in line:
            raise ValueError(f"{path}: complex data")
        elif line.startswith("Variables:"):
            for _ in range(nvars):
                end = data.index(b"\n", pos)
                parts = data[pos:end].decode().split()
                pos = end + 1
                names.append(parts[1].lower())
        elif line.startswith("Binary:"):
            arr = np.frombuffer(data, dtype="<f8", count=npoints * nvars, offset=pos).reshape(npoints, nvars)
            break
        elif line.startswith("Values:"):
            nums = data[pos:].decode().split()
            vals, i = [], 0
            for _ in range(npoints):
                i += 1    # point index
                vals.append([float(x) for x in nums[i:i + nvars]])
                i += nvars
            arr = np.array(vals)
            break
    return {n: arr[:, k].copy() for k, n in enumerate(names)}


def vec(raw, name):
    """A vector by the name ngspice gives it (v(x) is stored as x, i(vname) as vname#branch)."""
    name = name.lower()
    for key in (name, re.sub(r"^v\((.*)\)$", r"\1", name), re.sub(r"^i\((.*)\)$", r"\1#branch", name)):
        if key in raw:
            return raw[key]
    raise KeyError(f"{name} not in raw data ({len(raw)} vectors)")


def run(deck_text, tran_text, run_dir, name):
    """Run a deck (and the transient circuit it sources) in its own folder; return the
    {"op", "op_check", "tran"} raw dictionaries (None where not run)."""
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    if tran_text:
        (run_dir / f"{name}_tran.cir").write_text(tran_text)
    names = raw_names(name)
    for fname in names.values():
        (run_dir / fname).unlink(missing_ok=True)
    out = ngspice.results(ngspice.run(deck_text, run_dir, name))
    if out.get("done") != 1:
        raise RuntimeError(f"ngspice deck {name} in {run_dir} did not finish")
    got = {}
    for key, fname in names.items():
        p = run_dir / fname
        got[key] = read_raw(p) if p.is_file() else None
    return got


def run_files(deck_text, files, run_dir, name, raws):
    """Run a deck that sources circuit files ({file name: text}, written first) in its own folder;
    raws {kind: raw file name} must all be written (stale ones are removed first). Returns
    {kind: raw dictionary}."""
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    for fname, body in files.items():
        (run_dir / fname).write_text(body)
    for fname in raws.values():
        (run_dir / fname).unlink(missing_ok=True)
    out = ngspice.results(ngspice.run(deck_text, run_dir, name))
    if out.get("done") != 1:
        raise RuntimeError(f"ngspice deck {name} in {run_dir} did not finish")
    missing = [f for f in raws.values() if not (run_dir / f).is_file()]
    if missing:
        raise RuntimeError(f"ngspice deck {name} in {run_dir} wrote no {missing}")
    return {k: read_raw(run_dir / f) for k, f in raws.items()}


# ---- measurements (Python, on the waveforms) ------------------------------------------------

def crossing(t, v, level, rising, t_from, t_to):
    """Time of the last crossing of `level` in the given direction within [t_from, t_to]
    (linear interpolation between points); nan if there is none."""
    lo = np.searchsorted(t, t_from, side="left")
    hi = np.searchsorted(t, t_to, side="right")
    tt, vv = t[max(lo - 1, 0):hi], v[max(lo - 1, 0):hi]
    if rising:
        idx = np.nonzero((vv[:-1] < level) & (vv[1:] >= level))[0]
    else:
        idx = np.nonzero((vv[:-1] > level) & (vv[1:] <= level))[0]
    if not len(idx):
        return math.nan
    i = idx[-1]
    t0, t1, v0, v1 = tt[i], tt[i + 1], vv[i], vv[i + 1]
    tc = t0 + (level - v0) * (t1 - t0) / (v1 - v0)
    return tc if t_from <= tc <= t_to else math.nan


def settled(volts, rail, vdd, fraction):
    """The bench's own sanity gate: an output at a window's end within fraction * VDD of the
    rail its function names (two-sided)."""
    return abs(volts - rail) <= fraction * vdd


def level_ok(volts, rail, limit_v):
    """R8 on a static output level: within limit_v of its rail (two-sided)."""
    return abs(volts - rail) <= limit_v


def transition(t, v, vdd, rising, t_from, t_to, plan):
    """Lower-upper threshold time (s) of the last output edge within [t_from, t_to]."""
    th = plan["thresholds"]
    lo, hi = vdd * th["slew_lower_pct"] / 100, vdd * th["slew_upper_pct"] / 100
    a = crossing(t, v, lo if rising else hi, rising, t_from, t_to)
    b = crossing(t, v, hi if rising else lo, rising, t_from, t_to)
    return b - a


def charge(t, i, t_from, t_to):
    """Integral of i dt over [t_from, t_to] (trapezoid rule, ends interpolated)."""
    q = np.concatenate([[0.0], np.cumsum(0.5 * (i[1:] + i[:-1]) * np.diff(t))])
    return float(np.interp(t_to, t, q) - np.interp(t_from, t, q))


def value_at(t, v, at):
    return float(np.interp(at, t, v))


def functions(outputs):
    return {node: parse_function(f) for node, f in outputs.items()}


@dataclass
class Event:
    """One measured output edge: event k toggles `toggled` (an independent input)."""
    copy: str
    k: int
    toggled: str
    state_before: dict
    output: str           # output node
    in_rising: bool       # the toggled input's edge
    out_rising: bool
    delay: float          # s, 50 % of the toggled input to 50 % of the output


def measure_transient(copy, stim, raw, vdd, plan, cycles=None):
    """Every output edge of every event (delays), the energy of each toggle cycle, and the
    settled check at each window's end. Returns (events, {cycle: energy J})."""
    t = raw["time"]
    th = plan["thresholds"]
    mid = vdd * th["delay_pct"] / 100
    funcs = functions(copy.outputs)
    events = []
    for k in range(1, len(stim.sequence)):
        before, after = stim.state(k - 1), stim.state(k)
        changed = [n for n in stim.inputs if before[n] != after[n]]
        if len(changed) != 1:
            raise ValueError(f"sequence event {k} changes {changed}: one input per event")
        name = changed[0]
        t0, t1 = stim.start(k), stim.start(k + 1)
        # the toggled input's own node (the true pin if driven, else the first driven pin)
        pin = next(p for p, (n, pol) in copy.sources.items() if n == name and pol == 1)
        rising = bool(after[name])
        t_in = crossing(t, vec(raw, f"v({copy.node(pin)})"), mid, rising, t0, t1)
        for node, tree in funcs.items():
            y0, y1 = evaluate(tree, copy.pin_state(before)), evaluate(tree, copy.pin_state(after))
            v = vec(raw, f"v({node})")
            end = value_at(t, v, t1 - 1e-12)
            if not settled(end, vdd * y1, vdd, plan["stimulus"]["settled_fraction"]):
                raise RuntimeError(f"{copy.label}: output {node} at {end:.3f} V at the end of event {k} "
                                   f"(expected {vdd * y1:.2f} V): the bench window is too short or the wiring is wrong")
            if y0 != y1:
                t_out = crossing(t, v, mid, bool(y1), t0, t1)
                events.append(Event(copy.tag, k, name, before, node, rising, bool(y1), t_out - t_in))
    energies = {}
    for a, b in (plan["stimulus"]["cycles"] if cycles is None else cycles):
        t0, t1 = stim.start(a), stim.start(b + 1)
        q = -charge(t, vec(raw, f"i(v{copy.tag}_vpwr)"), t0, t1)
        for pin, (name, pol) in copy.sources.items():
            i = -vec(raw, f"i({copy.src(pin)})")
            for lo, hi in high_intervals(stim, name, pol):
                lo, hi = max(lo, t0), min(hi, t1)
                if hi > lo:
                    q += charge(t, i, lo, hi)
        energies[(a, b)] = vdd * q
    return events, energies


def high_intervals(stim, name, pol):
    """Intervals from the start of each rising ramp of an input to the start of its next
    falling ramp (or the end)."""
    idx = stim.inputs.index(name)
    out, start = [], (0.0 if (stim.sequence[0][idx] == pol) else None)
    for k in range(1, len(stim.sequence)):
        was, now = stim.sequence[k - 1][idx] == pol, stim.sequence[k][idx] == pol
        if now and not was:
            start = stim.start(k)
        elif was and not now:
            out.append((start, stim.start(k)))
            start = None
    if start is not None:
        out.append((start, stim.stop))
    return out


def static_power(copy, op, vdd):
    """Leakage (W) of an operating-point copy: VDD * (I_VPWR + currents out of high inputs)."""
    p = -vdd * float(vec(op, f"i(v{copy.tag}_vpwr)")[0])
    for pin, (name, pol) in copy.sources.items():
        high = copy.state[name] if pol else 1 - copy.state[name]
        if high:
            p += -vdd * float(vec(op, f"i({copy.src(pin)})")[0])
    return p


def static_levels(copy, op, vdd):
    """{output node: (expected bit, volts)} of an operating-point copy."""
    out = {}
    for node, tree in functions(copy.outputs).items():
        out[node] = (evaluate(tree, copy.pin_state(copy.state)), float(vec(op, f"v({node})")[0]))
    return out


def valid_states(inputs):
    import itertools
    return [dict(zip(inputs, bits)) for bits in itertools.product((0, 1), repeat=len(inputs))]


def within(a, b, max_relative, max_abs=0.0):
    """a agrees with reference b: |a - b| <= max_relative * |b| or <= max_abs."""
    return abs(a - b) <= max_relative * abs(b) or abs(a - b) <= max_abs


# ---- Liberty (own reader: every timing group, 1-D and 2-D tables) ---------------------------

@dataclass
class TimingGroup:
    pin: str
    related: str
    sense: str
    when: str
    tables: dict            # cell_rise / cell_fall / ... -> (index_1, index_2, values)


@dataclass
class LibCell:
    name: str
    area: float
    leakage_nw: float
    leakage_when: dict
    caps: dict               # input pin -> pF
    functions: dict          # output pin -> function text
    timing: list             # TimingGroup
    power: list              # (pin, related, when, {rise_power/fall_power: table}); pin-level groups have related None
    rise_caps: dict = field(default_factory=dict)        # input pin -> rise_capacitance pF
    fall_caps: dict = field(default_factory=dict)        # input pin -> fall_capacitance pF
    max_transition: dict = field(default_factory=dict)   # pin -> ns
    max_capacitance: dict = field(default_factory=dict)  # output pin -> pF


def _table(g):
    i1 = [float(x) for x in np.asarray(g.get_array("index_1")).ravel()]
    i2 = [float(x) for x in np.asarray(g.get_array("index_2")).ravel()] if g["index_2"] is not None else None
    vals = np.asarray(g.get_array("values"), dtype=float).reshape(-1, len(i2) if i2 else len(i1))
    if not i2:
        vals = vals.reshape(len(i1), 1)
    return i1, i2, vals.tolist()


def _s(v):
    return None if v is None else str(v.value if hasattr(v, "value") else v).strip('"')


def read_cell(liberty_path, cell):
    """One cell of a Liberty file, every timing and internal_power group kept."""
    from liberty.parser import parse_liberty
    text = Path(liberty_path).read_text()
    lib = parse_liberty("library (x) {\n" + cell_text(text, cell) + "\n}\n")
    g = lib.get_groups("cell")[0]
    out = LibCell(cell, float(g["area"]), float(g["cell_leakage_power"] or 0), {}, {}, {}, [], [])
    for lp in g.get_groups("leakage_power"):
        out.leakage_when[_s(lp["when"])] = float(lp["value"])
    for pin in g.get_groups("pin"):
        name = _s(pin.args[0])
        if _s(pin["direction"]) == "input":
            out.caps[name] = float(pin["capacitance"])
            for attr, into in (("rise_capacitance", out.rise_caps), ("fall_capacitance", out.fall_caps)):
                if pin[attr] is not None:
                    into[name] = float(pin[attr])
        for attr, into in (("max_transition", out.max_transition), ("max_capacitance", out.max_capacitance)):
            if pin[attr] is not None:
                into[name] = float(pin[attr])
        if pin["function"] is not None:
            out.functions[name] = _s(pin["function"])
        for t in pin.get_groups("timing"):
            tabs = {q: _table(t.get_groups(q)[0]) for q in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
                    if t.get_groups(q)}
            out.timing.append(TimingGroup(name, _s(t["related_pin"]), _s(t["timing_sense"]), _s(t["when"]), tabs))
        for ip in pin.get_groups("internal_power"):
            tabs = {q: _table(ip.get_groups(q)[0]) for q in ("rise_power", "fall_power") if ip.get_groups(q)}
            out.power.append((name, _s(ip["related_pin"]), _s(ip["when"]), tabs))
    return out


def lookup(table, x, y=None):
    """Bilinear interpolation (extrapolation outside the index) of a Liberty table."""
    i1, i2, vals = table

    def seg(idx, v):
        if len(idx) == 1:
            return 0, 0, 0.0
        j = int(np.clip(np.searchsorted(idx, v) - 1, 0, len(idx) - 2))
        return j, j + 1, (v - idx[j]) / (idx[j + 1] - idx[j])
    a0, a1, fa = seg(i1, x)
    if i2 is None:
        return vals[a0][0] + fa * (vals[a1][0] - vals[a0][0])
    b0, b1, fb = seg(i2, y)
    v00, v01, v10, v11 = vals[a0][b0], vals[a0][b1], vals[a1][b0], vals[a1][b1]
    return (v00 * (1 - fa) * (1 - fb) + v01 * (1 - fa) * fb + v10 * fa * (1 - fb) + v11 * fa * fb)


def input_charge(copy, stim, raw, pin, k):
    """Charge (C) the source of `pin` delivers during event k's window."""
    t = raw["time"]
    return -charge(t, vec(raw, f"i({copy.src(pin)})"), stim.start(k), stim.start(k + 1))


# ---- committed reports against regenerated ones ---------------------------------------------

_NUMBER = re.compile(r"[-+]?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?")


def report_differences(committed, regenerated, max_relative):
    """Where two report texts differ: the words must be equal, each number within max_relative
    of the committed one (or within one unit of its last printed digit, the rounding).
    Returns a list of differences (empty: equal)."""
    a_words, b_words = _NUMBER.split(committed), _NUMBER.split(regenerated)
    a_nums, b_nums = _NUMBER.findall(committed), _NUMBER.findall(regenerated)
    if a_words != b_words or len(a_nums) != len(b_nums):
        import difflib
        diff = [d for d in difflib.unified_diff(committed.splitlines(), regenerated.splitlines(), lineterm="", n=0)
                if d.startswith(("+", "-")) and not d.startswith(("+++", "---"))]
        return [f"text differs: {d}" for d in diff[:10]] or ["text differs"]
    out = []
    for x, y in zip(a_nums, b_nums):
        fx, fy = float(x), float(y)
        unit = 10 ** -len(x.split(".")[1]) if "." in x and "e" not in x.lower() else 0.0
        if not (abs(fx - fy) <= max_relative * abs(fx) or abs(fx - fy) <= unit * 1.0001):
            out.append(f"{x} committed, {y} regenerated")
    return out
