"""The routed block (SPEC R6, R9; spine version): every logic cell of the library on target rows.

build_block(template_name, lib_dir, run_dir) runs, in one run folder:
  1. tech LEF (dorow.views.techlef), regenerated into the build tree;
  2. OpenROAD place and route (block/pnr.tcl): floorplan on our SITE, template tracks,
     taps every `taps.tapcell_distance`, met1 follow-pin rails and met4 straps with the
     block's VPWR/VGND pins, placement, our tap cell as filler (no fill cell yet; a gap
     would break the n-well and implant bands, so every free site gets a tap), routing;
  3. the router's antenna check on the routed DEF (block/antenna.tcl): nets and pins checked,
     violations, the worst ratio against its rule;
  4. timing at SPEC R6.3's corner-RC pairs (block/signoff.yaml): OpenRCX extraction of the
     routed block with the kit's rule deck of the pair, OpenSTA from that SPEF with the
     corner's Liberty and block/<top>.sdc (block/sta.tcl); setup and hold slack and the
     slew / capacitance / fanout limit checks at every pair, each pair's sign-off checks gated;
  5. Magic merge of our .mag cells with the routed DEF (`def read`) -> .mag and GDS;
  6. sign-off of the merged layout: Magic DRC full style, the kit's KLayout deck, netgen
     LVS of the Magic extraction against a netlist made from block/<top>.v and the hand
     CDL of each cell (dorow.tools.verilog2spice).
"""
import math
import os
import re
import time
from dataclasses import dataclass, field
from pathlib import Path

from . import cells as _cells
from . import template as _template
from .errors import DorowError, InputError
from .paths import BUILD, CELLS, CORNERS as LIBERTY_CORNERS, REPO, kit_file, threads
from .tools import openroad
from .tools.verilog2spice import block_spice, parse_verilog
from .views import lef, techlef

BLOCK_DIR = REPO / "block"
TOP = "spine"
ROWS = 4                 # rows of the spine block
UTILISATION = 0.4        # cell area / core area
MARGIN_SITES = 4         # die margin left and right of the core (IO pins), in sites
STRAP_LAYER = "met4"     # power straps joining every rail; carry the VPWR/VGND pins
STRAP_TRACKS = (0.5, 8, 4)   # strap width, pitch, offset in STRAP_LAYER track pitches
SIGNAL_LAYERS = ("met1", "met3")
PIN_LAYERS = ("met3", "met2")  # horizontal, vertical
PLAN = BLOCK_DIR / "signoff.yaml"   # corner-RC pairs and sign-off checks (SPEC R6.3)
CHECKS = ("setup", "hold")


@dataclass
class Pair:
    """One corner-RC pair of the sign-off plan."""
    corner: str              # Liberty corner
    rc: str                  # OpenRCX rule deck (file name in the plan's rc_rules_dir)
    signoff: tuple           # checks gated at this pair ("setup", "hold")
    required: bool
    line: int

    @property
    def name(self):
        """corner+deck variant, as SPEC R6.3 writes it: tt_025C_1v80+nom for ...sky130A.nom.calibre."""
        parts = self.rc.split(".")
        return f"{self.corner}+{parts[-2] if len(parts) > 1 else self.rc}"


def load_plan(path=PLAN):
    """The sign-off plan: {"rc_rules_dir", "pairs": [Pair], "planted": {...}}; bad input names
    the file and line."""
    path = Path(path)
    data = _template.read_yaml(path, what="sign-off plan")
    if not isinstance(data, dict):
        raise InputError(path, 1, "expected a mapping")
    for key in ("rc_rules_dir", "pairs", "planted"):
        if key not in data:
            raise InputError(path, data.get("_line"), f"no {key!r}")
    pairs = []
    for p in data["pairs"]:
        line = p.get("_line") if isinstance(p, dict) else None
        if not isinstance(p, dict) or not {"corner", "rc", "signoff", "required"} <= set(p):
            raise InputError(path, line, "a pair needs corner, rc, signoff, required")
        if p["corner"] not in LIBERTY_CORNERS:
            raise InputError(path, line, f"corner {p['corner']!r} is not one of {sorted(LIBERTY_CORNERS)}")
        bad = [c for c in p["signoff"] if c not in CHECKS]
        if bad:
            raise InputError(path, line, f"signoff checks {bad} not among {CHECKS}")
        if not isinstance(p["required"], bool):
            raise InputError(path, line, "required: true or false")
        pairs.append(Pair(p["corner"], p["rc"], tuple(p["signoff"]), p["required"], line))
    if len({p.corner for p in pairs}) != len(pairs):
        raise InputError(path, data["_line"], "a corner appears in two pairs")
    planted = {k: v for k, v in data["planted"].items() if k != "_line"}
    for k, v in planted.items():
        if not isinstance(v, (int, float)) or v <= 0:
            raise InputError(path, data["planted"]["_line"], f"planted.{k}: a positive number")
    return {"rc_rules_dir": data["rc_rules_dir"], "pairs": pairs, "planted": planted, "path": path}


def rc_rules(plan, pair):
    """The kit's OpenRCX deck of a pair (nokit if missing)."""
    return kit_file(*Path(plan["rc_rules_dir"]).parts, pair.rc)


@dataclass
class BlockResult:
    drc_magic: int
    drc_klayout: int
    lvs_match: bool
    worst_slack_ns: float                 # worst of the sign-off checks (setup / hold at their pairs)
    cells_placed: dict                    # master -> instances
    area_um2: float                       # core area
    runtime_s: float
    slack_by_corner: dict = field(default_factory=dict)   # pair -> {"setup": ns, "hold": ns}
    signoff_slack: dict = field(default_factory=dict)     # "setup at <pair>" -> ns (the gated ones)
    timing: dict = field(default_factory=dict)            # pair -> openroad.PairTiming
    limit_violations: int = 0             # slew + capacitance + fanout, over every pair timed
    antenna: object = None                # openroad.AntennaResult
    antenna_pins_expected: int = 0        # input pins with ANTENNAGATEAREA on the block's nets
    seconds: dict = field(default_factory=dict)           # stage -> s
    threads: int = 1
    run_dir: Path = None
    def_path: Path = None
    odb_path: Path = None
    gds_path: Path = None
    drt_violations: int = 0
    lvs_report: str = ""
    drc_magic_by_rule: dict = field(default_factory=dict)
    drc_klayout_by_rule: dict = field(default_factory=dict)

    def problems(self):
        """Every sign-off miss of the block (empty when it signs off)."""
        out = []
        if self.drc_magic or self.drc_klayout:
            out.append(f"DRC Magic {self.drc_magic} {self.drc_magic_by_rule}, KLayout {self.drc_klayout} "
                       f"{self.drc_klayout_by_rule}")
        if not self.lvs_match:
            out.append(f"LVS {self.lvs_report}")
        if self.drt_violations:
            out.append(f"router DRC {self.drt_violations}")
        out += [f"{what} slack {v:.4f} ns" for what, v in self.signoff_slack.items() if v < 0]
        for name, t in self.timing.items():
            if not t.extracted_nets or t.unannotated:
                out.append(f"{name}: wire RC not from the extraction ({t.extracted_nets} nets extracted, "
                           f"{t.unannotated} drivers unannotated), log {t.log}")
            out += [f"{lim} at {name}: {v['violations']} violations (worst {v['worst']:.4g}, limit {v['limit']:.4g})"
                    for lim, v in t.limits.items() if v["violations"]]
        a = self.antenna
        if a is None or a.net_violations or a.pin_violations or a.pins_checked != self.antenna_pins_expected:
            out.append(f"antenna: {self.antenna_text()}")
        return out

    def antenna_text(self):
        a = self.antenna
        if a is None:
            return "not checked"
        return (f"{a.nets_checked} nets / {a.pins_checked} gate pins checked (of {self.antenna_pins_expected}), "
                f"{a.net_violations} net and {a.pin_violations} pin violations, worst ratio "
                f"{a.worst_fraction * 100:.1f} % of its rule")

    def timing_text(self):
        """One line: slack per pair, the sign-off checks, limit violations."""
        pairs = "; ".join(f"{n}: setup {v['setup']:.3f} hold {v['hold']:.3f}" for n, v in self.slack_by_corner.items())
        gated = ", ".join(f"{w} {v:.3f}" for w, v in self.signoff_slack.items())
        return f"{pairs} (ns; sign-off {gated}; limit violations {self.limit_violations})"


@dataclass
class LibView:
    """The build tree of one template: build/lib/T/..."""
    template: str
    lib_dir: Path

    @property
    def tlef(self):
        return techlef.tlef_path(self.template, self.lib_dir)

    @property
    def lef(self):
        return self.lib_dir / f"dorow_{self.template}.lef"

    @property
    def mag_dir(self):
        return self.lib_dir / "mag"

    def liberty(self, corner):
        return self.lib_dir / f"dorow_{self.template}__{corner}.lib"


def _need(path, what):
    if not Path(path).exists():
        raise DorowError(f"block: {what} missing: {path} (build the {Path(path).parent.name} library first)")
    return Path(path)


def lef_sizes(lef_path):
    """MACRO name -> (width, height) um from a cell LEF."""
    text = Path(lef_path).read_text()
    out = {}
    for m in re.finditer(r"^MACRO\s+(\S+)\s*\n(.*?)^END\s+\1\s*$", text, re.M | re.S):
        s = re.search(r"SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)", m.group(2))
        if s:
            out[m.group(1)] = (float(s.group(1)), float(s.group(2)))
    return out


def floorplan(tpl, verilog, lef_path):
    """Core of ROWS rows, wide enough for the logic at UTILISATION (taps fill the rest)."""
    sizes = lef_sizes(lef_path)
    mod = parse_verilog(verilog)
    missing = sorted({i.cell for i in mod.instances} - set(sizes))
    if missing:
        raise DorowError(f"block: cells {missing} not in {lef_path}")
    sites = sum(round(sizes[i.cell][0] / tpl.site_w) for i in mod.instances)
    cols = math.ceil(sites / (ROWS * UTILISATION))
    # at least two strap pitches wide, so both VPWR and VGND straps cross every row
    pitch = tpl.data["tracks"][STRAP_LAYER]["x_pitch"]
    min_cols = math.ceil(2 * STRAP_TRACKS[1] * pitch / tpl.site_w)
    return openroad.Floorplan(cols=max(cols, min_cols), rows=ROWS, margin_sites=MARGIN_SITES)


def pdn_params(tpl):
    pitch = tpl.data["tracks"][STRAP_LAYER]["x_pitch"]
    w, p, o = STRAP_TRACKS
    return dict(layer=STRAP_LAYER, width=round(w * pitch, 3), pitch=round(p * pitch, 3),
                offset=round(o * pitch, 3))


def def_components(def_path):
    """master -> count from a DEF COMPONENTS section."""
    text = Path(def_path).read_text()
    sec = re.search(r"^COMPONENTS \d+ ;\n(.*?)^END COMPONENTS", text, re.M | re.S)
    out = {}
    for m in re.finditer(r"^\s*-\s+\S+\s+(\S+)", sec.group(1) if sec else "", re.M):
        out[m.group(1)] = out.get(m.group(1), 0) + 1
    return out


_MERGE_TCL = """
addpath {{{mag_dir}}}
# load our cells first, so that def read places these views (not abstract LEF views)
foreach f [lsort [glob -nocomplain [file join {{{mag_dir}}} *.mag]]] {{
    load [file rootname [file tail $f]] -silent
}}
lef read {{{tlef}}}
def read {{{def_path}}}
load {top}
select top cell
save {top}
gds write {{{gds}}}
puts "dorow: merged [cellname list children {top}]"
"""


def merge(lib, def_path, out_dir, top=TOP):
    """Magic: our .mag cells + routed DEF -> out_dir/<top>.mag and <top>.gds."""
    from .tools import magic
    out_dir = Path(out_dir).resolve()
    out_dir.mkdir(parents=True, exist_ok=True)
    for stale in (out_dir / f"{top}.mag", out_dir / f"{top}.gds"):
        stale.unlink(missing_ok=True)      # `load` would reopen an old assembly
    gds = out_dir / f"{top}.gds"
    out = magic.run(_MERGE_TCL.format(mag_dir=Path(lib.mag_dir).resolve(), tlef=Path(lib.tlef).resolve(),
                                      def_path=Path(def_path).resolve(), top=top, gds=gds),
                    out_dir, "merge")
    if "dorow: merged" not in out or not gds.is_file():
        raise DorowError(f"block: Magic merge failed, see {out_dir / 'merge.log'}")
    return out_dir / f"{top}.mag", gds


def _wire_length(element):
    """Length (DEF units) of a routed wire element `... ( x y ) ( x2 y2 )`; 0 for a via."""
    pts = re.findall(r"\(\s*(\S+)\s+(\S+)(?:\s+\S+)?\s*\)", element)
    if len(pts) < 2:
        return 0
    (x1, y1), (x2, y2) = pts[0], pts[1]
    x2, y2 = (x1 if x2 == "*" else x2), (y1 if y2 == "*" else y2)
    return abs(int(x2) - int(x1)) + abs(int(y2) - int(y1))


def plant_open(def_in, def_out, net=None):
    """Copy a routed DEF with one routed element of one signal net removed (a planted open).

    Takes the net's (default: the first routed inner net's) routing statement (ROUTED ... NEW ...)
    and drops its longest wire: a via or a stub under a via may be redundant, the longest wire of
    a two-pin net is not. Returns the net name.
    """
    text = Path(def_in).read_text()
    sec = re.search(r"^NETS \d+ ;\n(.*?)^END NETS", text, re.M | re.S)
    if not sec:
        raise DorowError(f"no NETS in {def_in}")
    for m in re.finditer(r"^\s*-\s+(\S+)(.*?);\s*$", sec.group(1), re.M | re.S):
        name, body = m.group(1), m.group(2)
        if (net and name != net) or "ROUTED" not in body:
            continue
        if not net and "( PIN " in body:
            continue            # an inner net: the fault cannot hide behind a pin label
        elems = re.split(r"(?=\bNEW\b|\+ ROUTED\b)", body)
        wires = [i for i, e in enumerate(elems) if e.lstrip().startswith(("NEW", "+ ROUTED"))]
        if len(wires) < 3:
            continue
        drop = max(wires, key=lambda i: _wire_length(elems[i]))
        kept = [e for i, e in enumerate(elems) if i != drop]
        if drop == wires[0]:        # the statement must still open with + ROUTED
            k = next(i for i, e in enumerate(kept) if e.lstrip().startswith("NEW"))
            kept[k] = kept[k].replace("NEW", "+ ROUTED", 1)
        new_body = "".join(kept)
        start = sec.start(1) + m.start(2)
        out = text[:start] + new_body + text[start + len(body):]
        Path(def_out).write_text(out)
        return name
    raise DorowError(f"no routed net{' ' + net if net else ''} with three or more elements in {def_in}")


def _complementary_pairs(cell):
    """Pin pairs of `cell` whose nets are always each other's inverse: an input and an output
    that is its negation (an inverter), or two outputs whose functions are each other's negation."""
    import itertools
    from .functional import evaluate, parse_function
    if cell.is_sequential:      # outputs of the ff state variables; complementary unless both forced alike
        ff = cell.ff
        state = dict(zip(ff["state"], ("IQ", "IQ_N")))
        outs = {state.get(f) for f in cell.outputs.values()}
        apart = ff.get("clear_preset_var1", "L") != ff.get("clear_preset_var2", "H")
        return [tuple(cell.outputs)] if outs == {"IQ", "IQ_N"} and apart and len(cell.outputs) == 2 else []
    ins = cell.independent_inputs
    states = [dict(zip(ins, bits)) for bits in itertools.product((0, 1), repeat=len(ins))]
    for pin, partner in cell.complements.items():     # the pairs' own inverses, for evaluation
        for s in states:
            s[pin] = 1 - s[partner]
    funcs = {o: parse_function(f) for o, f in cell.outputs.items()}
    pairs = []
    for o, f in funcs.items():
        for p in ins:
            if all(evaluate(f, s) != s[p] for s in states):
                pairs.append((p, o))
    for (o1, f1), (o2, f2) in itertools.combinations(funcs.items(), 2):
        if all(evaluate(f1, s) != evaluate(f2, s) for s in states):
            pairs.append((o1, o2))
    return pairs


def complement_problems(verilog, table=None):
    """Every complementary input pair of a differential cell in the block must be driven by
    nets that are each other's inverse (an inverter's input and output, or a differential
    cell's two outputs); returns the instances and pins that are not."""
    mod = parse_verilog(verilog)
    cells = {c.name: c for c in (table or _cells.load())}
    inverse = set()
    for inst in mod.instances:
        c = cells.get(inst.cell)
        for a, b in (_complementary_pairs(c) if c else []):
            if inst.conns.get(a) and inst.conns.get(b):
                inverse |= {(inst.conns[a], inst.conns[b]), (inst.conns[b], inst.conns[a])}
    problems = []
    for inst in mod.instances:
        c = cells.get(inst.cell)
        for pin, partner in (c.complements.items() if c else []):
            nets = (inst.conns.get(pin), inst.conns.get(partner))
            if nets not in inverse:
                problems.append(f"{Path(verilog).name}:{inst.line}: {inst.name}.{pin} ({nets[0]}) is not the "
                                f"inverse of {inst.name}.{partner} ({nets[1]})")
    return problems


def signoff(lib, def_path, verilog, out_dir, top=TOP, n_threads=None):
    """Merge and sign off a routed DEF. Returns (drc_magic, drc_klayout, lvs) results."""
    from .tools import klayout_drc, magic, netgen
    out_dir = Path(out_dir)
    mag, gds = merge(lib, def_path, out_dir / "merge", top)
    dm = magic.drc([lib.mag_dir, mag.parent], top, out_dir / "drc_magic", context="alone")
    dk = klayout_drc.drc(gds, top, out_dir / "drc_klayout", threads=n_threads or threads())
    lay = magic.extract_lvs([lib.mag_dir, mag.parent], top, out_dir / "extract")
    sch = out_dir / f"{top}.sch.spice"
    block_spice(verilog, CELLS / "cdl", sch)
    lvs = netgen.lvs(lay, top, sch, top, out_dir / "lvs")
    return dm, dk, lvs


def build_block(template_name="hs333", lib_dir=None, run_dir=None, verilog=None, sdc=None,
                n_threads=None):
    t0 = time.monotonic()
    tpl = _template.load(template_name)
    lib = LibView(tpl.name, Path(lib_dir) if lib_dir else BUILD / "lib" / tpl.name)
    run_dir = Path(run_dir) if run_dir else BUILD / "run" / f"block-{tpl.name}"
    run_dir.mkdir(parents=True, exist_ok=True)
    verilog = Path(verilog) if verilog else BLOCK_DIR / f"{TOP}.v"
    sdc = Path(sdc) if sdc else BLOCK_DIR / f"{TOP}.sdc"
    top = parse_verilog(verilog).name
    n = n_threads or threads()

    techlef.write_tech_lef(tpl, lib.lib_dir)      # always from the kit file and the template
    _need(lib.lef, "cell LEF")
    _need(lib.mag_dir, "cell .mag folder")
    plan = load_plan()
    pairs = timed_pairs(lib, plan)

    table = _cells.load()
    taps = [c.name for c in table if c.kind == "tap"]
    fills = [c.name for c in table if c.kind == "fill"] or taps
    if not taps:
        raise DorowError("block: no tap cell in cells/cells.yaml")

    seconds = {}
    pnr = openroad.place_and_route(
        tpl, tech_lef=lib.tlef, cell_lef=lib.lef, libs=[lib.liberty(pairs[0].corner)], verilog=verilog,
        sdc=sdc, top=top, run_dir=run_dir / "pnr", tap_cell=taps[0], fill_cells=fills,
        floorplan=floorplan(tpl, verilog, lib.lef), pdn=pdn_params(tpl), pins=PIN_LAYERS,
        layers=SIGNAL_LAYERS, n_threads=n)
    seconds["pnr"] = pnr.runtime_s
    t1 = time.monotonic()
    ant = openroad.check_antennas(tech_lef=lib.tlef, cell_lef=lib.lef, def_path=pnr.def_path,
                                  run_dir=run_dir / "pnr", n_threads=n)
    seconds["antenna"] = time.monotonic() - t1
    t1 = time.monotonic()
    timing = time_pairs(lib, plan, pairs, pnr.odb_path, sdc, run_dir / "sta", n)
    seconds["sta"] = time.monotonic() - t1
    t1 = time.monotonic()
    dm, dk, lvs = signoff(lib, pnr.def_path, verilog, run_dir, top, n)
    seconds["signoff"] = time.monotonic() - t1
    gated = signoff_slack(pairs, timing)
    return BlockResult(
        drc_magic=dm.count, drc_klayout=dk.count,
        lvs_match=bool(lvs.match) and not lvs.property_errors,
        worst_slack_ns=min(gated.values()), cells_placed=def_components(pnr.def_path),
        area_um2=pnr.core_area_um2, runtime_s=time.monotonic() - t0,
        slack_by_corner={name: {"setup": t.setup_slack_ns, "hold": t.hold_slack_ns} for name, t in timing.items()},
        signoff_slack=gated, timing=timing,
        limit_violations=sum(t.limit_violations for t in timing.values()),
        antenna=ant, antenna_pins_expected=antenna_pins(verilog, lib.lef), seconds=seconds,
        threads=n, run_dir=run_dir, def_path=pnr.def_path, odb_path=pnr.odb_path, gds_path=run_dir / "merge" / f"{top}.gds",
        drt_violations=pnr.drt_violations, lvs_report=str(getattr(lvs, "summary", "")),
        drc_magic_by_rule=dict(getattr(dm, "by_rule", {}) or {}),
        drc_klayout_by_rule=dict(getattr(dk, "by_rule", {}) or {}))


def timed_pairs(lib, plan):
    """The plan's pairs whose Liberty is built; a required pair without it is an error."""
    out = []
    for pair in plan["pairs"]:
        if lib.liberty(pair.corner).is_file():
            out.append(pair)
        elif pair.required:
            raise InputError(plan["path"], pair.line, f"block: Liberty of required pair {pair.name} missing: "
                             f"{lib.liberty(pair.corner)} (build the {lib.template} library first)")
    return out


def time_pairs(lib, plan, pairs, odb, sdc, run_dir, n_threads=None, tag="", script=None):
    """block/sta.tcl at each pair: {pair name: openroad.PairTiming}."""
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    return {p.name: openroad.time_pair(odb=odb, lib=lib.liberty(p.corner), sdc=sdc, corner=p.corner,
                                       rc_rules=rc_rules(plan, p), run_dir=run_dir,
                                       tag=f"{tag}sta_{p.corner}", n_threads=n_threads, script=script)
            for p in pairs}


# -- the constraints as the STA holds them (its write_sdc), for the R6.3 comparison ---------

_VALUE_FLAGS = {"-name", "-period", "-clock", "-waveform"}
# flag group -> (the flags, what a statement without any of them sets: SDC / OpenSTA defaults)
_FLAG_GROUPS = {"minmax": (("-min", "-max"), ("-min", "-max")), "rf": (("-rise", "-fall"), ("-rise", "-fall")),
                "el": (("-early", "-late"), ("-early", "-late")), "check": (("-setup", "-hold"), ("-setup", "-hold")),
                "path": (("-clock", "-data"), ("-clock", "-data")),
                "derate": (("-cell_delay", "-net_delay", "-cell_check"), ("-cell_delay", "-net_delay")),
                "load": (("-pin_load", "-wire_load"), ("-pin_load",))}


def _is_number(word):
    try:
        float(word)
        return True
    except ValueError:
        return False


def _objects(word):
    """[get_ports {A B}] -> [("port", "A"), ("port", "B")]; [current_design] -> [("design", "")];
    a bare name (set_clock_uncertainty 0.05 clk) -> a clock."""
    m = re.fullmatch(r"\[\s*get_(ports|clocks|pins|nets)\s+\{?([^}\]]*)\}?\s*\]", word)
    if m:
        return [(m.group(1).rstrip("s"), n) for n in m.group(2).split()]
    if re.fullmatch(r"\[\s*current_design\s*\]", word):
        return [("design", "")]
    return [("clock", word.strip("{}"))]


# command -> the flag groups (_FLAG_GROUPS) its statements are expanded over
_CMD_GROUPS = {"set_clock_transition": ("minmax", "rf"), "set_clock_uncertainty": ("check",),
               "set_input_delay": ("minmax", "rf"), "set_output_delay": ("minmax", "rf"),
               "set_input_transition": ("minmax", "rf"), "set_load": ("minmax", "load"),
               "set_timing_derate": ("el", "derate", "path", "rf"), "set_max_transition": (),
               "set_max_fanout": (), "set_max_capacitance": ()}


def _opened(flags, groups):
    """Key suffixes a statement with `flags` sets: per group the flags given, else its default."""
    keys = [()]
    for g in groups:
        options, default = _FLAG_GROUPS[g]
        given = [f for f in options if f in flags] or list(default)
        keys = [k + (f.lstrip("-"),) for k in keys for f in given]
    return keys


def held_constraints(sdc_text):
    """The STA's write_sdc text -> {command: {key: value}} with every key expanded over the
    flags a statement leaves open (min and max, rise and fall, early and late, setup and hold,
    clock and data paths, cell and net delay). Keys: (object kind, name, *flags). Statements
    this reader does not know are listed under "unknown"."""
    held = {"unknown": {}}
    for lineno, line in enumerate(sdc_text.splitlines(), 1):
        line = line.strip()
        if not line or line.startswith("#") or line.startswith("current_design"):
            continue
        words = re.findall(r"\[[^\]]*\]|\{[^}]*\}|\S+", line)
        cmd, words = words[0], words[1:]
        flags, opts, value, objects = set(), {}, None, []
        it = iter(words)
        for w in it:
            if w in _VALUE_FLAGS and cmd != "set_timing_derate":
                opts[w] = next(it, "")
            elif w.startswith("-") and not _is_number(w):
                flags.add(w)
            elif _is_number(w) and value is None:
                value = float(w)
            else:
                objects += _objects(w)
        if cmd == "create_clock":
            held.setdefault(cmd, {})[("clock", opts.get("-name", ""))] = float(opts.get("-period", "nan"))
            continue
        groups = _CMD_GROUPS.get(cmd)
        if groups is None or value is None:
            held["unknown"][lineno] = line
            continue
        clock = _objects(opts["-clock"])[0][1] if "-clock" in opts else None
        stored = (value, clock) if cmd in ("set_input_delay", "set_output_delay") else value
        for obj in objects or [("design", "")]:
            for k in _opened(flags, groups):
                held.setdefault(cmd, {})[obj + k] = stored
    return held


def signoff_slack(pairs, timing):
    """{"setup at <pair>": ns, "hold at <pair>": ns} of the checks each pair signs off."""
    out = {}
    for p in pairs:
        t = timing[p.name]
        for check in p.signoff:
            out[f"{check} at {p.name}"] = t.setup_slack_ns if check == "setup" else t.hold_slack_ns
    if not out:
        raise DorowError("block: no sign-off check at the pairs timed")
    return out


def antenna_pins(verilog, lef_path):
    """Input pins of the block's instances that carry ANTENNAGATEAREA in the cell LEF (the pins
    the antenna check must report)."""
    text = Path(lef_path).read_text()
    n = 0
    for inst in parse_verilog(verilog).instances:
        gates = {p for p, a in lef.parse_antennas(text, inst.cell).items() if a.get("ANTENNAGATEAREA", 0) > 0}
        directions = lef.pin_directions(text, inst.cell)
        n += sum(1 for p, net in inst.conns.items() if net and p in gates and directions.get(p) == "INPUT")
    return n
