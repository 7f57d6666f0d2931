"""Magic in batch: GDS out, full-style DRC in three placement contexts, LVS and PEX extraction.

Every function writes its Tcl script into the run folder it is given and runs one
single-threaded `magic -dnull -noconsole` there (RECIPES 'Magic in batch'). The cells are
read from `mag_dirs` through Magic's search path; nothing is ever written into them.
"""
import re
import subprocess
import time
from pathlib import Path

from .. import magfile
from ..errors import DorowError, NoKitError
from ..paths import kit_file, tool
from .results import DrcResult

CONTEXTS = ("alone", "tapped", "array")
ARRAY_ROWS = 3          # R0, MX, R0: both rails (VPWR and VGND) shared by abutting rows
ARRAY_CELLS = 2         # cells per row between the end taps (the cell abutting itself)
ERROR_TAG = "DOROW_TCL_ERROR:"
RESULT_TAG = "DOROW_RESULT:"


def _rcfile():
    return kit_file("libs.tech", "magic", "sky130A.magicrc")


def run(tcl_text, run_dir, name):
    """Run `tcl_text` in Magic with the kit's rc file inside `run_dir`; return stdout.

    A Tcl error inside the script raises DorowError naming the script.
    """
    magic = tool("magic")
    rc = _rcfile()
    run_dir = Path(run_dir).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    script = run_dir / f"{name}.tcl"
    # catch: a Tcl error must not leave Magic waiting at its prompt
    script.write_text(f"if {{[catch {{\n{tcl_text}\n}} dorow_err]}} {{ puts \"{ERROR_TAG} $dorow_err\" }}\n"
                      "quit -noprompt\n")
    env = dict(__import__("os").environ)
    env["PDK_ROOT"] = str(rc.parents[3])
    try:
        proc = subprocess.run([magic, "-dnull", "-noconsole", "-rcfile", str(rc), str(script)],
                              cwd=run_dir, env=env, stdin=subprocess.DEVNULL, capture_output=True,
                              text=True, timeout=900)
    except FileNotFoundError as e:
        raise NoKitError(f"nokit: magic cannot start: {e}") from None
    (run_dir / f"{name}.log").write_text(proc.stdout + proc.stderr)
    if ERROR_TAG in proc.stdout:
        msg = proc.stdout.split(ERROR_TAG, 1)[1].strip().splitlines()[0]
        raise DorowError(f"magic {script}: {msg}")
    if proc.returncode:
        raise DorowError(f"magic {script}: exit {proc.returncode}: {proc.stderr[-500:]}")
    return proc.stdout


def _tcl_list(items):
    return " ".join("{" + str(i) + "}" for i in items)


def _search(mag_dirs):
    return "\n".join(f"addpath {{{Path(d).resolve()}}}" for d in mag_dirs)


def _find_mag(mag_dirs, cell):
    for d in mag_dirs:
        p = Path(d) / f"{cell}.mag"
        if p.is_file():
            return p
    raise DorowError(f"{cell}.mag not found in {', '.join(map(str, mag_dirs))}")


def bbox_units(mag_dirs, cell):
    """(width, height) of a cell in .mag units, from its FIXED_BBOX."""
    path = _find_mag(mag_dirs, cell)
    bbox = magfile.read(path).prop("FIXED_BBOX")
    if not bbox:
        raise DorowError(f"{path}: no FIXED_BBOX property")
    x1, y1, x2, y2 = map(int, bbox.split())
    return x2 - x1, y2 - y1


# Row cells that stand beside each other in a placed row: combinational and sequential alike.
NEIGHBOUR_KINDS = ("logic", "seq")


def neighbours(cell):
    """Cells placed next to `cell` in the tapped and array contexts: every other logic or
    sequential cell of the cell table (so a cell added to the table is checked against all the
    others for free)."""
    from .. import cells as cell_table
    return [c.name for c in cell_table.load() if c.kind in NEIGHBOUR_KINDS and c.name != cell]


def _rows(cell, context, tap_cell, others):
    """[(names of one row, flipped)] from the bottom row up (see placements)."""
    if context == "tapped":
        rows = [[tap_cell, cell, tap_cell]] + [[tap_cell, n, cell, n, tap_cell] for n in others]
        return [(row, False) for row in rows]
    rows = []
    for n in others:
        rows += [[tap_cell, n, cell, n, cell, cell, tap_cell]] * 2      # once upright, once flipped
    rows += [[tap_cell] + [cell] * ARRAY_CELLS + [tap_cell]] * (ARRAY_ROWS if not others else 1)
    return [(row, i % 2 == 1) for i, row in enumerate(rows)]


def tap_run_units(mag_dirs, cell):
    """The longest run of cells between two taps in a context row, in .mag units: twice the
    template's tapcell distance (taps.tapcell_distance), so every diffusion lies within that
    distance of a tap of its own row, as a placer's tap rows give (LU.2, LU.3). The template is
    the one whose SITE the cell names (LEFsite)."""
    from .. import template
    site = magfile.read(_find_mag(mag_dirs, cell)).prop("LEFsite")
    tpl = template.by_site(site)
    if tpl is None:
        raise DorowError(f"{cell}: no template has SITE {site!r}")
    return 2 * template.um(tpl.data["taps"]["tapcell_distance"]) // 5


def _tap_every(names, tap_cell, sizes, limit):
    """A row with a tap put in before any cell that would take the run since the last tap past
    `limit` (.mag units)."""
    out, run = [], 0
    for name in names:
        if name == tap_cell:
            run = 0
        elif run + sizes[name][0] > limit and out and out[-1] != tap_cell:
            out.append(tap_cell)
            run = 0
        if name != tap_cell:
            run += sizes[name][0]
        out.append(name)
    return out


def placements(mag_dirs, cell, context, tap_cell, others=None):
    """[(cell, x, y, mirror_x)] in .mag units for a context (the lower-left of each row slot).

    alone: the cell. tapped: the cell between taps, then a row tap | N | cell | N | tap for each
    other logic or sequential cell N of the cell table (`others`, default: neighbours()), rows kept apart by one
    row height. array: for each N a pair of abutting rows tap | N | cell | N | cell | cell | tap,
    the upper one flipped about x, then a row tap | cell x ARRAY_CELLS | tap (three such rows when
    there is no other such cell); every other row is flipped so abutting rows share a rail, as a
    placer does. So each cell sits left and right of every other such cell and of itself, in
    both row orientations, and under and over other cells across the shared rails.
    """
    if context not in CONTEXTS:
        raise ValueError(f"context {context!r}: one of {', '.join(CONTEXTS)}")
    if context == "alone":
        return [(cell, 0, 0, False)]
    others = neighbours(cell) if others is None else list(others)
    limit = tap_run_units(mag_dirs, cell)
    sizes = {}
    out = []
    y = 0
    for names, flipped in _rows(cell, context, tap_cell, others):
        for name in names:
            if name not in sizes:
                sizes[name] = bbox_units(mag_dirs, name)
        x = 0
        for name in _tap_every(names, tap_cell, sizes, limit):
            out.append((name, x, y, flipped))
            x += sizes[name][0]
        row_h = sizes[names[0]][1]
        y += row_h * (2 if context == "tapped" else 1)
    return out


def write_assembly(mag_dirs, cell, context, tap_cell, run_dir, others=None):
    """A .mag in run_dir/asm placing the cells of `context`; returns its cell name."""
    name = f"{cell}__{context}"
    asm = Path(run_dir) / "asm"
    asm.mkdir(parents=True, exist_ok=True)
    lines = ["magic", "tech sky130A", "magscale 1 2", "timestamp 0"]
    sizes = {}
    for i, (child, x, y, mirror) in enumerate(placements(mag_dirs, cell, context, tap_cell, others)):
        if child not in sizes:
            sizes[child] = bbox_units(mag_dirs, child)
        w, h = sizes[child]
        # mirror about x: y -> -y, then up by one row so the cell fills its slot
        t = f"1 0 {x} 0 -1 {y + h}" if mirror else f"1 0 {x} 0 1 {y}"
        lines += [f"use {child} {child}_{i}", "timestamp 0", f"transform {t}", f"box 0 0 {w} {h}"]
    lines.append("<< end >>")
    path = asm / f"{name}.mag"
    path.write_text("\n".join(lines) + "\n")
    for stale in (asm / f"{name}_flat.mag",):
        stale.unlink(missing_ok=True)
    return name


def write_gds(mag_dirs, cell, out_gds, run_dir):
    """GDS of one cell (and its children) as Magic writes it, mask hints applied."""
    out_gds = Path(out_gds).resolve()
    out_gds.parent.mkdir(parents=True, exist_ok=True)
    out_gds.unlink(missing_ok=True)
    run(f"{_search(mag_dirs)}\nload {cell} -silent\ngds write {{{out_gds}}}\n", run_dir, f"gds_{cell}")
    if not out_gds.is_file():
        raise DorowError(f"magic wrote no {out_gds}")
    return out_gds


_DRC_TCL = """
load {top} -silent
flatten {flat}
load {flat} -silent
select top cell
drc style drc(full)
drc euclidean on
drc check
drc catchup
set why [drc listall why]
foreach {{msg boxes}} $why {{
    foreach b $boxes {{ puts "{tag} [list $msg $b]" }}
}}
puts "{tag} scale [cif scale out]"
"""


# A rule id of the kit's Magic deck as its DRC messages end: "(li.3)", "(diff/tap.3)", "(li.c1)",
# or a formula of ids "(met1.2 + 2 * met1.5)", "(nwell.5a, 7)" (sky130A.tech `drc` section).
_RULE = r"[A-Za-z][A-Za-z0-9_]*(?:/[A-Za-z0-9_]+)*\.[0-9A-Za-z_]+(?:\.[0-9A-Za-z_]+)*"
RULE_ID = re.compile(rf"(?:{_RULE})(?:\s*[-+*,]\s*(?:{_RULE}|[0-9]+))*")


def rule_id(message):
    """The rule id a Magic DRC message ends with, "(...)"; None when it ends with none that reads
    as one (the caller keeps the whole message then, so it still counts and is named)."""
    m = re.search(r"\(([^()]*)\)\s*$", message)
    return m.group(1).strip() if m and RULE_ID.fullmatch(m.group(1).strip()) else None


def is_rule_id(key):
    """True for a by_rule key that is a rule id; False for a message kept whole (no readable id)."""
    return bool(RULE_ID.fullmatch(key))


def _parse_drc(stdout):
    """DrcResult of the DRC script's output. by_rule: rule id -> boxes; a message whose rule id
    cannot be read is kept whole as its own key (never dropped, never merged into another)."""
    by_rule, boxes, scale = {}, [], None
    for line in stdout.splitlines():
        if not line.startswith(RESULT_TAG):
            continue
        body = line[len(RESULT_TAG):].strip()
        if body.startswith("scale "):
            scale = float(body.split()[1])
            continue
        m = re.match(r"^\{(.*)\} \{?(-?\d+) (-?\d+) (-?\d+) (-?\d+)\}?$", body) or \
            re.match(r"^(\S+) \{?(-?\d+) (-?\d+) (-?\d+) (-?\d+)\}?$", body)
        if not m:
            raise DorowError(f"cannot parse Magic DRC line {line!r}")
        msg = m.group(1)
        key = rule_id(msg) or msg
        by_rule[key] = by_rule.get(key, 0) + 1
        boxes.append((key, *(int(v) for v in m.groups()[1:])))
    if scale is None:
        raise DorowError("Magic DRC script did not finish")
    # `cif scale out`: um per internal unit; rounded to the nm
    boxes = [(k, *(round(v * scale, 3) for v in xy)) for k, *xy in boxes]
    return DrcResult(count=len(boxes), by_rule=by_rule, boxes=boxes)


def drc(mag_dirs, cell, run_dir, context, tap_cell="dorow_tap_1", others=None):
    """Magic full-style DRC of `cell` in a context: alone | tapped | array (see placements)."""
    run_dir = Path(run_dir).resolve()
    start = time.monotonic()
    if context == "alone":
        top, search = cell, _search(mag_dirs)
    else:
        top = write_assembly(mag_dirs, cell, context, tap_cell, run_dir, others)
        search = _search([*mag_dirs, run_dir / "asm"])
    flat = f"{top}_flat"
    out = run(search + _DRC_TCL.format(top=top, flat=flat, tag=RESULT_TAG), run_dir, f"drc_{cell}_{context}")
    result = _parse_drc(out)
    result.seconds = time.monotonic() - start
    return result


def extract_lvs(mag_dirs, cell, run_dir):
    """SPICE netlist of `cell` for LVS (no parasitics): run_dir/lvs/<cell>.spice.

    Ports shorted inside the cell (a tap's VPWR/VPB, VGND/VNB) are kept as separate ports
    joined by a zero-ohm resistor (`ext2spice short resistor`), so the schematic must state
    each such short; without it Magic keeps one name per net and the ports vanish.
    """
    out = Path(run_dir).resolve() / "lvs"
    out.mkdir(parents=True, exist_ok=True)
    spice = out / f"{cell}.spice"
    spice.unlink(missing_ok=True)
    run(f"""{_search(mag_dirs)}
load {cell} -silent
extract path {{{out}}}
extract no capacitance
extract no coupling
extract all
ext2spice lvs
ext2spice short resistor
ext2spice -p {{{out}}} -o {{{spice}}}
""", run_dir, f"lvs_{cell}")
    if not spice.is_file():
        raise DorowError(f"magic wrote no {spice}")
    return spice


def extract_pex(mag_dirs, cell, run_dir):
    """ngspice netlist of `cell` with parasitic capacitances: run_dir/pex/<cell>.spice,
    a `.subckt <cell>` with its ports (RECIPES 'With parasitics (pex)'). Ports shorted in the
    cell (a tap's VPWR/VPB) stay ports, joined by a 0 V source (`ext2spice short voltage`)."""
    out = Path(run_dir).resolve() / "pex"
    out.mkdir(parents=True, exist_ok=True)
    flat = f"{cell}__pexflat"
    spice = out / f"{cell}.spice"
    spice.unlink(missing_ok=True)
    (out / f"{flat}.mag").unlink(missing_ok=True)
    run(f"""{_search(mag_dirs)}
load {cell} -silent
flatten {flat}
load {flat} -silent
extract path {{{out}}}
extract all
ext2spice lvs
ext2spice format ngspice
ext2spice hierarchy off
ext2spice subcircuits top on
ext2spice cthresh 0
ext2spice rthresh 0
ext2spice short voltage
ext2spice -p {{{out}}} -o {{{spice}}}
""", run_dir, f"pex_{cell}")
    if not spice.is_file():
        raise DorowError(f"magic wrote no {spice}")
    # the flattened copy carries a helper name; the netlist is the cell's own
    text = re.sub(rf"\b{re.escape(flat)}\b", cell, spice.read_text())
    spice.write_text(text)
    return spice
