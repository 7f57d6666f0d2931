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

Diagnosis (no gate): the per-stage delays along STA's worst path against ngspice's, and at the
plan's path.isolate_corners each differential stage re-simulated alone from the path's own
waveforms (isolate_stages): both pins ideal and together, the later pin real, both real.
"""
import math
import os
import re
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from .. import cells as cell_table
from ..functional import header
from ..paths import tool
from ..tools import ngspice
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
    isolated: list = field(default_factory=list)            # [Isolated] (plan path.isolate_corners)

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
    isolated = []
    if spec is MAIN and corner in pp.get("isolate_corners", []):
        isolated = isolate_stages(nets, spec, corner, res["tran"], stim, vdd, plan, Path(run_dir) / "isolate")
    return {"rise": arrivals[("OUT", "rise")], "fall": arrivals[("OUT", "fall")]}, arrivals, slews, isolated


# ---- stage isolation (diagnosis) ----------------------------------------------------------

@dataclass
class Isolated:
    """One differential stage of the path re-simulated alone (its downstream cells as in the path)
    for one edge of S: delays (ps) from the 50 % point of the pair's later pin to each output's."""
    inst: str
    s_edge: str                # "rise" | "fall" of S
    later: str                 # the pair pin that crosses 50 % last (in the path), its net
    later_edge: str
    later_slew_ps: float       # 20-80 % of its real waveform
    lead_ps: float             # how long before it the partner crosses 50 %
    delays: dict               # case -> {output net: ps}; cases CASES


CASES = ("together", "real later pin", "real pair")   # ideal ramps together at the later pin's slew;
# the later pin's real waveform with an ideal mirror on the partner; both real waveforms


def _stages(spec):
    """Instances of the spec whose complement pair is driven by two nets (not tied): (inst, cell,
    {pin: net} of the pair, downstream instances)."""
    names = list(spec.instances)
    out = []
    for k, inst in enumerate(names):
        cell, pins = spec.instances[inst]
        c = cell_table.by_name(cell)
        for p, q in c.complements.items():
            if pins.get(p) not in TIES and pins.get(q) not in TIES and p in pins and q in pins:
                out.append((inst, cell, {q: pins[q], p: pins[p]}, names[k + 1:]))
    return out


def isolate_stages(nets, spec, corner, tran, stim, vdd, plan, run_dir):
    """Each differential stage of the path driven (a) by ideal ramps on both pins of its pair together at
    the later pin's real slew, (b) by the later pin's real waveform and an ideal mirror on the partner,
    (c) by both real waveforms from the path's transient; [Isolated] per stage and S edge."""
    t = tran["time"]
    head_text, _ = header(corner, "path stages isolated")
    lines = [head_text, f".option gmin={plan['leakage']['gmin']:g}"]
    lines += [f'.include "{p}"' for p in dict.fromkeys(n.path for n in nets.values())]
    lines.append(f"Vvpwr ivpwr 0 {vdd}")
    sup = {"VPWR": "ivpwr", "VPB": "ivpwr", "VGND": "0", "VNB": "0"}
    th = plan["thresholds"]
    mid = vdd * th["delay_pct"] / 100
    jobs, probes = [], []
    for inst, cell, pair, down in _stages(spec):
        for k, s_edge in ((1, "rise"), (2, "fall")):
            t0, t1 = stim.start(k), stim.start(k + 1)
            wave = {}
            for pin, net in pair.items():
                v = common.vec(tran, f"v(p_{net})")
                rising = common.value_at(t, v, t1 - 1e-12) > common.value_at(t, v, t0)
                wave[pin] = (net, v, rising, common.crossing(t, v, mid, rising, t0, t1),
                             common.transition(t, v, vdd, rising, t0, t1, plan))
            later = max(wave, key=lambda p: wave[p][3])
            partner = next(p for p in wave if p != later)
            net_l, v_l, r_l, t50, slew = wave[later]
            lead = t50 - wave[partner][3]
            ramp = common.ramp_s(slew * 1e9, plan)
            sel = (t >= t0) & (t <= t1)

            def real(v):
                idx = np.nonzero(sel)[0]
                return "PWL(" + " ".join(f"{t[i] - t0:.6e} {v[i]:.5f}" for i in idx) + ")"

            def mirror(rising):
                lo, hi = (0.0, vdd) if rising else (vdd, 0.0)
                a = t50 - t0 - ramp / 2
                return f"PWL(0 {lo} {a:.6e} {lo} {a + ramp:.6e} {hi} {t1 - t0:.6e} {hi})"
            cases = {"together": (mirror(r_l), mirror(not r_l)), "real later pin": (real(v_l), mirror(not r_l)),
                     "real pair": (real(v_l), real(wave[partner][1]))}
            job = len(jobs)
            jobs.append(Isolated(inst, s_edge, net_l, "rise" if r_l else "fall", float(slew * 1e12), float(lead * 1e12), {}))
            for c_idx, (case, (src_l, src_p)) in enumerate(cases.items()):
                tag = f"i{job}c{c_idx}"
                node = lambda n: f"{tag}_{n}"
                lines += [f"V{tag}l {node(net_l)} 0 {src_l}", f"V{tag}p {node(wave[partner][0])} 0 {src_p}"]
                for name in [inst, *down]:
                    cname, pins = spec.instances[name]
                    nodes = {**sup, **{p: {"1": "ivpwr", "0": "0"}.get(n, node(n)) for p, n in pins.items()}}
                    lines.append(common.instance(f"{tag}{name}", nets[cname], nodes))
                if "OUT" in {n for name in down for n in spec.instances[name][1].values()}:
                    lines.append(f"C{tag}out {node('OUT')} 0 {plan['path']['output_load_pf'] * 1e-12:.6e}")
                outs = [n for p, n in spec.instances[inst][1].items() if p in cell_table.by_name(cell).outputs and n not in TIES]
                probes.append((job, case, node(net_l), {n: node(n) for n in outs}, r_l, t50 - t0))
    name = f"isolate_{corner.split('_')[0]}"
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    vecs = sorted({v for _, _, nl, outs, _, _ in probes for v in (nl, *outs.values())})
    stop = max(stim.start(k + 1) - stim.start(k) for k in (1, 2))
    deck = "\n".join(lines + [".control", "set num_threads=1", f"tran {stim.step:.4e} {stop:.6e} 0 {stim.step:.4e}",
                               f"write {name}.raw " + " ".join(f"v({v})" for v in vecs),
                               "echo DOROW done 1", "quit", ".endc", ".end"]) + "\n"
    (run_dir / f"{name}.raw").unlink(missing_ok=True)
    out = ngspice.results(ngspice.run(deck, run_dir, name))
    if out.get("done") != 1:
        raise RuntimeError(f"ngspice deck {name} in {run_dir} did not finish")
    raw = common.read_raw(run_dir / f"{name}.raw")
    tt = raw["time"]
    for job, case, nl, outs, r_l, t50 in probes:
        ti = common.crossing(tt, common.vec(raw, f"v({nl})"), mid, r_l, 0.0, stop)
        d = {}
        for net, node in outs.items():
            v = common.vec(raw, f"v({node})")
            rising = common.value_at(tt, v, stop - 1e-12) > common.value_at(tt, v, 0.0)
            d[net] = float((common.crossing(tt, v, mid, rising, 0.0, stop) - ti) * 1e12)
        jobs[job].delays[case] = d
    return jobs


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
    spice_ps, arrivals, slews, isolated = simulate(lib_dir, corner, Path(run_dir) / "spice", plan, xor_netlist, spec)
    sta_ps, reports = sta(lib, Path(run_dir) / "sta", plan, spec)
    return PathResult(tpl_name, corner, str(lib), spice_ps, sta_ps, plan["path"]["max_relative"], arrivals,
                      "\n".join(f"-- OUT {e}\n{r}" for e, r in reports.items()), slews,
                      {e: sta_points(r, spec) for e, r in reports.items()}, spec.name, isolated)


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
        lines += [f"Stage by stage along the worst STA path ({tpl}, {corner}): each stage's delay is its output's "
                  f"arrival minus its input's (ps); ngspice takes the edge each net makes when OUT makes that edge; "
                  f"in slew is the 20-80 % time of the stage's input.", "",
                  "| OUT edge | stage (STA arc) | output edge | STA in slew | STA delay | ngspice in slew | ngspice delay | "
                  "STA - ngspice | STA arrival | ngspice arrival |", "|---|---|---|---|---|---|---|---|---|---|"]
        for edge, st in stages(r).items():
            for s in st:
                lines.append(f"| {edge} | {s['arc']} | {s['net']} {s['edge']} | {s['sta_in_slew']:.1f} | {s['sta_delay']:.1f} | "
                             f"{s['spice_in_slew']:.1f} | {s['spice_delay']:.1f} | {s['sta_delay'] - s['spice_delay']:+.1f} | "
                             f"{s['sta_arrival']:.1f} | {s['spice_arrival']:.1f} |")
        lines.append("")
        if r.isolated:
            lines += [f"Each differential stage alone ({tpl}, {corner}; no gate): driven from the path's own waveforms "
                      f"with its downstream cells as in the path, delays (ps) from the 50 % point of the pair's later pin "
                      f"(the pin STA times the output from) to each output: both pins as ideal ramps together at the later "
                      f"pin's real 20-80 % time (what the Liberty tables describe); the later pin's real waveform with an "
                      f"ideal mirror on its partner; both real waveforms (the partner leading as it does in the path).", "",
                      "| S edge | stage | later pin | its slew | partner leads by | output | together | real later pin | "
                      "real pair |", "|---|---|---|---|---|---|---|---|---|"]
            for i in r.isolated:
                for net in i.delays[CASES[0]]:
                    lines.append(f"| {i.s_edge} | {i.inst} | {i.later} {i.later_edge} | {i.later_slew_ps:.1f} | "
                                 f"{i.lead_ps:.1f} | {net} | " + " | ".join(f"{i.delays[c][net]:.1f}" for c in CASES) + " |")
            lines.append("")
    lines += findings(paths, plan)
    return lines


def stages(r, spec=MAIN):
    """{OUT edge: [stage dict]} along STA's worst path of a PathResult: arc, output net and edge, STA and
    ngspice input slew, stage delay and arrival (ps)."""
    out = {}
    slew0 = common.load_plan()["path"]["input_slew_ns"] * 1e3
    for edge, pts in r.sta_points.items():
        rep = r.sta_report.split(f"-- OUT {edge}\n")[1].split("-- OUT ")[0]
        arcs = {f"{inst}/{to}": f"{inst} {frm}->{to}" for inst, frm, to in sta_path_arcs(rep)}
        rows, prev = [], (0.0, 0.0, slew0, slew0)
        for net, e, pin, slew, arr in pts:
            real = _real_edge(net, edge, spec)
            sa = r.spice_arrivals_ps.get((net, real), math.nan)
            ss = r.spice_slews_ps.get((net, real), math.nan)
            rows.append({"arc": arcs.get(pin, pin), "net": net, "edge": e, "sta_in_slew": prev[2],
                         "spice_in_slew": prev[3], "sta_delay": arr - prev[0], "spice_delay": sa - prev[1],
                         "sta_arrival": arr, "spice_arrival": sa})
            prev = (arr, sa, slew, ss)
        out[edge] = rows
    return out


def findings(paths, plan=None):
    """What the path check shows: the verdict, where STA's error sits, and why (method notes)."""
    plan = plan or common.load_plan()
    pp = plan["path"]
    first = pp["corners"][0]
    worst = max(paths.values(), key=lambda r: max(abs(r.error(e)) for e in ("rise", "fall")))
    optimistic = [f"{t} {c} OUT {e}" for (t, c), r in paths.items() for e in ("rise", "fall") if r.error(e) < 0]
    lines = ["### What the path check shows", ""]
    verdict = ("passes at every template and corner" if all(r.passed for r in paths.values()) else
               f"fails: STA is {'optimistic on ' + ', '.join(optimistic) if optimistic else 'pessimistic on every edge'}, "
               f"worst {worst.template} {worst.corner} OUT "
               f"{max(('rise', 'fall'), key=lambda e: abs(worst.error(e)))} "
               f"{max(worst.error(e) for e in ('rise', 'fall')) * 100:+.1f} % (limit {pp['max_relative'] * 100:g} %)")
    text = [f"The check {verdict}."]
    for (tpl, corner), r in paths.items():
        if corner != first:
            continue
        for edge, st in stages(r).items():
            big = max(st, key=lambda s: abs(s["sta_delay"] - s["spice_delay"]))
            text.append(f"{tpl} OUT {edge}: STA {r.sta_ps[edge] - r.spice_ps[edge]:+.1f} ps in all, the largest part "
                        f"{big['sta_delay'] - big['spice_delay']:+.1f} ps in {big['arc']} ({big['net']} {big['edge']}).")
        on_path = {(edge, s["arc"].split()[0]): s["net"] for edge, st in stages(r).items() for s in st}
        for i in r.isolated:
            net = on_path.get((i.s_edge, i.inst))        # OUT = S: the stage's output on STA's path
            if net not in i.delays[CASES[0]]:
                continue
            d = [i.delays[c][net] for c in CASES]
            text.append(f"{tpl} {i.inst} with S {i.s_edge}: {net} {d[0]:.1f} ps with the pair together at the later "
                        f"pin's slew, {d[1]:.1f} ps with {i.later}'s real waveform, {d[2]:.1f} ps with the partner "
                        f"leading by {i.lead_ps:.1f} ps.")
    text.append("Why: a rising output of the PTL XOR2 needs both pins of its switching pair (one passes VDD - Vtn, "
                "the other pulls the other output down and so turns this output's pull-up on, or releases the device "
                "that still ties it to the 0); the Liberty therefore has arcs from both pins (each state under its own "
                "when) and STA times the output from the later pin with a table measured with the pair together. "
                "That is never optimistic for any skew between a pair, and pessimistic by up to the skew when the "
                "partner switches first, as S does against SN (an inverter delay) and U2.X_N against U2.X. "
                "The single-rail alternative (each output's function written as the mux of the pins its devices "
                "connect, (A&B_N)|(A_N&B)) lets STA drop the partner arcs under constants and is optimistic when the "
                "partner lags. Two further effects NLDM cannot carry: a diffusion input's driver sees the load its "
                "output drives through the pass device (the pin capacitance assumes the nominal output load), and a "
                "rising output's delay grows with the other output's load (the tables load both outputs alike); "
                "both make STA pessimistic here (U1 drives U2's diffusion pins while U2's outputs carry only "
                "U3's gates; U3.X_N is open) and optimistic where the outputs carry more. A shorter slew for the pass outputs would be optimistic where a pass-1 output drives a "
                "gate pair whose own pass device passes a 1 (the tail of the waveform delays it).")
    return lines + [" ".join(text), ""]


def _real_edge(net, out_edge, spec=MAIN):
    """The edge `net` makes when OUT makes out_edge (from the nets' functions of S)."""
    from ..functional import evaluate, parse_function
    s_after = evaluate(parse_function(spec.nets["OUT"]), {"S": 1}) == (out_edge == "rise")
    return "rise" if evaluate(parse_function(spec.nets[net]), {"S": int(s_after)}) else "fall"
