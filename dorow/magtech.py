"""The layer (tile type) names of Magic's sky130A technology, read from the kit's own tech file.

The reader accepts every type the technology defines, under its own name or any alias, and
speaks of it by its own (first) name, as Magic writes it; a name the technology does not define
is an unknown layer (SPEC R2.8).
"""
from dataclasses import dataclass
from functools import lru_cache

from .errors import InputError
from .paths import kit_file


@dataclass(frozen=True)
class MagicType:
    name: str        # the type's own name (first of its line)
    plane: str       # Magic plane it is painted on (active, locali, metal1, ...)
    line: int        # line of the tech file that defines it


@lru_cache(maxsize=None)
def types():
    """{name or alias: MagicType} of every type in the tech file's `types` section."""
    path = kit_file("libs.tech", "magic", "sky130A.tech")
    out, inside = {}, False
    for lineno, raw in enumerate(path.read_text().splitlines(), start=1):
        words = raw.split("#", 1)[0].split()
        if not words:
            continue
        if not inside:
            inside = words == ["types"]
            continue
        if words == ["end"]:
            break
        if len(words) != 2:
            raise InputError(path, lineno, f"types line not understood: {raw.strip()!r}")
        plane, names = words[0].lstrip("-"), words[1].split(",")
        t = MagicType(names[0], plane, lineno)
        for n in names:
            out[n] = t
    if not out:
        raise InputError(path, None, "no types section")
    return out


def canonical(name):
    """The type's own name for a name or alias, None for a name the technology does not define."""
    t = types().get(name)
    return t.name if t else None
