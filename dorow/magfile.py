"""Read and write Magic .mag files (R2.1). Coordinates are integer nm in memory.

A flat cell only: rectangles per layer, labels with ports, properties. Any line that is not
understood is an error naming the file and line; the input file is never written.
"""
import os
import tempfile
from dataclasses import dataclass, field
from pathlib import Path

from .errors import InputError

NM_PER_UNIT = {(1, 1): 10, (1, 2): 5}  # magscale -> nm per .mag unit (lambda = 10 nm)


@dataclass(frozen=True)
class Rect:
    layer: str
    x1: int
    y1: int
    x2: int
    y2: int
    line: int = 0

    @property
    def w(self):
        return self.x2 - self.x1

    @property
    def h(self):
        return self.y2 - self.y1

    def moved(self, x1, y1, x2, y2):
        return Rect(self.layer, x1, y1, x2, y2, self.line)

    def overlaps(self, o):
        return self.x1 < o.x2 and o.x1 < self.x2 and self.y1 < o.y2 and o.y1 < self.y2

    def touches(self, o):
        return self.x1 <= o.x2 and o.x1 <= self.x2 and self.y1 <= o.y2 and o.y1 <= self.y2


@dataclass
class Label:
    layer: str
    text: str
    rect: Rect
    kind: str = "flabel"          # flabel | rlabel
    sticky: bool = True
    extra: str = "0 FreeSans 340 0 0 0"   # flabel: rotation font size offsets; rlabel: position
    port: int = 0                  # 0 = not a port
    port_use: str = ""             # e.g. "nsew signal input"
    line: int = 0


@dataclass
class MagCell:
    name: str
    tech: str = "sky130A"
    rects: list = field(default_factory=list)
    labels: list = field(default_factory=list)
    properties: list = field(default_factory=list)  # (key, value) in order
    path: Path = None

    def layers(self):
        return sorted({r.layer for r in self.rects})

    def prop(self, key):
        for k, v in self.properties:
            if k == key:
                return v
        return None

    def ports(self):
        return [lb for lb in self.labels if lb.port]


def _ints(path, lineno, words, n):
    try:
        return [int(w) for w in words[:n]]
    except ValueError:
        raise InputError(path, lineno, f"expected {n} integers, got {' '.join(words[:n])!r}") from None


def read(path, known_layers=None):
    """Parse a .mag file. `known_layers`: if given, any other layer is an error (R2.8)."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as e:
        raise InputError(path, None, f"cannot read: {e.strerror}") from None
    lines = text.splitlines()
    if not lines or lines[0].strip() != "magic":
        raise InputError(path, 1, "not a Magic .mag file (first line must be 'magic')")
    cell = MagCell(name=path.stem, path=path)
    scale = None
    section = None
    last_label = None
    ended = False
    for lineno, raw in enumerate(lines[1:], start=2):
        line = raw.strip()
        if not line:
            continue
        words = line.split()
        head = words[0]
        if ended:
            raise InputError(path, lineno, "text after '<< end >>'")
        if line.startswith("<<"):
            if not line.endswith(">>") or len(words) != 3:
                raise InputError(path, lineno, f"malformed section header {line!r}")
            section = words[1]
            if section == "end":
                ended = True
            elif section not in ("labels", "properties", "checkpaint") and known_layers is not None \
                    and section not in known_layers:
                raise InputError(path, lineno, f"unknown layer '{section}'")
            continue
        if head == "tech" and section is None:
            cell.tech = words[1] if len(words) > 1 else ""
            continue
        if head == "magscale" and section is None:
            pair = tuple(_ints(path, lineno, words[1:], 2))
            if pair not in NM_PER_UNIT:
                raise InputError(path, lineno, f"unsupported magscale {pair}")
            scale = NM_PER_UNIT[pair]
            continue
        if head == "timestamp" and section is None:
            continue
        if scale is None:
            scale = NM_PER_UNIT[(1, 1)] if head == "rect" else None
        if head == "use":
            raise InputError(path, lineno, "subcell 'use' found: dorow reads flat cells only")
        if section == "checkpaint":
            continue
        if head == "rect" and section not in (None, "labels", "properties"):
            if len(words) != 5:
                raise InputError(path, lineno, f"malformed rect line {line!r}")
            x1, y1, x2, y2 = (v * scale for v in _ints(path, lineno, words[1:], 4))
            if x2 <= x1 or y2 <= y1:
                raise InputError(path, lineno, f"empty or inverted rect {line!r}")
            cell.rects.append(Rect(section, x1, y1, x2, y2, lineno))
            continue
        if section == "labels" and head in ("flabel", "rlabel"):
            try:
                if head == "flabel":
                    layer, sticky = words[1], words[2] == "s"
                    coords = _ints(path, lineno, words[3:7], 4)
                    extra = " ".join(words[7:13])
                    text_ = " ".join(words[13:])
                else:
                    layer = words[1]
                    sticky = words[2] == "s"
                    off = 3 if words[2] in ("s", "-") else 2
                    sticky = off == 3 and sticky
                    coords = _ints(path, lineno, words[off:off + 4], 4)
                    extra = words[off + 4]
                    text_ = " ".join(words[off + 5:])
            except IndexError:
                raise InputError(path, lineno, f"malformed label line {line!r}") from None
            if not text_:
                raise InputError(path, lineno, "label without text")
            if known_layers is not None and layer not in known_layers and layer not in ("space", "comment"):
                raise InputError(path, lineno, f"unknown layer '{layer}' in label")
            x1, y1, x2, y2 = (v * scale for v in coords)
            last_label = Label(layer, text_, Rect(layer, x1, y1, x2, y2, lineno), head, sticky, extra, line=lineno)
            cell.labels.append(last_label)
            continue
        if section == "labels" and head == "port":
            if last_label is None or len(words) < 2:
                raise InputError(path, lineno, "port line without a label before it")
            last_label.port = _ints(path, lineno, words[1:2], 1)[0]
            last_label.port_use = " ".join(words[2:])
            continue
        if section == "properties" and head == "string":
            if len(words) < 2:
                raise InputError(path, lineno, "malformed property line")
            cell.properties.append((words[1], " ".join(words[2:])))
            continue
        raise InputError(path, lineno, f"cannot parse {line!r}")
    if not ended:
        raise InputError(path, len(lines), "missing '<< end >>'")
    _check_ports(cell)
    return cell


def _check_ports(cell):
    """Two different ports whose label boxes overlap are ambiguous (R2.8)."""
    ports = [lb for lb in cell.labels if lb.port]
    for i, a in enumerate(ports):
        for b in ports[i + 1:]:
            if a.text != b.text and a.layer == b.layer and a.rect.overlaps(b.rect):
                raise InputError(cell.path, b.line, f"port {b.text} overlaps port {a.text} (line {a.line}) on {a.layer}")
            if a.text != b.text and a.port == b.port:
                raise InputError(cell.path, b.line, f"port {b.text} reuses port number {b.port} of {a.text} (line {a.line})")


def format_mag(cell, timestamp=0):
    """Text of a .mag file (magscale 1 2: 5 nm units). Rects sorted for stable output."""
    def u(v):
        if v % 5:
            raise ValueError(f"{cell.name}: coordinate {v} nm is off the 5 nm grid")
        return v // 5

    out = ["magic", f"tech {cell.tech}", "magscale 1 2", f"timestamp {timestamp}"]
    by_layer = {}
    for r in cell.rects:
        by_layer.setdefault(r.layer, []).append(r)
    for layer in sorted(by_layer):
        out.append(f"<< {layer} >>")
        for r in sorted(by_layer[layer], key=lambda r: (r.y1, r.x1, r.y2, r.x2)):
            out.append(f"rect {u(r.x1)} {u(r.y1)} {u(r.x2)} {u(r.y2)}")
    if cell.labels:
        out.append("<< labels >>")
        for lb in cell.labels:
            r = lb.rect
            if lb.kind == "flabel":
                out.append(f"flabel {lb.layer} {'s' if lb.sticky else '-'} {u(r.x1)} {u(r.y1)} {u(r.x2)} {u(r.y2)} {lb.extra} {lb.text}")
            else:
                out.append(f"rlabel {lb.layer} {'s ' if lb.sticky else ''}{u(r.x1)} {u(r.y1)} {u(r.x2)} {u(r.y2)} {lb.extra} {lb.text}")
            if lb.port:
                out.append(f"port {lb.port} {lb.port_use}".rstrip())
    if cell.properties:
        out.append("<< properties >>")
        for k, v in cell.properties:
            out.append(f"string {k} {v}")
    out.append("<< end >>")
    return "\n".join(out) + "\n"


def write_all(files):
    """Write {path: text} all or nothing: every file goes to a temp name first (R2.8)."""
    for path in files:
        if Path(path).is_dir():
            raise OSError(f"{path} is a folder: nothing written")
    staged = []
    try:
        for path, text in files.items():
            path = Path(path)
            path.parent.mkdir(parents=True, exist_ok=True)
            fd, tmp = tempfile.mkstemp(dir=path.parent, prefix=f".{path.name}.")
            with os.fdopen(fd, "w") as f:
                f.write(text)
            staged.append((tmp, path))
    except BaseException:
        for tmp, _ in staged:
            os.unlink(tmp)
        raise
    for tmp, path in staged:
        os.replace(tmp, path)
