"""docs/templates.md: the two row templates side by side (R1.3), generated from the YAML."""
from ..template import load


def _v(x):
    return "" if x is None else (f"{x:g}" if isinstance(x, (int, float)) else str(x))


def render(names=("hd272", "hs333")):
    tpls = [load(n) for n in names]
    head = "| | " + " | ".join(f"{t.name} ({t.data['role']})" for t in tpls) + " |"
    sep = "|---" * (len(tpls) + 1) + "|"
    out = ["# Row templates", "",
           "Generated from templates/*.yaml by `python -m dorow docs`; do not edit by hand.",
           "Every value is in um and carries the kit's rule name where a rule sets it.", "",
           "## Row, site, rails, tracks", "", head, sep]

    def row(label, fn):
        out.append(f"| {label} | " + " | ".join(_v(fn(t)) for t in tpls) + " |")

    row("SITE name", lambda t: t.data["site"]["name"])
    row("site width x row height", lambda t: f"{t.site_w:g} x {t.row_h:g}")
    row("grid (x.1b)", lambda t: t.get("grid"))
    row("met1 rail width (m1.1)", lambda t: t.get("rails", "met1_width"))
    row("li1 rail height (li.1)", lambda t: t.get("rails", "li1_height"))
    row("rail mcon pitch (ct.2) / offset", lambda t: f"{t.get('rails', 'mcon_pitch'):g} / {t.data['rails']['mcon_offset']:g}")
    for layer in ("li1", "met1", "met2", "met3", "met4", "met5"):
        row(f"{layer} tracks x pitch/offset, y pitch/offset" + (" (pins)" if layer == "li1" else ""),
            lambda t, l=layer: "{x_pitch:g}/{x_offset:g}, {y_pitch:g}/{y_offset:g}".format(**t.data["tracks"][l]))
    out += ["", "## Wells, implants (y edges) and taps", "", head, sep]
    row("nwell y (nwell.1 width 0.84 min)", lambda t: f"{t.data['wells']['nwell']['y_bottom']:g} .. {t.data['wells']['nwell']['y_top']:g}, x +/- {t.data['wells']['nwell']['x_extend']:g}")
    row("pwell (label layer) y", lambda t: f"{t.data['wells']['pwell']['y_bottom']:g} .. {t.data['wells']['pwell']['y_top']:g}")
    for kind in ("logic", "tap"):
        for layer in ("nsdm", "psdm", "hvtp"):
            row(f"{kind} cells {layer} y", lambda t, k=kind, l=layer: ", ".join(f"{a:g} .. {b:g}" for a, b in t.data["implants"][k].get(l, [])) or "-")
    row("max diffusion to tap (LU.2)", lambda t: t.get("taps", "max_diff_to_tap"))
    row("tapcell distance", lambda t: t.data["taps"]["tapcell_distance"])
    for k in (k for k in tpls[0].data["anchors"] if k != "_line"):
        row(f"anchor {k}", lambda t, k=k: t.data["anchors"][k])
    out += ["", "## Abutment (half spacing kept from the left and right cell edge)", "", head, sep]
    for g in (g for g in tpls[0].data["abutment"] if g != "_line"):
        row(f"{g} ({tpls[0].data['abutment'][g]['rule']})", lambda t, g=g: t.data["abutment"][g]["half_space"])
    out += ["", "## Rules the compactor keeps", "", "| rule | kind | layers | " + " | ".join(t.name for t in tpls) + " |",
            "|---" * (3 + len(tpls)) + "|"]
    for r in tpls[0].rules:
        layers = r.group or (" / ".join(r.groups) if r.groups else f"{r.outer} around {r.inner}")
        vals = []
        for t in tpls:
            match = [x for x in t.rules if x.rule == r.rule and x.kind == r.kind]
            vals.append(_v(match[0].value) if match else "-")
        out.append(f"| {r.rule} | {r.kind} | {layers} | " + " | ".join(vals) + " |")
    return "\n".join(out) + "\n"
