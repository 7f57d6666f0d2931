"""Function checks (R8, R9): the extracted netlist in ngspice against the Verilog model in
Icarus in every valid input state, and every output level against the plan's swing limit.

Also the Liberty function strings of the cell table: parsed once here, evaluated for the
checks and the characterization arcs, and written as Verilog expressions; and the valid
input states (each complement pair complementary) every bench applies.
"""
import itertools
import math
import re
import subprocess
from dataclasses import dataclass, field, replace
from pathlib import Path

import yaml

from .paths import CORNERS, tool
from .tools import ngspice

PLAN_PATH = Path(__file__).with_name("charz_plan.yaml")


def load_plan(path=PLAN_PATH):
    return yaml.safe_load(Path(path).read_text())


# ---- Liberty function strings ---------------------------------------------------------
# Liberty precedence, high to low: ! and postfix ', then ^, then & (or *), then | (or +).
# Parsed to tuples: ("var", name) | ("const", 0/1) | ("not", x) | (op, a, b), op in xor/and/or.

_TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_\[\]]*)|([01])|(.))")


def parse_function(text):
    tokens = []
    pos = 0
    text = text.strip()
    while pos < len(text):
        m = _TOKEN.match(text, pos)
        if not m or m.end() == pos:
            break
        name, const, op = m.groups()
        if name:
            tokens.append(("var", name))
        elif const:
            tokens.append(("const", int(const)))
        elif op is not None and op.strip():
            if op not in "!'^&*|+()":
                raise ValueError(f"function {text!r}: unknown operator {op!r}")
            tokens.append(("op", op))
        pos = m.end()
    tokens.append(("end", None))
    i = 0

    def peek():
        return tokens[i]

    def take(kind=None, value=None):
        nonlocal i
        t = tokens[i]
        if (kind and t[0] != kind) or (value and t[1] != value):
            raise ValueError(f"function {text!r}: expected {value or kind}, found {t[1]!r}")
        i += 1
        return t

    def unary():
        t = peek()
        if t == ("op", "!"):
            take()
            node = ("not", unary())
        elif t == ("op", "("):
            take()
            node = binary(0)
            take("op", ")")
        elif t[0] in ("var", "const"):
            node = take()
        else:
            raise ValueError(f"function {text!r}: unexpected {t[1]!r}")
        while peek() == ("op", "'"):
            take()
            node = ("not", node)
        return node

    levels = [("or", "|+"), ("and", "&*"), ("xor", "^")]

    def binary(level):
        if level == len(levels):
            return unary()
        name, ops = levels[level]
        node = binary(level + 1)
        while peek()[0] == "op" and peek()[1] in ops:
            take()
            node = (name, node, binary(level + 1))
        return node

    tree = binary(0)
    take("end")
    return tree


def evaluate(tree, values):
    kind = tree[0]
    if kind == "var":
        return int(values[tree[1]])
    if kind == "const":
        return tree[1]
    if kind == "not":
        return 1 - evaluate(tree[1], values)
    a, b = evaluate(tree[1], values), evaluate(tree[2], values)
    return {"and": a & b, "or": a | b, "xor": a ^ b}[kind]


def to_verilog(tree):
    """Fully parenthesized, so Verilog's own precedence (& above ^) cannot change it."""
    kind = tree[0]
    if kind == "var":
        return tree[1]
    if kind == "const":
        return f"1'b{tree[1]}"
    if kind == "not":
        return f"!{to_verilog(tree[1])}"
    op = {"and": "&", "or": "|", "xor": "^"}[kind]
    return f"({to_verilog(tree[1])} {op} {to_verilog(tree[2])})"


def combinations(inputs):
    """Every input combination, in binary counting order (first input is the MSB)."""
    return [dict(zip(inputs, bits)) for bits in itertools.product((0, 1), repeat=len(inputs))]


def valid_states(cell):
    """Every input state a cell may see: each complement pair complementary (cells.Cell.complements).

    Binary counting order of the independent inputs (first is the MSB); each state is a dict
    over all inputs in pin order. A cell without complements gets combinations(cell.inputs).
    """
    out = []
    for free in combinations(cell.independent_inputs):
        out.append({p: free[p] if p in free else 1 - free[cell.complements[p]] for p in cell.inputs})
    return out


def state_text(state):
    """A state as a Liberty `when` expression: `!A&A_N&B&!B_N`."""
    return "&".join(p if v else f"!{p}" for p, v in state.items())


def state_sdf_cond(state):
    """A state as an SDF/Verilog condition (Liberty `sdf_cond`, specify `if`): `A==1'b0 && A_N==1'b1`."""
    return " && ".join(f"{p}==1'b{v}" for p, v in state.items())


def arc_reaches(cell, tree, pin, low, high):
    """Does input `pin` reach the output of `tree` in the event low -> high (two valid states that
    differ in pin's pair only)? The output must change in the event, and flipping `pin` with its
    partner held must change it from at least one end of the event (a pin without a partner: the
    flip is the event itself). With a function over the pins the circuit has, e.g. the restored
    form X = (A&!A_N&B_N&!B)|(!A&A_N&B&!B_N), both pins of the switching pair reach X: B_N through
    the pass device that conducts, B through the other output and X's pull-up; with the mux form
    (A&B_N)|(A_N&B) only the pin whose device conducts would."""
    if evaluate(tree, low) == evaluate(tree, high):
        return False
    partner = cell.partner(pin)
    if partner is None:
        return True
    for st in (low, high):
        if evaluate(tree, {**st, pin: 1 - st[pin]}) != evaluate(tree, st):
            return True
    return False


# ---- netlist instance ------------------------------------------------------------------

def instance_line(cell, pex_netlist, nodes, name="Xdut"):
    """`Xdut n1 n2 ... SUBCKT` with each port connected by name through `nodes`."""
    sub, ports = ngspice.subckt(pex_netlist)
    unknown = [p for p in ports if p not in nodes]
    if unknown:
        raise ValueError(f"{pex_netlist}: ports {unknown} are not pins of {cell.name}")
    missing = [p for p in [*cell.inputs, *cell.outputs] if p not in ports]
    if missing:
        raise ValueError(f"{pex_netlist}: .subckt {sub} lacks signal ports {missing}")
    return f"{name} {' '.join(nodes[p] for p in ports)} {sub}", ports


def supply_nodes():
    """Supplies for logic benches: the wells tied to their rails."""
    return {"VPWR": "vpwr", "VPB": "vpwr", "VGND": "0", "VNB": "0"}


def header(corner, title):
    section, temp, vdd = CORNERS[corner]
    lib = ngspice.model_lib(section)
    return (f"* dorow {title}, corner {corner}\n"
            f'.lib "{lib}" {section}\n'
            f".temp {temp}\n"), vdd


# ---- function check ------------------------------------------------------------------

def within_swing(volts, rail_v, limit_v):
    """The swing gate (R8): an output level within limit_v of the rail it should sit on.

    Two-sided (an output past its rail by more than the limit fails too); nan fails."""
    return abs(volts - rail_v) <= limit_v


def logic_level(volts, high_min_v, low_max_v):
    """The function check's reading of an output level (R8, R9): "1" at or above high_min_v, "0"
    at or below low_max_v, "X" between them (nan: "X")."""
    return "1" if volts >= high_min_v else "0" if volts <= low_max_v else "X"


def row_text(row):
    """How a verdict names a row: its input state; a sequential check's row (several rows share a
    state) also by its step, `step <name>, inputs {...}`."""
    return (f"step {row['step']}, " if "step" in row else "") + f"inputs {row['inputs']}"


def mismatches(rows, high_min_v, low_max_v):
    """Every output sample of `rows` ({"inputs", "volts", "verilog"}) whose ngspice level
    (logic_level) is not the Verilog model's value in that state."""
    bad = []
    for row in rows:
        for pin, v in row["volts"].items():
            level = logic_level(v, high_min_v, low_max_v)
            if level != row["verilog"][pin]:
                bad.append(f"{row_text(row)}: {pin} = {v:.3f} V ({level}) in ngspice, "
                           f"{row['verilog'][pin]} in Verilog")
    return bad


def swing_failures(rows, vdd, limit_v):
    """Every output sample of `rows` ({"inputs", "volts", "expected"}) off its rail by more than
    limit_v; the rail is the one the cell's function names (VDD for 1, 0 V for 0)."""
    bad = []
    for row in rows:
        for pin, v in row["volts"].items():
            rail = vdd if row["expected"][pin] else 0.0
            if not within_swing(v, rail, limit_v):
                bad.append(f"{row_text(row)}: {pin} = {v:.4f} V, {abs(v - rail) * 1e3:.1f} mV from "
                           f"the {rail} V rail (limit {limit_v * 1e3:.1f} mV)")
    return bad


@dataclass
class FunctionResult:
    cell: str
    corner: str
    vdd: float
    high_min_v: float                 # logic 1 at or above this (function check)
    low_max_v: float                  # logic 0 at or below this
    swing_limit_v: float = math.nan   # every output within this of its rail (swing check)
    rows: list = field(default_factory=list)   # {inputs, volts, spice, verilog, expected}
    mismatches: list = field(default_factory=list)       # ngspice logic level != Icarus
    swing_failures: list = field(default_factory=list)   # output level off its rail

    def _levels(self, level):
        return [r["volts"][p] for r in self.rows for p in r["volts"] if r["expected"][p] == level]

    @property
    def lowest_high_v(self):
        """The lowest output level of all samples that should be at VDD."""
        v = self._levels(1)
        return min(v) if v else math.nan

    @property
    def highest_low_v(self):
        """The highest output level of all samples that should be at 0 V."""
        v = self._levels(0)
        return max(v) if v else math.nan

    @property
    def worst_offset_v(self):
        """The largest distance of any output sample from its rail."""
        d = [abs(r["volts"][p] - (self.vdd if r["expected"][p] else 0.0)) for r in self.rows for p in r["volts"]]
        return max(d) if d else math.nan

    def swing_text(self):
        return (f"lowest high {self.lowest_high_v:.4f} V ({(self.vdd - self.lowest_high_v) * 1e3:.1f} mV below VDD), "
                f"highest low {self.highest_low_v:.4f} V ({self.highest_low_v * 1e3:.1f} mV above 0); "
                f"limit {self.swing_limit_v * 1e3:.1f} mV")

    @property
    def swing_passed(self):
        return bool(self.rows) and not self.swing_failures

    @property
    def problems(self):
        return self.mismatches + self.swing_failures

    @property
    def passed(self):
        return bool(self.rows) and not self.problems

    def judged(self, rows=None):
        """This result with `rows` (default: its own) and the verdicts found from them: each row's
        ngspice levels (logic_level), the mismatches against Verilog (mismatches) and the swing
        failures (swing_failures), each naming the cell and corner. check_function judges its
        rows by this; a planted copy of the rows is judged the same way."""
        rows = [{**r, "spice": {p: logic_level(v, self.high_min_v, self.low_max_v) for p, v in r["volts"].items()}}
                for r in (self.rows if rows is None else rows)]
        where = f"{self.cell} {self.corner}"
        return replace(self, rows=rows,
                       mismatches=[f"{where} {m}" for m in mismatches(rows, self.high_min_v, self.low_max_v)],
                       swing_failures=[f"{where} {m}" for m in swing_failures(rows, self.vdd, self.swing_limit_v)])


def check_function(cell, pex_netlist, corner, verilog_path, run_dir, plan=None):
    """Every valid input state (valid_states): ngspice logic levels on the extracted netlist ==
    Icarus, and every output within the plan's swing.max_offset_v of its rail."""
    plan = plan or load_plan()
    fc = plan["function_check"]
    if not cell.outputs:
        raise ValueError(f"{cell.name} has no outputs; use tap_dc_test")
    run_dir = Path(run_dir)
    head, vdd = header(corner, f"function check of {cell.name}")
    combos = valid_states(cell)
    ramp, hold = fc["ramp_ns"] * 1e-9, fc["hold_ns"] * 1e-9
    waves = {}
    for pin in cell.inputs:
        pts = []
        for k, combo in enumerate(combos):
            level = vdd * combo[pin]
            start = k * hold
            pts += [f"{start + (ramp if k else 0):.6e}", f"{level}"]
            pts += [f"{start + hold:.6e}", f"{level}"]
        waves[pin] = " ".join(pts)
    # each sample at the end of its hold, before the next ramp starts
    volts = sampled_outputs(cell, pex_netlist, head, vdd, waves, fc["output_load_pf"],
                            f"tran {ramp / 10:.4e} {len(combos) * hold:.6e}",
                            [(k + 1) * hold - ramp / 2 for k in range(len(combos))], run_dir,
                            f"func_{cell.name}_{corner}")

    expected = run_verilog(cell, verilog_path, combos, fc["hold_ns"], run_dir)
    res = FunctionResult(cell.name, corner, vdd, fc["high_fraction"] * vdd, fc["low_fraction"] * vdd,
                         plan["swing"]["max_offset_v"])
    trees = {pin: parse_function(f) for pin, f in cell.outputs.items()}
    rows = [{"inputs": combo, "volts": volts[k], "verilog": expected[k],
             "expected": {pin: evaluate(t, combo) for pin, t in trees.items()}}
            for k, combo in enumerate(combos)]
    return res.judged(rows)


def sampled_outputs(cell, pex_netlist, head, vdd, waves, load_pf, tran, times_s, run_dir, name, options=(),
                    pin_nodes=None):
    """One transient of the extracted netlist, as the function checks run it: each input on its
    PWL points (waves {pin: text}), each output loaded with load_pf, `options` lines after the
    header, pin_nodes {port: node} replacing the bench's connections at the instance. Each output's
    volts at every time of times_s: [{output: V}] (nan where not measured)."""
    nodes = supply_nodes()
    nodes.update({p: f"in_{p}" for p in cell.inputs})
    nodes.update({p: f"out_{p}" for p in cell.outputs})
    nodes.update(pin_nodes or {})
    xline, _ = instance_line(cell, pex_netlist, nodes)
    lines = [head, *options, f'.include "{Path(pex_netlist).resolve()}"', f"Vvpwr vpwr 0 {vdd}", xline]
    lines += [f"V{pin} in_{pin} 0 PWL({waves[pin]})" for pin in cell.inputs]
    lines += [f"Cl_{pin} out_{pin} 0 {load_pf}p" for pin in cell.outputs]
    ctrl = [".control", "set num_threads=1", tran]
    for k, at in enumerate(times_s):
        for pin in cell.outputs:
            m = f"v_{pin}_{k}"
            ctrl += [f"meas tran {m} FIND v(out_{pin}) AT={at:.6e}", f"echo DOROW {m} $&{m}"]
    ctrl += ["quit", ".endc", ".end"]
    out = ngspice.results(ngspice.run("\n".join(lines + ctrl) + "\n", run_dir, name))
    return [{pin: out.get(f"v_{pin}_{k}", math.nan) for pin in cell.outputs} for k in range(len(times_s))]


def run_verilog(cell, verilog_path, combos, hold_ns, run_dir):
    """Apply each combination to the Verilog model in Icarus; outputs after hold_ns each."""
    run_dir = Path(run_dir)
    ins, outs = cell.inputs, list(cell.outputs)
    tb = ["`timescale 1ns/1ps", "module tb;"]
    tb += [f"  reg {p};" for p in ins] + [f"  wire {p};" for p in outs]
    conns = ", ".join(f".{p}({p})" for p in [*ins, *outs])
    tb += [f"  {cell.name} dut ({conns});", "  initial begin"]
    for k, combo in enumerate(combos):
        tb += [f"    {p} = 1'b{combo[p]};" for p in ins]
        tb += [f"    #{hold_ns};", f'    $display("DOROW {k}' + "".join(f" %b" for _ in outs) + '"'
               + "".join(f", {p}" for p in outs) + ");"]
    tb += ["    $finish;", "  end", "endmodule"]
    return run_icarus(cell, tb, verilog_path, run_dir, f"tb_{cell.name}", len(combos))


def run_icarus(cell, tb_lines, verilog_path, run_dir, stem, count):
    """Compile the testbench lines with the Verilog model in Icarus and run it: the outputs of each
    `$display("DOROW <k> %b ...")` line, [{output: "0" | "1" | "X" | "Z"}] for k = 0 .. count - 1."""
    iverilog, vvp = tool("iverilog"), tool("vvp")
    outs = list(cell.outputs)
    tb_path = Path(run_dir) / f"{stem}.v"
    tb_path.write_text("\n".join(tb_lines) + "\n")
    exe = Path(run_dir) / f"{stem}.vvp"
    # -gspecify: apply the specify delays (the model as STA-facing users see it).
    subprocess.run([iverilog, "-g2012", "-gspecify", "-o", str(exe), str(tb_path), str(verilog_path)],
                   check=True, capture_output=True, text=True)
    proc = subprocess.run([vvp, "-n", str(exe)], check=True, capture_output=True, text=True)
    got = {}
    for line in proc.stdout.splitlines():
        parts = line.split()
        if parts and parts[0] == "DOROW":
            got[int(parts[1])] = dict(zip(outs, [b.upper() for b in parts[2:]]))
    if len(got) != count:
        raise RuntimeError(f"Icarus printed {len(got)} of {count} rows for {cell.name}:\n{proc.stdout}{proc.stderr}")
    return [got[k] for k in range(count)]


# ---- tap DC test ---------------------------------------------------------------------

@dataclass
class TapResult:
    corner: str
    vdd: float
    v_vpb: float
    v_vnb: float
    vpb_offset_mv: float          # VPWR - V(VPB) while bias_current_ua is drawn from VPB
    vnb_offset_mv: float          # V(VNB) - VGND while bias_current_ua is pushed into VNB
    supply_current_na: float      # VPWR to VGND current besides the bias currents
    max_offset_mv: float
    max_supply_current_na: float

    @property
    def failures(self):
        """The terms of the verdict that fail: "VPB" or "VNB" (the well more than max_offset_mv
        off its rail, either way; nan fails), "supply current" (above max_supply_current_na)."""
        terms = (("VPB", self.vpb_offset_mv, self.max_offset_mv), ("VNB", self.vnb_offset_mv, self.max_offset_mv),
                 ("supply current", self.supply_current_na, self.max_supply_current_na))
        return [name for name, value, limit in terms if not abs(value) <= limit]

    @property
    def passed(self):
        return not self.failures


def tap_dc_test(pex_netlist, corner, run_dir, plan=None):
    """DC test of a tap cell (no logic): do VPB and VNB hold their rails under a load?"""
    plan = plan or load_plan()
    tp = plan["tap_dc"]
    head, vdd = header(corner, "tap DC test")
    sub, ports = ngspice.subckt(pex_netlist)
    need = {"VPWR", "VGND", "VPB", "VNB"}
    if set(ports) != need:
        raise ValueError(f"{pex_netlist}: tap .subckt {sub} ports {ports}, expected {sorted(need)} "
                         f"(shorted ports must stay ports: ext2spice short voltage)")
    nodes = {"VPWR": "vpwr", "VGND": "vgnd", "VPB": "vpb", "VNB": "vnb"}
    ibias = tp["bias_current_ua"] * 1e-6
    deck = [head, f'.include "{Path(pex_netlist).resolve()}"',
            f"Xtap {' '.join(nodes[p] for p in ports)} {sub}",
            f"Vvpwr vpwr 0 {vdd}", "Vvgnd vgnd 0 0",
            f"Ivpb vpb 0 {ibias}", f"Ivnb 0 vnb {ibias}",
            f"Rbleed_vpb vpb 0 {tp['bleed_ohm']}", f"Rbleed_vnb vnb 0 {tp['bleed_ohm']}",
            ".control", "set num_threads=1", "op",
            "let v_vpb = v(vpb)", "let v_vnb = v(vnb)", "let i_vpwr = vvpwr#branch",
            "echo DOROW v_vpb $&v_vpb", "echo DOROW v_vnb $&v_vnb", "echo DOROW i_vpwr $&i_vpwr",
            "quit", ".endc", ".end"]
    out = ngspice.results(ngspice.run("\n".join(deck) + "\n", run_dir, f"tapdc_{corner}"))
    v_vpb, v_vnb = out.get("v_vpb", math.nan), out.get("v_vnb", math.nan)
    # VPWR delivers the VPB bias current (and bleed current) through the tap; the rest is leakage.
    bias_from_vpwr = ibias + v_vpb / tp["bleed_ohm"]
    leak = -out.get("i_vpwr", math.nan) - bias_from_vpwr
    return TapResult(corner, vdd, v_vpb, v_vnb, (vdd - v_vpb) * 1e3, v_vnb * 1e3, leak * 1e9,
                     tp["max_offset_mv"], tp["max_supply_current_na"])
