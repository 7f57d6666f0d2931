"""R5.2: our extracted PTL XOR2 beside the kit's xor2_1 and xnor2_1, one ngspice bench per
template (tt), and our bench's delays against our own Liberty (R11.2).

In one transient, each at 5 fF and 20 fF on every output:
  - dorow_xor2_1 as extracted (both outputs loaded: a differential cell drives both);
  - dorow_xor2_1 plus two dorow_inv_1 making A_N and B_N (when only A and B exist);
  - the kit's hd xor2_1 and xnor2_1 from the kit's SPICE netlists (no parasitics and no
    drain/source areas, so no junction capacitance: these flatter the kit);
  - the same kit cells extracted by Magic from the kit's own layout (libs.ref/.../mag), the
    comparable netlists.
Plus the kit's hd and hs Liberty figures at the same slew and loads, converted to the bench's
energy definition (see dorow/bench/common.py): internal rise + fall of the toggled input's
worst group + the input pin's own internal power + (C_load + C_pin) * VDD^2.
"""
import math
import re
from dataclasses import dataclass, field
from pathlib import Path

from .. import cells as cell_table
from ..kitref import kit_area, kit_liberty
from ..paths import CORNERS, kit_file
from ..functional import evaluate, parse_function
from . import common

KIT_HD_SPICE = ("libs.ref", "sky130_fd_sc_hd", "spice", "sky130_fd_sc_hd.spice")
KIT_HD_MAG = ("libs.ref", "sky130_fd_sc_hd", "mag")


@dataclass
class Row:
    label: str
    area_um2: float
    tpd_ps: dict                        # load pF -> worst delay ps
    energy_fj: float                    # per cycle at the first load (worst cycle)
    leakage_pw: float                   # mean over the valid states
    leakage_check_pw: float = None      # the same at the plan's gmin_check
    source: str = ""                    # how the figure was obtained
    energy_cycles_fj: dict = field(default_factory=dict)


def sources_of(cell):
    """{pin: (independent input, polarity)} from the cell table's complement pairs."""
    return {p: ((cell.complements[p], 0) if p in cell.complements else (p, 1)) for p in cell.inputs}


def kit_raw_netlist(cells, run_dir):
    """The named subcircuits of the kit's hd SPICE, copied into the run folder (the bench's
    input, not our library)."""
    text = kit_file(*KIT_HD_SPICE).read_text()
    out = Path(run_dir) / "kit_hd_raw.spice"
    out.write_text("* kit hd cells from " + str(kit_file(*KIT_HD_SPICE)) + " (no parasitics, no junction areas)\n"
                   + "".join(common.subckt_text(text, c) for c in cells))
    return {c: common.Netlist.from_file(out, c) for c in cells}


def kit_extracted_netlist(cell, run_dir):
    from ..tools import magic
    spice = magic.extract_pex([kit_file(*KIT_HD_MAG)], cell, Path(run_dir) / f"kitpex-{cell}")
    # its own subcircuit name: the kit's SPICE netlist of the same cell shares the deck
    out = Path(run_dir) / f"kit_hd_magic_{cell}.spice"
    out.write_text(re.sub(rf"^(\.subckt\s+){re.escape(cell)}\b", rf"\g<1>{cell}__magic",
                          spice.read_text(), flags=re.M | re.I))
    return common.Netlist.from_file(out, f"{cell}__magic")


def our_netlists(lib_dir, plan, xor_netlist=None):
    kc = plan["kit_compare"]
    spice = Path(lib_dir) / "spice"
    xor = Path(xor_netlist) if xor_netlist else spice / f"{kc['cell']}.pex.spice"
    inv = spice / f"{kc['inverter']}.pex.spice"
    for p in (xor, inv):
        if not p.is_file():
            raise FileNotFoundError(f"bench: {p} missing (build the library first)")
    return common.Netlist.from_file(xor, kc["cell"]), common.Netlist.from_file(inv, kc["inverter"])


def lef_area(lef_path, cell):
    import re
    text = Path(lef_path).read_text()
    m = re.search(r"MACRO\s+%s\b.*?SIZE\s+([\d.]+)\s+BY\s+([\d.]+)" % re.escape(cell), text, re.S)
    if not m:
        raise KeyError(f"{cell} not in {lef_path}")
    return float(m.group(1)) * float(m.group(2))


def simulate(tpl_name, lib_dir, run_dir, plan=None, xor_netlist=None):
    """Run the bench; returns {"rows": [Row], "events": {label: {load: [Event]}}, ...}."""
    plan = plan or common.load_plan()
    kc, lk = plan["kit_compare"], plan["leakage"]
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    corner = kc["corner"]
    ours = cell_table.by_name(kc["cell"])
    xor, inv = our_netlists(lib_dir, plan, xor_netlist)
    if ours.kit_compare and list(ours.kit_compare) != list(kc["kit_hd"]):
        raise ValueError(f"bench_plan.yaml kit_compare.kit_hd {kc['kit_hd']} differs from cells.yaml's "
                         f"kit_compare {ours.kit_compare}")
    raw = kit_raw_netlist(kc["kit_hd"], run_dir)
    pex = {c: kit_extracted_netlist(c, run_dir) for c in kc["kit_hd"]}
    kit_lib = {c: common.read_cell(kit_liberty("hd"), c) for c in kc["kit_hd"]}
    kit_funcs = {c: kit_lib[c].functions for c in kc["kit_hd"]}
    stim = common.Stimulus.from_plan(plan, window_ns=kc["window_ns"])
    ab = {"A": ("A", 1), "B": ("B", 1)}

    def area(name):
        try:
            return lef_area(Path(lib_dir) / f"dorow_{tpl_name}.lef", name)
        except KeyError:
            if xor_netlist is None:
                raise
            return math.nan           # a netlist given by hand (before the layout) has no LEF
    how = "extracted" if xor_netlist is None else f"netlist {Path(xor_netlist).name}"
    groups = []          # (label, builder(tag, load, state) -> Copy, area, key)
    our_src = sources_of(ours)
    groups.append((f"{ours.name} ({tpl_name}, {how})",
                   lambda tag, load, st: common.single_cell(tag, "ours", xor, our_src, ours.outputs, load, st),
                   area(ours.name), "ours"))
    groups.append((f"{ours.name} + 2 x {kc['inverter']} ({tpl_name}, {how})",
                   lambda tag, load, st: common.with_inverters(tag, "ours+inv", xor, inv, load, st),
                   groups[0][2] + 2 * area(kc["inverter"]), "ours+inv"))
    for c in kc["kit_hd"]:
        groups.append((f"kit {c} (kit SPICE)",
                       lambda tag, load, st, c=c: common.single_cell(tag, c, raw[c], ab, kit_funcs[c], load, st),
                       kit_area("hd", c), f"raw:{c}"))
        groups.append((f"kit {c} (Magic-extracted kit layout)",
                       lambda tag, load, st, c=c: common.single_cell(tag, c, pex[c], ab, kit_funcs[c], load, st),
                       kit_area("hd", c), f"pex:{c}"))

    copies, tran_of, op_of = [], {}, {}
    for g, (label, make, area, key) in enumerate(groups):
        for j, load in enumerate(kc["loads_pf"]):
            c = make(f"g{g}l{j}", load, None)
            copies.append(c)
            tran_of[(g, load)] = c
        for s, state in enumerate(common.valid_states(stim.inputs)):
            c = make(f"g{g}s{s}", 0.0, state)
            copies.append(c)
            op_of.setdefault(g, []).append(c)
    text, tran_text, vdd = common.deck(corner, f"{ours.name} beside the kit ({tpl_name})", f"kit_{tpl_name}",
                            [xor, inv, *raw.values(), *pex.values()], copies, stim, lk["gmin"], lk["gmin_check"])
    res = common.run(text, tran_text, run_dir, f"kit_{tpl_name}")

    rows, events = [], {}
    first = kc["loads_pf"][0]
    for g, (label, make, area, key) in enumerate(groups):
        tpd, events[key] = {}, {}
        energy = None
        for load in kc["loads_pf"]:
            ev, en = common.measure_transient(tran_of[(g, load)], stim, res["tran"], vdd, plan)
            events[key][load] = ev
            tpd[load] = max(e.delay for e in ev) * 1e12
            if load == first:
                energy = {k: v * 1e15 for k, v in en.items()}
        leak = [common.static_power(c, res["op"], vdd) for c in op_of[g]]
        leak_chk = [common.static_power(c, res["op_check"], vdd) for c in op_of[g]]
        rows.append(Row(label, area, tpd, max(energy.values()), sum(leak) / len(leak) * 1e12,
                        sum(leak_chk) / len(leak_chk) * 1e12, "ngspice", energy))
    for family in ("hd", "hs"):
        for c in kc[f"kit_{family}"]:
            rows.append(liberty_row(family, c, plan))
    return {"template": tpl_name, "corner": corner, "vdd": vdd, "rows": rows, "events": events,
            "our_sources": our_src, "netlist": str(xor.path)}


def liberty_row(family, cell, plan):
    """The kit Liberty's figures (tt) at the bench's slew and loads, in the bench's units and
    energy definition."""
    kc = plan["kit_compare"]
    lib = common.read_cell(kit_liberty(family), cell)
    slew = plan["stimulus"]["input_slew_ns"]
    vdd = CORNERS[kc["corner"]][2]
    tpd = {load: max(common.lookup(g.tables[q], slew, load) for g in lib.timing for q in ("cell_rise", "cell_fall")
                     if q in g.tables) * 1e3 for load in kc["loads_pf"]}
    load = kc["loads_pf"][0]
    best = 0.0
    for pin, related, when, tabs in lib.power:
        if related is None or not {"rise_power", "fall_power"} <= set(tabs):
            continue
        e = sum(common.lookup(tabs[q], slew, load) for q in ("rise_power", "fall_power"))
        # the related input's own (hidden) internal power, any group on that pin
        for ppin, prel, pwhen, ptabs in lib.power:
            if ppin == related and prel is None:
                e += sum(common.lookup(ptabs[q], slew) for q in ("rise_power", "fall_power") if q in ptabs)
        e += (load + lib.caps.get(related, 0.0)) * vdd * vdd
        best = max(best, e)
    return Row(f"kit {cell} (Liberty tt)", lib.area, tpd, best * 1e3, lib.leakage_nw * 1e3, None,
               "Liberty")


# ---- our bench against our Liberty (R11.2) --------------------------------------------------

@dataclass
class LibertyCheck:
    pin: str
    related: str
    sense: str
    when: str
    quantity: str          # cell_rise | cell_fall
    liberty_ps: float
    bench_ps: float
    passed: bool


def liberty_check(bench, liberty_path, plan=None, cell=None):
    """Every timing group of our cell in `liberty_path` (delays at the plan's slew and load)
    against this bench's worst delay over the events the group describes."""
    plan = plan or common.load_plan()
    lc = plan["liberty_check"]
    cell = cell or plan["kit_compare"]["cell"]
    lib = common.read_cell(liberty_path, cell)
    load = lc["load_pf"]
    ev = bench["events"]["ours"][load]
    src = bench["our_sources"]
    out = []
    seen = {}
    for g in lib.timing:
        key = (g.related, g.pin, g.sense, g.when)
        seen[key] = seen.get(key, 0) + 1
        if seen[key] == 2:   # two groups for one arc, sense and state: one of them is mislabelled
            out.append(LibertyCheck(g.pin, g.related, g.sense, g.when, "duplicate group", math.nan, math.nan, False))
    for g in lib.timing:
        name, pol = src[g.related]
        when = parse_function(g.when) if g.when else None
        for q in ("cell_rise", "cell_fall"):
            if q not in g.tables:
                continue
            lib_ps = common.lookup(g.tables[q], lc["input_slew_ns"], load) * 1e3
            match = []
            for e in ev:
                if e.toggled != name or e.output.split("_", 1)[1] != g.pin:
                    continue
                rel_rising = e.in_rising if pol else not e.in_rising
                positive = e.out_rising == rel_rising
                if g.sense == "positive_unate" and not positive or g.sense == "negative_unate" and positive:
                    continue
                if e.out_rising != (q == "cell_rise"):
                    continue
                if when is not None:
                    full = {p: (e.state_before[n] if pl else 1 - e.state_before[n]) for p, (n, pl) in src.items()}
                    if not evaluate(when, full):
                        continue
                match.append(e.delay * 1e12)
            bench_ps = max(match) if match else math.nan
            ok = bool(match) and common.within(lib_ps, bench_ps, lc["max_relative"], lc["max_abs_ns"] * 1e3)
            out.append(LibertyCheck(g.pin, g.related, g.sense, g.when, q, lib_ps, bench_ps, ok))
    return out


# ---- report -----------------------------------------------------------------------------------

def _f(x, fmt):
    return "-" if x is None or (isinstance(x, float) and math.isnan(x)) else format(x, fmt)


def table(bench, plan=None):
    plan = plan or common.load_plan()
    l0, l1 = plan["kit_compare"]["loads_pf"]
    lines = [f"| cell (netlist) | area um2 | worst tpd @{l0 * 1e3:g} fF ps | @{l1 * 1e3:g} fF ps | "
             f"energy/cycle @{l0 * 1e3:g} fF fJ | leakage pW |", "|---|---|---|---|---|---|"]
    for r in bench["rows"]:
        lines.append(f"| {r.label} | {_f(r.area_um2, '.2f')} | {_f(r.tpd_ps[l0], '.1f')} | {_f(r.tpd_ps[l1], '.1f')} | "
                     f"{_f(r.energy_fj, '.1f')} | {_f(r.leakage_pw, '.1f')} |")
    return lines


def definitions(plan=None):
    plan = plan or common.load_plan()
    kc, lk = plan["kit_compare"], plan["leakage"]
    slew = plan["stimulus"]["input_slew_ns"] * 1e3
    return (f"One ngspice bench per template at {kc['corner']} (dorow.bench.kitcompare; plan dorow/bench/bench_plan.yaml), "
            f"ideal input ramps of {slew:.0f} ps (20-80 %), every output loaded with the stated load (ours: X and X_N "
            f"both, the kit cells: their one output). Worst tpd: the largest 50 %-50 % delay over every input edge that "
            f"switches an output (A and B each toggled with the other input at 0 and at 1; a complementary pair "
            f"switches together). Energy per cycle: the worst of the four toggle cycles (one input up and down, the "
            f"other held), VDD x (charge from VPWR + charge each input source delivers from the start of its rising "
            f"ramp to the start of its falling ramp): what a CMOS driver pays from its supply, so the charge our "
            f"diffusion inputs B, B_N pass to the load is counted, and so is the gate charge of the kit's inputs; it "
            f"includes the loads' C x VDD^2. Leakage: the mean over the valid input states of VDD x (current from VPWR "
            f"+ current out of every input held high), at gmin {lk['gmin']:g} S (ngspice's default 1e-12 S sets a floor "
            f"of about 2 pA per node); the same at {lk['gmin_check']:g} S agrees within "
            f"{lk['gmin_max_relative'] * 100:g} %. The kit's SPICE netlists (libs.ref/sky130_fd_sc_hd/spice) carry no "
            f"parasitics and no drain/source areas, so no junction capacitance: they flatter the kit; the rows "
            f"'Magic-extracted kit layout' are the same cells extracted by Magic from libs.ref/sky130_fd_sc_hd/mag "
            f"as our cells are, the comparable figures. Liberty rows: the kit's tt Liberty at the same slew and loads; "
            f"energy converted to the bench's definition: internal rise + fall of the worst group + the toggled input "
            f"pin's own internal power + (C_load + C_pin) x VDD^2 (the hs Liberty's input-pin internal power is large "
            f"and cannot be checked here: the hs library ships no SPICE). Area: LEF SIZE (ours, kit hd), Liberty (kit hs).")


def row(bench, key):
    for r in bench["rows"]:
        if r.label.startswith(key):
            return r
    raise KeyError(key)


def findings(benches, plan=None):
    """The paragraph of what the tables show, numbers quoted from them."""
    plan = plan or common.load_plan()
    l0, l1 = plan["kit_compare"]["loads_pf"]
    kc = plan["kit_compare"]
    out = []
    for tpl, b in benches.items():
        ours = b["rows"][0]
        both = b["rows"][1]
        kx = row(b, f"kit {kc['kit_hd'][0]} (Magic")
        kn = row(b, f"kit {kc['kit_hd'][1]} (Magic")
        fam = "hd" if tpl.startswith("hd") else "hs"
        lib = row(b, f"kit {kc['kit_' + fam][0]} (Liberty")
        hs_area = f" ({lib.area_um2:.2f} um2 for the kit's hs xor2_1)" if fam == "hs" else ""
        hs_tpd = (f" (the kit's hs Liberty gives its xor2_1 {lib.tpd_ps[l0]:.0f} / {lib.tpd_ps[l1]:.0f} ps)"
                  if fam == "hs" else "")
        out.append(
            f"{tpl}: our cell gives X and X_N in {ours.area_um2:.2f} um2 against {kx.area_um2:.2f} um2 for the kit's "
            f"hd xor2_1 alone{hs_area}; its worst delay is "
            f"{ours.tpd_ps[l0]:.0f} / {ours.tpd_ps[l1]:.0f} ps at {l0 * 1e3:g} / {l1 * 1e3:g} fF against "
            f"{kx.tpd_ps[l0]:.0f} / {kx.tpd_ps[l1]:.0f} ps for the extracted kit xor2_1 and {kn.tpd_ps[l0]:.0f} / "
            f"{kn.tpd_ps[l1]:.0f} ps for xnor2_1{hs_tpd}, and costs {ours.energy_fj:.1f} fJ per cycle against {kx.energy_fj:.1f} "
            f"fJ (two loaded outputs against one: the kit needs xor2_1 and xnor2_1, {kx.energy_fj + kn.energy_fj:.1f} fJ "
            f"and {kx.area_um2 + kn.area_um2:.2f} um2, for both polarities). Leakage {ours.leakage_pw:.1f} pW against "
            f"{kx.leakage_pw:.1f} pW. Where only A and B exist, the two inverters that make A_N and B_N bring it to "
            f"{both.area_um2:.2f} um2, {both.tpd_ps[l0]:.0f} / {both.tpd_ps[l1]:.0f} ps, {both.energy_fj:.1f} fJ and "
            f"{both.leakage_pw:.0f} pW (our inverter's pfet_01v8 leaks; the kit uses pfet_01v8_hvt).")
    raw = row(next(iter(benches.values())), f"kit {kc['kit_hd'][0]} (kit SPICE)")
    kx = row(next(iter(benches.values())), f"kit {kc['kit_hd'][0]} (Magic")
    out.append(f"The kit's own SPICE netlist of xor2_1 reads {raw.tpd_ps[l0]:.0f} ps where its extracted layout reads "
               f"{kx.tpd_ps[l0]:.0f} ps: comparing extracted cells with the raw kit netlists would flatter the kit.")
    return " ".join(out)


def liberty_check_lines(checks, plan=None):
    plan = plan or common.load_plan()
    lc = plan["liberty_check"]
    bad = [c for c in checks if not c.passed]
    finite = [c for c in checks if math.isfinite(c.liberty_ps) and math.isfinite(c.bench_ps) and c.bench_ps]
    worst = max(finite, key=lambda c: abs(c.liberty_ps - c.bench_ps) / c.bench_ps) if finite else None
    head = (f"Our Liberty against this bench (an independent simulation, R11.2) at {lc['input_slew_ns'] * 1e3:g} ps / "
            f"{lc['load_pf'] * 1e3:g} fF: {len(checks) - len(bad)} of {len(checks)} delay tables within "
            f"{lc['max_relative'] * 100:g} % or {lc['max_abs_ns'] * 1e3:g} ps")
    if worst:
        head += (f"; the largest difference {worst.related}->{worst.pin} {worst.sense} {worst.quantity}: Liberty "
                 f"{worst.liberty_ps:.1f} ps, bench {worst.bench_ps:.1f} ps")
    lines = [head + "."]
    for c in bad:
        lines.append(f"- MISS {c.related}->{c.pin} {c.sense} {c.when or ''} {c.quantity}: Liberty {c.liberty_ps:.1f} ps, "
                     f"bench {c.bench_ps:.1f} ps")
    return lines


def datasheet_section(bench, checks=None, plan=None):
    """The markdown section of the cell's datasheet from this bench (one template)."""
    plan = plan or common.load_plan()
    lines = [f"## Beside the kit (ngspice bench, {bench['corner']}, "
             f"{plan['stimulus']['input_slew_ns'] * 1e3:g} ps input ramps)", ""]
    lines += table(bench, plan)
    lines += ["", "Energy per cycle: VDD x (charge from VPWR + charge each input's driver delivers while rising or "
                  "high), so what the diffusion inputs draw from their drivers is counted; loads' C x VDD^2 included. "
                  "Leakage: mean over the valid input states. Kit SPICE rows carry no parasitics and no junction areas; "
                  "the Magic-extracted kit rows are comparable with ours. Details: lib/reports/dorow_xor2_1_vs_kit.md.", ""]
    if checks:
        lines += liberty_check_lines(checks, plan) + [""]
    return "\n".join(lines)


def report(benches, checks, paths=None, plan=None, paths_no_skew=None):
    """lib/reports/dorow_xor2_1_vs_kit.md: one table per template, what it shows, the Liberty
    check, and the path check (OpenSTA on our Liberty against ngspice)."""
    plan = plan or common.load_plan()
    cell = plan["kit_compare"]["cell"]
    lines = [f"# {cell} beside the kit (R5.2)", "", definitions(plan), ""]
    for tpl, b in benches.items():
        lines += [f"## {tpl}", ""] + table(b, plan) + [""]
        if checks.get(tpl):
            lines += liberty_check_lines(checks[tpl], plan) + [""]
    lines += ["## What it shows", "", findings(benches, plan), ""]
    if paths:
        from .pathcheck import report_section
        lines += report_section(paths, plan, paths_no_skew)
    return "\n".join(lines)
