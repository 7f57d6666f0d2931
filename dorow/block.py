"""The routed block (SPEC R6, R9; spine version): every logic cell of the library on target rows.

build_block(template_name, lib_dir, run_dir) runs, in one run folder:
  1. tech LEF (dorow.views.techlef), regenerated into the build tree;
  2. OpenROAD place and route (block/pnr.tcl): floorplan on our SITE, template tracks,
     taps every `taps.tapcell_distance`, met1 follow-pin rails and met4 straps with the
     block's VPWR/VGND pins, placement, our tap cell as filler (no fill cell yet; a gap
     would break the n-well and implant bands, so every free site gets a tap), routing;
  3. OpenSTA worst setup slack per Liberty corner present (tt, ss) for block/<top>.sdc;
  4. Magic merge of our .mag cells with the routed DEF (`def read`) -> .mag and GDS;
  5. sign-off of the merged layout: Magic DRC full style, the kit's KLayout deck, netgen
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
from .errors import DorowError
from .paths import BUILD, CELLS, REPO, threads
from .tools import openroad
from .tools.verilog2spice import block_spice, parse_verilog
from .views import techlef

BLOCK_DIR = REPO / "block"
TOP = "spine"
ROWS = 4                 # rows of the spine block
UTILISATION = 0.4        # cell area / core area
MARGIN_SITES = 4         # die margin left and right of the core (IO pins), in sites
STRAP_LAYER = "met4"     # power straps joining every rail; carry the VPWR/VGND pins
STRAP_TRACKS = (0.5, 8, 4)   # strap width, pitch, offset in STRAP_LAYER track pitches
SIGNAL_LAYERS = ("met1", "met3")
PIN_LAYERS = ("met3", "met2")  # horizontal, vertical
WIRE_RC_LAYER = "met2"   # layer whose R and C per square estimate the wires for timing
CORNERS = ("tt_025C_1v80", "ss_100C_1v60")


@dataclass
class BlockResult:
    drc_magic: int
    drc_klayout: int
    lvs_match: bool
    worst_slack_ns: float                 # worst over the corners timed
    cells_placed: dict                    # master -> instances
    area_um2: float                       # core area
    runtime_s: float
    slack_by_corner: dict = field(default_factory=dict)
    threads: int = 1
    run_dir: Path = None
    def_path: Path = None
    gds_path: Path = None
    drt_violations: int = 0
    lvs_report: str = ""
    drc_magic_by_rule: dict = field(default_factory=dict)
    drc_klayout_by_rule: dict = field(default_factory=dict)


@dataclass
class LibView:
    """The build tree of one template: build/lib/T/..."""
    template: str
    lib_dir: Path

    @property
    def tlef(self):
        return self.lib_dir / f"dorow_{self.template}.tlef"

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
    libs = [lib.liberty(c) for c in CORNERS if lib.liberty(c).is_file()]
    _need(lib.liberty(CORNERS[0]), "tt Liberty")

    table = _cells.load()
    taps = [c.name for c in table if c.kind == "tap"]
    fills = [c.name for c in table if c.kind == "fill"] or taps
    if not taps:
        raise DorowError("block: no tap cell in cells/cells.yaml")

    pnr = openroad.place_and_route(
        tpl, tech_lef=lib.tlef, cell_lef=lib.lef, libs=libs[:1], verilog=verilog, sdc=sdc,
        top=top, run_dir=run_dir / "pnr", tap_cell=taps[0], fill_cells=fills,
        floorplan=floorplan(tpl, verilog, lib.lef), pdn=pdn_params(tpl), pins=PIN_LAYERS,
        layers=SIGNAL_LAYERS, n_threads=n)
    slack = {}
    for corner, path in zip([c for c in CORNERS if lib.liberty(c).is_file()], libs):
        slack[corner] = openroad.worst_slack(odb=pnr.odb_path, lib=path, sdc=sdc, corner=corner,
                                             run_dir=run_dir / "pnr", wire_layer=WIRE_RC_LAYER,
                                             n_threads=n)
    dm, dk, lvs = signoff(lib, pnr.def_path, verilog, run_dir, top, n)
    return BlockResult(
        drc_magic=dm.count, drc_klayout=dk.count,
        lvs_match=bool(lvs.match) and not lvs.property_errors,
        worst_slack_ns=min(slack.values()), cells_placed=def_components(pnr.def_path),
        area_um2=pnr.core_area_um2, runtime_s=time.monotonic() - t0, slack_by_corner=slack,
        threads=n, run_dir=run_dir, def_path=pnr.def_path, gds_path=run_dir / "merge" / f"{top}.gds",
        drt_violations=pnr.drt_violations, lvs_report=str(getattr(lvs, "summary", "")),
        drc_magic_by_rule=dict(getattr(dm, "by_rule", {}) or {}),
        drc_klayout_by_rule=dict(getattr(dk, "by_rule", {}) or {}))
