"""Row templates (R1): one YAML rule table per template, values with the kit's rule names.

Loaded with line numbers so that every complaint names the file and line (R2.8).
"""
import re
from dataclasses import dataclass, field
from pathlib import Path

import yaml

from .errors import InputError
from .paths import TEMPLATES

RULE_KINDS = {"width", "exact", "spacing", "enclosure", "enclosure_directional", "area"}
GRID_UNITS_PER_UM = 1000  # internal integer unit: 1 nm (grids are multiples of it)


def _construct(node):
    """YAML node -> python, each mapping remembers its line as '_line' (1-based)."""
    if isinstance(node, yaml.MappingNode):
        out = {"_line": node.start_mark.line + 1}
        for k, v in node.value:
            out[k.value] = _construct(v)
        return out
    if isinstance(node, yaml.SequenceNode):
        return [_construct(v) for v in node.value]
    return _SCALARS.construct_object(node)


_SCALARS = yaml.SafeLoader("")


def _key_lines(node, prefix=()):
    """{(key, key, ...): line} of every mapping key (1-based), for complaints about list values."""
    out = {}
    if isinstance(node, yaml.MappingNode):
        for k, v in node.value:
            out[prefix + (k.value,)] = k.start_mark.line + 1
            out.update(_key_lines(v, prefix + (k.value,)))
    return out


def read_yaml(path, key_lines=None, what="file"):
    """A YAML file whose mappings remember their line ('_line'); malformed or empty input names the
    file and line. key_lines, if given, is filled with {(key, ...): line} of every mapping key."""
    text = Path(path).read_text()
    try:
        node = yaml.compose(text, Loader=yaml.SafeLoader)
    except yaml.YAMLError as e:
        line = getattr(getattr(e, "problem_mark", None), "line", -1) + 1
        raise InputError(path, line or None, f"malformed YAML: {getattr(e, 'problem', e)}") from None
    if node is None:
        raise InputError(path, 1, f"empty {what}")
    if key_lines is not None:
        key_lines.update(_key_lines(node))
    return _construct(node)


IMPLANT_KINDS = ("logic", "tap")


def implant_layers(data):
    """Implant layer names of the band tables (implants.logic / implants.tap): nsdm, psdm, hvtp."""
    out = set()
    for kind in IMPLANT_KINDS:
        bands = data.get("implants", {}).get(kind, {})
        out.update(k for k in bands if k != "_line")
    return out


def _check_implant_rules(path, data, rules, key_lines):
    """Rules whose group is an implant layer apply to the implant bands (y) and the site (x).

    width:   every band of that layer is at least the rule high (e.g. hvtp.1).
    spacing: two bands of one cell, and the bands of two rows abutting at a row edge (the upper
             row flipped), are at least the rule apart or touch; and the site is at least the rule
             wide, since a one-site cell without the implant may sit between two cells with it
             (e.g. hvtp.2: the HVTP band covers the whole cell width and stops at its edges).
    """
    row_h = um(data["site"]["height"])
    site_w = um(data["site"]["width"])
    for rule in rules:
        layer = rule.group if rule.kind == "width" else (rule.groups[0] if rule.kind == "spacing"
                                                          and len(set(rule.groups)) == 1 else "")
        if layer not in implant_layers(data):
            continue
        for kind in IMPLANT_KINDS:
            bands = [(um(a), um(b)) for a, b in data["implants"].get(kind, {}).get(layer, [])]
            line = key_lines.get(("implants", kind, layer), rule.line)
            if rule.kind == "width":
                for a, b in bands:
                    if b - a < rule.nm:
                        raise InputError(path, line, f"implants {kind} {layer} band {a / 1000:g}..{b / 1000:g} is "
                                         f"{(b - a) / 1000:g} um high, narrower than {rule.rule} {rule.value}")
            elif rule.kind == "spacing":
                ys = sorted(bands)
                gaps = [c - b for (_, b), (c, _) in zip(ys, ys[1:])]
                # a band short of a row edge faces the flipped neighbour row's band across that edge
                gaps += [2 * (row_h - b) for _, b in ys[-1:]] + [2 * a for a, _ in ys[:1]]
                for g in gaps:
                    if 0 < g < rule.nm:
                        raise InputError(path, line, f"implants {kind} {layer} bands leave a {g / 1000:g} um gap, "
                                         f"below {rule.rule} {rule.value}")
        if rule.kind == "spacing" and site_w < rule.nm:
            raise InputError(path, key_lines.get(("site",), data["site"].get("_line")),
                             f"site width {site_w / 1000:g} um is below {rule.rule} {rule.value}: a one-site cell "
                             f"without {layer} between two cells with it leaves a gap that narrow")


def um(v):
    """um -> integer nm."""
    return int(round(float(v) * GRID_UNITS_PER_UM))


@dataclass
class Rule:
    rule: str
    kind: str
    value: float
    line: int
    group: str = ""
    groups: tuple = ()
    outer: str = ""
    inner: str = ""

    @property
    def nm(self):
        return um(self.value)

    def where(self, path):
        return f"{path}:{self.line} ({self.rule})"


@dataclass
class Template:
    path: Path
    data: dict
    rules: list = field(default_factory=list)

    @property
    def name(self):
        return self.data["name"]

    def get(self, *keys):
        d = self.data
        for k in keys:
            d = d[k]
        if isinstance(d, dict) and "value" in d:
            return d["value"]
        return d

    def line(self, *keys):
        d = self.data
        line = d.get("_line")
        for k in keys:
            d = d[k]
            if isinstance(d, dict):
                line = d.get("_line", line)
        return line

    @property
    def grid_nm(self):
        return um(self.get("grid"))

    @property
    def site_w(self):
        return self.data["site"]["width"]

    @property
    def row_h(self):
        return self.data["site"]["height"]

    @property
    def layers(self):
        return {k: v for k, v in self.data["layers"].items() if k != "_line"}

    def groups_of(self, layer):
        return tuple(self.layers[layer].get("groups", ()))

    def rules_of(self, kind):
        return [r for r in self.rules if r.kind == kind]


def deck_minima(*decks):
    """Rule name -> smallest value the kit's decks give for it.

    Reads the KLayout deck (`... .output("difftap.3", "difftap.3 : ... : 0.27um")`) and the
    Magic tech file's drc section (`spacing a b 270 ... "... (difftap.3)"`, values in nm).
    """
    out = {}

    def keep(name, value):
        out[name] = min(value, out.get(name, value))

    for deck in decks:
        text = Path(deck).read_text(errors="replace")
        if deck.suffix == ".tech":
            text = text[text.find("\ndrc"):]
            text = re.sub(r"\\\n", " ", text)
            for m in re.finditer(r"\s(\d+)\s[^\n\"]*\"[^\"]*\(([a-zA-Z0-9]+\.[0-9a-z]+)[^\"]*\)\"", text):
                keep(m.group(2), int(m.group(1)) / 1000.0)
        else:
            for m in re.finditer(r'\.output\(\s*"([A-Za-z0-9_.]+)"\s*,\s*"[^"]*:\s*([0-9]*\.[0-9]+)\s*um', text):
                keep(m.group(1), float(m.group(2)))
    return out


def kit_decks():
    from .paths import kit_file
    return (kit_file("libs.tech", "klayout", "drc", "sky130A_mr.drc"),
            kit_file("libs.tech", "magic", "sky130A.tech"))


def by_site(site_name, check_deck=False):
    """The template (templates/*.yaml) whose SITE is `site_name`; None if no template has it."""
    for path in sorted(TEMPLATES.glob("*.yaml")):
        tpl = load(path, check_deck=check_deck)
        if tpl.data["site"]["name"] == site_name:
            return tpl
    return None


def load(name_or_path, check_deck=True):
    """Load and validate a template; with `check_deck`, compare every value with the kit's decks."""
    path = Path(name_or_path)
    if not path.suffix:
        path = TEMPLATES / f"{name_or_path}.yaml"
    if not path.is_file():
        raise InputError(path, None, "template file not found")
    key_lines = {}
    data = read_yaml(path, key_lines, what="template")
    for key in ("name", "grid", "site", "rails", "tracks", "wells", "implants", "anchors", "abutment", "layers", "rules"):
        if key not in data:
            raise InputError(path, data.get("_line", 1), f"missing section '{key}'")
    groups = set()
    for lname, spec in data["layers"].items():
        if lname == "_line":
            continue
        if not isinstance(spec, dict):
            raise InputError(path, data["layers"]["_line"], f"layer {lname}: expected a mapping")
        groups.update(spec.get("groups", ()))
    groups |= implant_layers(data)
    rules = []
    for r in data["rules"]:
        line = r.get("_line")
        if not isinstance(r, dict) or "rule" not in r or "kind" not in r or "value" not in r:
            raise InputError(path, line, "a rule needs 'rule', 'kind' and 'value'")
        if r["kind"] not in RULE_KINDS:
            raise InputError(path, line, f"unknown rule kind '{r['kind']}' (known: {', '.join(sorted(RULE_KINDS))})")
        try:
            value = float(r["value"])
        except (TypeError, ValueError):
            raise InputError(path, line, f"rule {r['rule']}: value {r['value']!r} is not a number") from None
        if value < 0:
            raise InputError(path, line, f"rule {r['rule']}: negative value {value}")
        rule = Rule(rule=str(r["rule"]), kind=r["kind"], value=value, line=line,
                    group=r.get("group", ""), groups=tuple(r.get("groups", ())),
                    outer=r.get("outer", ""), inner=r.get("inner", ""))
        for g in (rule.group, *rule.groups, rule.outer, rule.inner):
            if g and g not in groups:
                raise InputError(path, line, f"rule {rule.rule}: unknown layer group '{g}'")
        if um(value) % um(data["grid"]["value"]) and rule.kind != "area":
            raise InputError(path, line, f"rule {rule.rule}: {value} is off the {data['grid']['value']} um grid")
        rules.append(rule)
    _check_implant_rules(path, data, rules, key_lines)
    tpl = Template(path=path, data=data, rules=rules)
    if check_deck:
        minima = deck_minima(*kit_decks())
        for group, spec in data["abutment"].items():
            # two abutting cells put their half spaces side by side: together at least the rule
            if group == "_line" or not isinstance(spec, dict):
                continue
            deck = minima.get(spec.get("rule"))
            if deck is not None and 2 * float(spec["half_space"]) + 1e-9 < deck:
                raise InputError(path, spec["_line"], f"abutment {group}: twice the half space "
                                 f"{spec['half_space']} is below the kit deck's {spec['rule']} {deck}")
        for rule in rules:
            deck = minima.get(rule.rule)
            if deck is not None and rule.value + 1e-9 < deck:
                raise InputError(path, rule.line, f"rule {rule.rule}: {rule.value} is below the kit deck's {deck}")
    return tpl
