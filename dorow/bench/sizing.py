"""R5.1: size the PTL XOR2 for SKY130 on the schematic topology of its hand CDL.

One ngspice process per corner (tt, ss) simulates every size of the plan's sweep side by
side (pass-device W x pull-up W x pull-up L): each size is a copy of the CDL's subcircuit
with its W and L substituted and junction areas estimated (bench_plan.yaml sizing), driven
by ideal complementary ramps (50 ps) with 5 fF on X and on X_N. Per size: worst tpd over the
arcs from the A pair and the B pair (both edges, both outputs), energy per cycle (the
benches' definition, dorow/bench/common.py: VPWR and what the inputs' drivers deliver), the
worst static output level over every valid input state, and the charge a driver delivers
to A (gate) and to B (diffusion) on a rising edge, per VDD.
"""
import re
from dataclasses import dataclass, field
from pathlib import Path

from .. import cells as cell_table
from . import common
from .kitcompare import sources_of


@dataclass
class Size:
    pass_w: float
    pullup_w: float
    pullup_l: float

    @property
    def tag(self):
        return f"p{self.pass_w:g}_u{self.pullup_w:g}_l{self.pullup_l:g}".replace(".", "")


@dataclass
class SizeFigures:
    size: Size
    corner: str
    tpd_ps: float
    energy_fj: float
    level_loss_mv: float        # worst distance of a static output from its rail
    cin_a_ff: float             # charge A's driver delivers on A rising (B = 0) / VDD
    cin_b_ff: float             # charge B's driver delivers on B rising (A = 0) / VDD
    tpd_by_pin_ps: dict = field(default_factory=dict)   # toggled input -> worst delay


def sizes(plan):
    s = plan["sizing"]
    return [Size(p, w, l) for p in s["pass_w_um"] for w in s["pullup_w_um"] for l in s["pullup_l_um"]]


def sized_netlist(cdl_path, cell, size, diff_len):
    """The CDL's subcircuit with pass (nfet) and pull-up (pfet_01v8_hvt) sizes substituted and
    estimated junction areas; renamed <cell>__<tag>."""
    text = common.subckt_text(Path(cdl_path).read_text(), cell)
    out = []
    for line in text.splitlines():
        m = re.match(r"^(X\S+\s+\S+\s+\S+\s+\S+\s+\S+\s+)(sky130_fd_pr__\S+)\s+(.*)$", line, re.I)
        if m:
            model = m.group(2)
            if model == "sky130_fd_pr__nfet_01v8":
                w, l = size.pass_w, None
            elif model == "sky130_fd_pr__pfet_01v8_hvt":
                w, l = size.pullup_w, size.pullup_l
            else:
                raise ValueError(f"{cdl_path}: unexpected device model {model}")
            old = dict(kv.split("=") for kv in m.group(3).split())
            l = l if l is not None else float(old["l"])
            a, p = w * diff_len, 2 * (w + diff_len)
            line = f"{m.group(1)}{model} w={w:g} l={l:g} ad={a:g} as={a:g} pd={p:g} ps={p:g}"
        out.append(line)
    text = "\n".join(out) + "\n"
    return re.sub(rf"^(\.subckt\s+){re.escape(cell)}\b", rf"\g<1>{cell}__{size.tag}", text, flags=re.M | re.I)


def simulate(corner, run_dir, plan=None):
    """All sizes at one corner: [SizeFigures]."""
    plan = plan or common.load_plan()
    sp, lk = plan["sizing"], plan["leakage"]
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    cell = cell_table.by_name(sp["cell"])
    all_sizes = sizes(plan)
    lib = run_dir / "sized.spice"
    lib.write_text("* sizes of " + str(cell.cdl) + " (bench_plan.yaml sizing)\n" +
                   "".join(sized_netlist(cell.cdl, cell.name, s, sp["diffusion_length_um"]) for s in all_sizes))
    nets = {s.tag: common.Netlist.from_file(lib, f"{cell.name}__{s.tag}") for s in all_sizes}
    stim = common.Stimulus.from_plan(plan, window_ns=sp["window_ns"])
    src = sources_of(cell)
    copies, tran, ops = [], {}, {}
    for n, s in enumerate(all_sizes):
        c = common.single_cell(f"z{n}", s.tag, nets[s.tag], src, cell.outputs, sp["load_pf"])
        copies.append(c)
        tran[s.tag] = c
        for k, state in enumerate(common.valid_states(stim.inputs)):
            c = common.single_cell(f"z{n}s{k}", s.tag, nets[s.tag], src, cell.outputs, 0.0, state)
            copies.append(c)
            ops.setdefault(s.tag, []).append(c)
    name = f"sizing_{corner.split('_')[0]}"
    text, tran_text, vdd = common.deck(corner, f"{cell.name} sizing sweep", name, list(nets.values()), copies,
                                       stim, lk["gmin"])
    res = common.run(text, tran_text, run_dir, name)
    out = []
    for s in all_sizes:
        c = tran[s.tag]
        events, energies = common.measure_transient(c, stim, res["tran"], vdd, plan)
        by_pin = {}
        for e in events:
            by_pin[e.toggled] = max(by_pin.get(e.toggled, 0.0), e.delay * 1e12)
        loss = 0.0
        for oc in ops[s.tag]:
            for node, (bit, v) in common.static_levels(oc, res["op"], vdd).items():
                loss = max(loss, abs(v - vdd * bit))
        # A rises in event 1 (B = 0), B rises in event 3 (A = 0)
        cin_a = common.input_charge(c, stim, res["tran"], "A", 1) / vdd
        cin_b = common.input_charge(c, stim, res["tran"], "B", 3) / vdd
        out.append(SizeFigures(s, corner, max(by_pin.values()), max(energies.values()) * 1e15, loss * 1e3,
                               cin_a * 1e15, cin_b * 1e15, by_pin))
    return out


def report(results, plan=None):
    """Markdown: the table per size (tt and ss side by side) and why the chosen size."""
    plan = plan or common.load_plan()
    sp = plan["sizing"]
    corners = sp["corners"]
    ch = Size(sp["chosen"]["pass_w_um"], sp["chosen"]["pullup_w_um"], sp["chosen"]["pullup_l_um"])
    by = {(f.size.tag, f.corner): f for fs in results.values() for f in fs}
    tt, ss = corners[0], corners[1]
    c_tt, c_ss = by[(ch.tag, tt)], by[(ch.tag, ss)]
    slew = plan["stimulus"]["input_slew_ns"] * 1e3
    load = sp["load_pf"] * 1e3
    lines = [f"# {sp['cell']}: sizing (R5.1)", "",
             f"Generated by `dorow.bench.sizing` (plan: dorow/bench/bench_plan.yaml). Schematic topology of "
             f"cells/cdl/{sp['cell']}.cdl with each size substituted; junction areas estimated as "
             f"W x {sp['diffusion_length_um']} um (as on our extracted inverter); no wiring. Ideal complementary "
             f"ramps, {slew:.0f} ps (20-80 %), {load:.0f} fF on X and on X_N. tpd: worst over the arcs from the A pair "
             f"and from the B pair, both edges, both outputs (50 %-50 %). Energy per cycle: worst of the four toggle "
             f"cycles, VDD x (charge from VPWR + charge each input source delivers while rising or high), so the "
             f"drivers of the diffusion inputs B, B_N are counted. Level loss: worst distance of a static output "
             f"from its rail over the four valid input states (R8: at most {sp['max_level_loss_v'] * 1e3:.0f} mV). "
             f"C_A, C_B: charge the driver of A (gates) and of B (diffusions) delivers on its rising edge, per VDD "
             f"(B's includes the load it charges through the pass device).", "",
             "| pass W um | pull-up W/L um | tpd tt ps | tpd ss ps | E tt fJ | E ss fJ | level loss tt mV | "
             "level loss ss mV | C_A tt fF | C_B tt fF |",
             "|---|---|---|---|---|---|---|---|---|---|"]
    for s in sizes(plan):
        a, b = by[(s.tag, tt)], by[(s.tag, ss)]
        mark = " **(chosen)**" if s.tag == ch.tag else ""
        lines.append(f"| {s.pass_w:g}{mark} | {s.pullup_w:g}/{s.pullup_l:g} | {a.tpd_ps:.1f} | {b.tpd_ps:.1f} | "
                     f"{a.energy_fj:.1f} | {b.energy_fj:.1f} | {a.level_loss_mv:.3f} | {b.level_loss_mv:.3f} | "
                     f"{a.cin_a_ff:.2f} | {a.cin_b_ff:.2f} |")
    lines += ["", "## Why W 0.42 / 0.42 / L 0.15", "", rationale(by, ch, plan), ""]
    return "\n".join(lines)


def rationale(by, ch, plan):
    """The paragraph, with the figures quoted from the table."""
    sp = plan["sizing"]
    tt, ss = sp["corners"]
    c, cs = by[(ch.tag, tt)], by[(ch.tag, ss)]
    wider = sorted(w for w in sp["pass_w_um"] if w > ch.pass_w)
    nxt = Size(wider[0], ch.pullup_w, ch.pullup_l)
    big = Size(wider[-1], ch.pullup_w, ch.pullup_l)
    n, ns, b, bs = by[(nxt.tag, tt)], by[(nxt.tag, ss)], by[(big.tag, tt)], by[(big.tag, ss)]
    wide = Size(ch.pass_w, max(sp["pullup_w_um"]), ch.pullup_l)
    long_ = Size(ch.pass_w, ch.pullup_w, max(sp["pullup_l_um"]))
    w, ws, lg, lgs = by[(wide.tag, tt)], by[(wide.tag, ss)], by[(long_.tag, tt)], by[(long_.tag, ss)]
    worst_loss = max(f.level_loss_mv for (tag, corner), f in by.items())

    def pct(x, y):
        d = round((x / y - 1) * 100)
        return f"{d:+d} %" if d else "0 %"
    return (
        f"Pull-ups: minimum, as the thesis argues. During a transition the pull-up on the falling output feeds it "
        f"current against the pass devices, so its W/L should be small, and a small W x L keeps the capacitance it "
        f"adds to both outputs small (the multiple-input PTL XOR thesis, sections 3-4-3 and III-6; it sized every "
        f"device at the minimum, section 3-5-1). The sweep agrees: W {wide.pullup_w:g} instead of "
        f"{ch.pullup_w:g} changes the worst tpd by "
        f"{pct(w.tpd_ps, c.tpd_ps)} at tt and {pct(ws.tpd_ps, cs.tpd_ps)} at ss for {pct(w.energy_fj, c.energy_fj)} "
        f"energy; L {long_.pullup_l:g} (smaller W/L, larger gate) costs {pct(lg.tpd_ps, c.tpd_ps)} tpd at tt "
        f"({pct(lgs.tpd_ps, cs.tpd_ps)} at ss). Restoring needs no strength: every static output of every size sits "
        f"within {worst_loss:.2f} mV of its rail at tt and ss (R8 allows {sp['max_level_loss_v'] * 1e3:.0f} mV). "
        f"Pass devices: W {ch.pass_w:g} is the slow end of the sweep, and bigger devices would buy real speed: "
        f"W {nxt.pass_w:g} gives {n.tpd_ps:.1f} ps at tt and {ns.tpd_ps:.1f} ps at ss against {c.tpd_ps:.1f} and "
        f"{cs.tpd_ps:.1f} ps ({pct(n.tpd_ps, c.tpd_ps)}, {pct(ns.tpd_ps, cs.tpd_ps)}), W {big.pass_w:g} "
        f"{b.tpd_ps:.1f} and {bs.tpd_ps:.1f} ps. They cost what the drivers see and pay: the gate load on each of A, "
        f"A_N grows from {c.cin_a_ff:.2f} fF to {n.cin_a_ff:.2f} fF (W {nxt.pass_w:g}) and {b.cin_a_ff:.2f} fF "
        f"(W {big.pass_w:g}); the charge a driver of B, B_N delivers per rising edge (its diffusion plus the load it "
        f"charges through the pass device) from {c.cin_b_ff:.2f} to {n.cin_b_ff:.2f} and {b.cin_b_ff:.2f} fF per VDD; "
        f"energy per cycle from {c.energy_fj:.1f} to {n.energy_fj:.1f} and {b.energy_fj:.1f} fJ at tt. In area, W "
        f"{nxt.pass_w:g} would still fit the n band of our 2.72 um row (our inverter's nfet is 0.65 um wide) and need "
        f"not cost a site; wider devices need the band taller or folded fingers, i.e. more sites. Not measured here "
        f"(the sweep drives B, B_N from ideal sources): in a tree the B pair's driver carries the output load through "
        f"the pass device, so wider pass devices also load and slow the previous stage. We keep "
        f"x1 at the minimum devices (smallest load on the restored gate signals and on the tree's drivers, least "
        f"energy) and leave the speed to the x2 drive of R4 (xor2_2: wider pass devices, pull-ups kept small), "
        f"which is not drawn yet."
    )
