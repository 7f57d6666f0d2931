"""Structural Verilog -> SPICE netlist for LVS of a routed block.

The block netlist for netgen is made from our own structural Verilog (block/*.v) and the
hand-written CDL of each cell (cells/cdl/<cell>.cdl), never from the layout. Only what the
block Verilog uses is understood: one module, scalar ports and wires, cell instances with
named connections. Supply pins of the cells are tied by name: VPWR, VPB -> VPWR and
VGND, VNB -> VGND (as the placer's global connections do).
"""
import re
from dataclasses import dataclass, field
from pathlib import Path

from ..errors import InputError

SUPPLY_NETS = {"VPWR": "VPWR", "VPB": "VPWR", "VGND": "VGND", "VNB": "VGND"}
BLOCK_SUPPLIES = ("VPWR", "VGND")


@dataclass
class Instance:
    name: str
    cell: str
    conns: dict
    line: int


@dataclass
class Module:
    name: str
    ports: list
    instances: list = field(default_factory=list)

    @property
    def cells_used(self):
        return sorted({i.cell for i in self.instances})


def _strip_comments(text):
    text = re.sub(r"/\*.*?\*/", lambda m: "\n" * m.group(0).count("\n"), text, flags=re.S)
    return re.sub(r"//[^\n]*", "", text)


_KEYWORDS = {"input", "output", "inout", "wire", "endmodule", "module", "assign", "supply0", "supply1"}


def parse_verilog(path):
    path = Path(path)
    text = _strip_comments(path.read_text())
    m = re.search(r"\bmodule\s+(\w+)\s*\(([^)]*)\)\s*;", text)
    if not m:
        raise InputError(path, None, "no module header")
    mod = Module(m.group(1), [p.strip() for p in m.group(2).split(",") if p.strip()])
    body_start = m.end()
    end = text.find("endmodule", body_start)
    if end < 0:
        raise InputError(path, None, "no endmodule")
    for st in re.finditer(r"([^;]*);", text[body_start:end]):
        s = st.group(1).strip()
        if not s:
            continue
        line = text.count("\n", 0, body_start + st.start(1) + (len(st.group(1)) - len(st.group(1).lstrip()))) + 1
        head = s.split()[0]
        if head in _KEYWORDS:
            if head == "assign":
                raise InputError(path, line, "assign statements are not supported in a block netlist")
            if "[" in s:
                raise InputError(path, line, "buses are not supported in a block netlist")
            continue
        im = re.fullmatch(r"(\w+)\s+(\w+)\s*\((.*)\)", s, flags=re.S)
        if not im:
            raise InputError(path, line, f"cannot read statement: {s[:60]!r}")
        conns = {}
        for cm in re.finditer(r"\.(\w+)\s*\(\s*(\w*)\s*\)", im.group(3)):
            conns[cm.group(1)] = cm.group(2)
        if not conns and im.group(3).strip():
            raise InputError(path, line, "only named port connections are supported")
        mod.instances.append(Instance(im.group(2), im.group(1), conns, line))
    return mod


def cdl_subckt(cdl_path, cell):
    """(pin list, subckt text) of `cell` in a CDL file (continuation lines joined)."""
    cdl_path = Path(cdl_path)
    raw = cdl_path.read_text()
    lines = []
    for ln in raw.splitlines():
        if ln.startswith("+") and lines:
            lines[-1] += " " + ln[1:]
        else:
            lines.append(ln)
    out, pins, inside = [], None, False
    for ln in lines:
        tok = ln.split()
        if tok and tok[0].lower() == ".subckt" and len(tok) > 1 and tok[1] == cell:
            inside = True
            pins = [t for t in tok[2:] if "=" not in t]
        if inside:
            out.append(ln)
            if tok and tok[0].lower() == ".ends":
                break
    if pins is None:
        raise InputError(cdl_path, None, f"no .subckt {cell}")
    return pins, "\n".join(out) + "\n"


def block_spice(verilog, cdl_dir, out=None):
    """SPICE text of the block: each used cell's CDL subckt, then the block subckt."""
    mod = parse_verilog(verilog)
    cdl_dir = Path(cdl_dir)
    parts = [f"* {mod.name}: from {Path(verilog).name} and the hand CDL in {cdl_dir}\n"]
    pins_of = {}
    for cell in mod.cells_used:
        f = cdl_dir / f"{cell}.cdl"
        if not f.is_file():
            raise InputError(f, None, f"no hand CDL for cell {cell} used in {verilog}")
        pins_of[cell], text = cdl_subckt(f, cell)
        parts.append(text)
    ports = mod.ports + [s for s in BLOCK_SUPPLIES if s not in mod.ports]
    # SPICE names are case-blind: two Verilog nets differing only in case would be one net in LVS
    seen = {p.lower(): (p, "a port") for p in ports}
    for inst in mod.instances:
        for net in (n for n in inst.conns.values() if n):
            other = seen.setdefault(net.lower(), (net, f"line {inst.line}"))
            if other[0] != net:
                raise InputError(verilog, inst.line, f"net {net} and net {other[0]} ({other[1]}) differ only in "
                                                     f"case: one net in SPICE")
    parts.append(f".subckt {mod.name} {' '.join(ports)}\n")
    for inst in mod.instances:
        nets = []
        for pin in pins_of[inst.cell]:
            if pin in inst.conns:
                nets.append(inst.conns[pin] or f"{inst.name}_{pin}_open")
            elif pin in SUPPLY_NETS:
                nets.append(SUPPLY_NETS[pin])
            else:
                raise InputError(verilog, inst.line, f"{inst.name}: pin {pin} of {inst.cell} unconnected")
        unknown = set(inst.conns) - set(pins_of[inst.cell])
        if unknown:
            raise InputError(verilog, inst.line, f"{inst.name}: {inst.cell} has no pin {sorted(unknown)}")
        parts.append(f"X{inst.name} {' '.join(nets)} {inst.cell}\n")
    parts.append(f".ends {mod.name}\n")
    text = "".join(parts)
    if out:
        Path(out).write_text(text)
    return text
