"""Path check: the Liberty is usable. A short path timed by OpenSTA from our Liberty and
simulated in ngspice on the extracted netlists must agree.

    S --U1 inv_1--> SN
    U2 xor2_1: A = 1, A_N = 0 (tied), B = S, B_N = SN  (a diffusion pair)  -> X1 = !S, X1N = S
    U3 xor2_1: A = X1, A_N = X1N (a gate pair), B = 0, B_N = 1 (tied)      -> X2 = !S, X2N = S
    U4 inv_1: A = X2 -> OUT = S, loaded with path.output_load_pf; X2N is left open.

ngspice: S is an ideal ramp (path.input_slew_ns, 20-80 %) rising, then falling; the tied pins
sit on the copy's VPWR or ground. OpenSTA: the same netlist in Verilog, the tied pins as ports
held by set_case_analysis, set_input_transition on S, set_load on OUT, S arriving at 0 on a
virtual clock: the data arrival time at OUT is the path delay, reported for OUT rising and
OUT falling. Pass: STA within path.max_relative of ngspice for each edge.
"""
import math
import os
import re
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

from ..paths import tool
from . import common

TOP = "dorow_xorpath"
TIES = {"1": "TIE_HI", "0": "TIE_LO"}


@dataclass
class PathSpec:
    """A path: instances (cell, {pin: net}; nets "1"/"0" are tied), the function of S of every
    net that switches, and the driven ports ({port: (input, polarity)}, ideal ramps)."""
    name: str
    instances: dict
    nets: dict
    ports: dict


# The path of the check: S and its inverse (made by U1) on U2's diffusion pair.
MAIN = PathSpec("inv-xor-xor-inv", {
    "U1": ("dorow_inv_1", {"A": "S", "Y": "SN"}),
    "U2": ("dorow_xor2_1", {"A": "1", "A_N": "0", "B": "S", "B_N": "SN", "X": "X1", "X_N": "X1N"}),
    "U3": ("dorow_xor2_1", {"A": "X1", "A_N": "X1N", "B": "0", "B_N": "1", "X": "X2", "X_N": "X2N"}),
    "U4": ("dorow_inv_1", {"A": "X2", "Y": "OUT"}),
}, {"SN": "!S", "X1": "!S", "X1N": "S", "X2": "!S", "X2N": "S", "OUT": "S"}, {"S": ("S", 1)})

# Diagnosis only (no gate): the same path with U2's pair from two ideal ramps at the same
# time (no inverter, so no skew between B and B_N), as the Liberty characterizes a pair.
NO_SKEW = PathSpec("xor-xor-inv, pair without skew", {
    "U2": ("dorow_xor2_1", {"A": "1", "A_N": "0", "B": "S", "B_N": "SN", "X": "X1", "X_N": "X1N"}),
    "U3": ("dorow_xor2_1", {"A": "X1", "A_N": "X1N", "B": "0", "B_N": "1", "X": "X2", "X_N": "X2N"}),
    "U4": ("dorow_inv_1", {"A": "X2", "Y": "OUT"}),
}, {"X1": "!S", "X1N": "S", "X2": "!S", "X2N": "S", "OUT": "S"}, {"S": ("S", 1), "SN": ("S", 0)})


def path_agrees(sta_ps, spice_ps, max_relative):
    """The path gate: STA within max_relative of ngspice (the reference)."""
    return abs(sta_ps - spice_ps) <= max_relative * abs(spice_ps)


@dataclass
class PathResult:
    template: str
    corner: str
    liberty: str
    spice_ps: dict                 # "rise"/"fall" (OUT edge) -> ps
    sta_ps: dict
    max_relative: float
    spice_arrivals_ps: dict = field(default_factory=dict)   # (net, edge) -> ps after S
    sta_report: str = ""
    spice_slews_ps: dict = field(default_factory=dict)      # (net, edge) -> 20-80 % ps
    sta_points: dict = field(default_factory=dict)          # OUT edge -> [(net, edge, pin, slew, arrival)]
    path: str = MAIN.name

    def error(self, edge):
        return (self.sta_ps[edge] - self.spice_ps[edge]) / self.spice_ps[edge]

    def passed_edge(self, edge):
        return path_agrees(self.sta_ps[edge], self.spice_ps[edge], self.max_relative)

    @property
    def passed(self):
        return all(self.passed_edge(e) for e in ("rise", "fall"))

    def text(self):
        return "; ".join(f"OUT {e}: STA {self.sta_ps[e]:.1f} ps, ngspice {self.spice_ps[e]:.1f} ps "
                         f"({self.error(e) * 100:+.1f} %)" for e in ("rise", "fall"))


# ---- ngspice ------------------------------------------------------------------------------

def simulate(lib_dir, corner, run_dir, plan=None, xor_netlist=None, spec=MAIN):
    """The path on the extracted netlists: OUT delay after S for each OUT edge (ps), and the
    arrival of every inner net."""
    plan = plan or common.load_plan()
    pp = plan["path"]
    spice = Path(lib_dir) / "spice"
    nets = {"dorow_inv_1": common.Netlist.from_file(spice / "dorow_inv_1.pex.spice", "dorow_inv_1"),
            "dorow_xor2_1": common.Netlist.from_file(Path(xor_netlist) if xor_netlist else
                                                     spice / "dorow_xor2_1.pex.spice", "dorow_xor2_1")}
    stim = common.Stimulus([ "S"], [[0], [1], [0]], common.ramp_s(pp["input_slew_ns"], plan),
                           plan["stimulus"]["lead_ns"] * 1e-9, pp["window_ns"] * 1e-9,
                           common.ramp_s(pp["input_slew_ns"], plan) * plan["stimulus"]["max_step_fraction_of_ramp"])
    c = common.Copy("p", "path", dict(spec.ports), {}, 0.0)
    sup = common.supplies(c)
    tie = {"1": c.vpwr, "0": "0"}
    for inst, (cell, pins) in spec.instances.items():
        nodes = {**sup, **{p: tie.get(n, c.node(n)) for p, n in pins.items()}}
        c.lines.append(common.instance(f"p{inst}", nets[cell], nodes))
    c.lines.append(f"Cload {c.node('OUT')} 0 {pp['output_load_pf'] * 1e-12:.6e}")
    c.outputs = {c.node(n): f for n, f in spec.nets.items()}
    name = f"path_{corner.split('_')[0]}"
    text, tran_text, vdd = common.deck(corner, "inv-xor-xor-inv path", name, list(nets.values()), [c], stim,
                                       plan["leakage"]["gmin"])
    res = common.run(text, tran_text, run_dir, name)
    events, _ = common.measure_transient(c, stim, res["tran"], vdd, plan, cycles=[])
    arrivals, slews = {}, {}
    t = res["tran"]["time"]
    for e in events:
        key = (e.output.split("_", 1)[1], "rise" if e.out_rising else "fall")
        arrivals[key] = e.delay * 1e12
        slews[key] = common.transition(t, common.vec(res["tran"], f"v({e.output})"), vdd, e.out_rising,
                                       stim.start(e.k), stim.start(e.k + 1), plan) * 1e12
    return {"rise": arrivals[("OUT", "rise")], "fall": arrivals[("OUT", "fall")]}, arrivals, slews


# ---- OpenSTA ------------------------------------------------------------------------------

def verilog(spec=MAIN):
    """The path as a structural Verilog netlist; the tied pins are ports (case analysis)."""
    ins = [*spec.ports, *TIES.values()]
    inner = sorted({n for _, pins in spec.instances.values() for n in pins.values()} - {*spec.ports, "OUT", *TIES})
    lines = [f"module {TOP} ({', '.join([*ins, 'OUT'])});", "  input " + ", ".join(ins) + ";",
             "  output OUT;", f"  wire {', '.join(inner)};"]
    for inst, (cell, pins) in spec.instances.items():
        conns = ", ".join(f".{p}({TIES.get(n, n)})" for p, n in pins.items())
        lines.append(f"  {cell} {inst} ({conns});")
    lines.append("endmodule")
    return "\n".join(lines) + "\n"


STA_TCL = """\
read_liberty {lib}
read_verilog {verilog}
link_design {top}
create_clock -name vclk -period 100
set_input_delay 0 -clock vclk [get_ports {{{starts}}}]
set_output_delay 0 -clock vclk [get_ports OUT]
set_input_transition {slew} [all_inputs]
set_load {load} [get_ports OUT]
set_case_analysis 1 [get_ports {hi}]
set_case_analysis 0 [get_ports {lo}]
foreach edge {{rise fall}} {{
  puts "DOROW_REPORT_BEGIN $edge"
  report_checks -path_delay max -${{edge}}_to [get_ports OUT] -fields {{slew cap input_pins}} -digits 5
  puts "DOROW_REPORT_END $edge"
}}
exit
"""


def sta(liberty, run_dir, plan=None, spec=MAIN):
    """OpenSTA: {edge: path delay ps} for OUT rising and falling, and the reports."""
    plan = plan or common.load_plan()
    pp = plan["path"]
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    v = run_dir / f"{TOP}.v"
    v.write_text(verilog(spec))
    script = run_dir / "path_sta.tcl"
    script.write_text(STA_TCL.format(lib=Path(liberty).resolve(), verilog=v.resolve(), top=TOP,
                                     starts=" ".join(spec.ports),
                                     slew=pp["input_slew_ns"], load=pp["output_load_pf"],
                                     hi=TIES["1"], lo=TIES["0"]))
    proc = subprocess.run([tool("sta"), "-no_init", "-no_splash", "-exit", str(script)], cwd=run_dir,
                          env=dict(os.environ), capture_output=True, text=True, timeout=300)
    log = proc.stdout + proc.stderr
    (run_dir / "path_sta.log").write_text(log)
    out, reports = {}, {}
    for edge in ("rise", "fall"):
        m = re.search(rf"DOROW_REPORT_BEGIN {edge}\n(.*?)DOROW_REPORT_END {edge}", log, re.S)
        rep = m.group(1) if m else ""
        reports[edge] = rep
        a = re.search(r"^\s*([-\d.]+)\s+data arrival time", rep, re.M)
        out[edge] = float(a.group(1)) * 1e3 if a else math.nan
    if proc.returncode or any(math.isnan(x) for x in out.values()):
        raise RuntimeError(f"sta failed on {liberty} (exit {proc.returncode}), log {run_dir / 'path_sta.log'}:\n"
                           + "\n".join(log.splitlines()[-30:]))
    return out, reports


def sta_points(report, spec=MAIN):
    """The driver pins of a reported path: [(net, edge, pin, slew ps, arrival ps)]."""
    drives = {f"{inst}/{pin}": net for inst, (cell, pins) in spec.instances.items() for pin, net in pins.items()}
    out = []
    for line in report.splitlines():
        m = re.match(r"^\s*((?:[-\d.]+\s+){2,4})([v^])\s+(\S+)\s+\((\w+)\)", line)
        if not m or m.group(4) in ("in", "out"):
            continue
        nums = [float(x) for x in m.group(1).split()]
        pin = m.group(3)
        net = drives.get(pin)
        if len(nums) < 4:
            continue            # an input pin of a cell (no capacitance column): not a driver
        out.append((net, "rise" if m.group(2) == "^" else "fall", pin, nums[-3] * 1e3, nums[-1] * 1e3))
    return out


def sta_path_arcs(report):
    """The (instance, from pin, to pin) cell arcs on a reported path, in order."""
    arcs, last = [], None
    for line in report.splitlines():
        m = re.search(r"\s(U\d+)/(\w+)\s+\((dorow_\w+)\)", line)
        if not m:
            continue
        inst, pin = m.group(1), m.group(2)
        if last and last[0] == inst:
            arcs.append((inst, last[1], pin))
        last = (inst, pin)
    return arcs


def check(tpl_name, lib_dir, corner, run_dir, liberty=None, plan=None, xor_netlist=None, spec=MAIN):
    plan = plan or common.load_plan()
    lib = Path(liberty) if liberty else Path(lib_dir) / f"dorow_{tpl_name}__{corner}.lib"
    spice_ps, arrivals, slews = simulate(lib_dir, corner, Path(run_dir) / "spice", plan, xor_netlist, spec)
    sta_ps, reports = sta(lib, Path(run_dir) / "sta", plan, spec)
    return PathResult(tpl_name, corner, str(lib), spice_ps, sta_ps, plan["path"]["max_relative"], arrivals,
                      "\n".join(f"-- OUT {e}\n{r}" for e, r in reports.items()), slews,
                      {e: sta_points(r, spec) for e, r in reports.items()}, spec.name)


def report_section(paths, plan=None, no_skew=None):
    """Markdown: the path check per template and corner, and the per-net arrivals (tt)."""
    plan = plan or common.load_plan()
    pp = plan["path"]
    lines = ["## Path check: OpenSTA on our Liberty against ngspice", "",
             f"Path: S -> U1 dorow_inv_1 -> SN; U2 dorow_xor2_1 with A = 1, A_N = 0 (tied), B = S, B_N = SN (its "
             f"diffusion pair); U3 dorow_xor2_1 with A = U2.X, A_N = U2.X_N (its gate pair), B = 0, B_N = 1; U4 "
             f"dorow_inv_1 on U3.X drives OUT = S with {pp['output_load_pf'] * 1e3:g} fF; U3.X_N open. ngspice: the "
             f"extracted netlists, an ideal ramp on S ({pp['input_slew_ns'] * 1e3:g} ps, 20-80 %). OpenSTA: our Liberty "
             f"of the corner, the same netlist in Verilog, the tied pins held by set_case_analysis, "
             f"set_input_transition on S, set_load on OUT; the data arrival time at OUT for OUT rising and falling. "
             f"Pass: STA within {pp['max_relative'] * 100:g} % of ngspice for each edge.", "",
             "| template | corner | OUT rise STA ps | ngspice ps | error | OUT fall STA ps | ngspice ps | error | verdict |",
             "|---|---|---|---|---|---|---|---|---|"]
    for (tpl, corner), r in paths.items():
        lines.append(f"| {tpl} | {corner} | {r.sta_ps['rise']:.1f} | {r.spice_ps['rise']:.1f} | {r.error('rise') * 100:+.1f} % | "
                     f"{r.sta_ps['fall']:.1f} | {r.spice_ps['fall']:.1f} | {r.error('fall') * 100:+.1f} % | "
                     f"{'pass' if r.passed else 'FAIL'} |")
    lines.append("")
    if no_skew:
        lines += [f"Diagnosis (no gate): the same path without U1, U2's pair driven by two ideal ramps at the same "
                  f"time (as the Liberty characterizes a pair, no skew between B and B_N):", ""]
        for (tpl, corner), r in no_skew.items():
            lines.append(f"- {tpl} {corner}: {r.text()}")
        lines.append("")
    for (tpl, corner), r in paths.items():
        if corner != pp["corners"][0]:
            continue
        lines += [f"Arrivals along the worst STA path ({tpl}, {corner}): net edge, STA arrival / slew, ngspice "
                  f"arrival / slew (ps; the ngspice net edge is the one the net makes when OUT makes that edge).", "",
                  "| OUT edge | STA pin | net edge | STA arrival | STA slew | ngspice arrival | ngspice slew |",
                  "|---|---|---|---|---|---|---|"]
        for edge, pts in r.sta_points.items():
            for net, e, pin, slew, arr in pts:
                real = _real_edge(net, edge)
                sa = r.spice_arrivals_ps.get((net, real), math.nan)
                ss = r.spice_slews_ps.get((net, real), math.nan)
                lines.append(f"| {edge} | {pin} | {net} {e}{'' if e == real else f' (ngspice: {real})'} | {arr:.1f} | "
                             f"{slew:.1f} | {sa:.1f} | {ss:.1f} |")
        lines.append("")
    return lines


def _real_edge(net, out_edge, spec=MAIN):
    """The edge `net` makes when OUT makes out_edge (from the nets' functions of S)."""
    from ..functional import evaluate, parse_function
    s_after = evaluate(parse_function(spec.nets["OUT"]), {"S": 1}) == (out_edge == "rise")
    return "rise" if evaluate(parse_function(spec.nets[net]), {"S": int(s_after)}) else "fall"
