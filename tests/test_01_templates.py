"""Rung 1: the row templates (R1). Each value has the kit's rule name and is never below the deck."""
import re

import pytest

from conftest import REPO, case_from
from dorow import template
from dorow.errors import InputError
from dorow.views.templates_doc import render

NAMES = ("hd272", "hs333")


@pytest.mark.parametrize("name", NAMES)
def test_template_loads_and_meets_the_deck(name):
    tpl = template.load(name, check_deck=True)
    minima = template.deck_minima(*template.kit_decks())
    checked = [r for r in tpl.rules if r.rule in minima]
    for r in checked:
        assert r.value >= minima[r.rule], f"{r.rule} {r.value} < deck {minima[r.rule]}"
    # almost every rule value can be checked against the decks by its name
    assert len(checked) >= len(tpl.rules) - 2, [r.rule for r in tpl.rules if r.rule not in minima]


@pytest.mark.parametrize("name", NAMES)
def test_every_rule_name_is_the_kits(name):
    decks = "".join(p.read_text(errors="replace") for p in template.kit_decks())
    for r in template.load(name).rules:
        assert re.search(re.escape(r.rule) + r"\b", decks), f"{r.rule} is not a rule name of the kit"


def test_hs333_is_the_spec_row():
    tpl = template.load("hs333")
    assert (tpl.row_h, tpl.site_w) == (3.33, 0.48)
    met1 = tpl.data["tracks"]["met1"]
    assert met1["y_pitch"] == 0.37 and round(tpl.row_h / met1["y_pitch"]) == 9
    src = template.load("hd272")
    assert (src.row_h, src.site_w) == (2.72, 0.46)
    assert tpl.data["site"]["name"] != src.data["site"]["name"]
    assert not tpl.data["site"]["name"].startswith("unit")  # our own SITE, not the kit's


def test_docs_page_is_current():
    assert (REPO / "docs" / "templates.md").read_text() == render(), "run: python -m dorow docs"


@pytest.mark.plant("templates_deck", "rule value", "past")
def test_value_below_deck_is_refused_with_its_line(run_dir):
    bad = case_from(REPO / "templates" / "hs333.yaml",
                    [("{rule: poly.2, kind: spacing, groups: [poly, poly], value: 0.21}",
                      "{rule: poly.2, kind: spacing, groups: [poly, poly], value: 0.17}")], run_dir / "hs333.yaml")
    line = next(i for i, t in enumerate(bad.read_text().splitlines(), 1) if "value: 0.17}" in t and "poly.2" in t)
    with pytest.raises(InputError, match=rf"hs333.yaml:{line}: rule poly.2: 0.17 is below"):
        template.load(bad)


@pytest.mark.parametrize("old,new,message", [
    ("kind: spacing, groups: [poly, poly]", "kind: spaceing, groups: [poly, poly]", "unknown rule kind 'spaceing'"),
    ("groups: [licon_poly, diff]", "groups: [licon_poly, difff]", "unknown layer group 'difff'"),
    ("{rule: li.3, kind: spacing, groups: [li, li], value: 0.17}", "{rule: li.3, kind: spacing, groups: [li, li], value: 0.173}", "off the 0.005 um grid"),
    ("{rule: m1.2, kind: spacing, groups: [m1, m1], value: 0.14}", "{rule: m1.2, kind: spacing, groups: [m1, m1], value: wide}", "is not a number"),
])
def test_bad_rule_line_is_named(run_dir, old, new, message):
    bad = case_from(REPO / "templates" / "hs333.yaml", [(old, new)], run_dir / "hs333.yaml")
    line = next(i for i, t in enumerate(bad.read_text().splitlines(), 1) if new in t)
    with pytest.raises(InputError, match=rf"hs333.yaml:{line}: .*{re.escape(message)}"):
        template.load(bad)


def test_malformed_yaml_is_named(run_dir):
    bad = case_from(REPO / "templates" / "hs333.yaml", [("grid: {rule: x.1b, value: 0.005}", "grid: {rule: x.1b, value: [0.005}")],
                    run_dir / "hs333.yaml")
    with pytest.raises(InputError, match=r"hs333.yaml:\d+: malformed YAML"):
        template.load(bad)


# -- hvtp (pfet_01v8_hvt pull-ups): table entries and the loader's checks (R1.3, R11.1) --------

HVT_HALF = "pgate_hvt: {rule: hvtp.4, half_space: 0.18}"
STD_HALF = "pgate:     {rule: hvtp.4, half_space: 0.18}"


@pytest.mark.parametrize("name", NAMES)
def test_hvtp_rules_carry_the_kit_values(name):
    tpl = template.load(name)
    minima = template.deck_minima(*template.kit_decks())
    by_rule = {r.rule: r for r in tpl.rules}
    assert (by_rule["hvtp.1"].kind, by_rule["hvtp.1"].value, minima["hvtp.1"]) == ("width", 0.38, 0.38)
    assert (by_rule["hvtp.2"].kind, by_rule["hvtp.2"].value, minima["hvtp.2"]) == ("spacing", 0.38, 0.38)
    assert (by_rule["hvtp.4"].groups, by_rule["hvtp.4"].value, minima["hvtp.4"]) == (("pgate_hvt", "pgate"), 0.36, 0.36)
    assert "pgate_hvt" in tpl.groups_of("scpmoshvt") and "pgate" in tpl.groups_of("scpmos")
    for group in ("pgate", "pgate_hvt"):   # twice the half space meets the deck exactly (0.36)
        spec = tpl.data["abutment"][group]
        assert spec["rule"] == "hvtp.4" and 2 * spec["half_space"] == pytest.approx(minima["hvtp.4"])


@pytest.mark.plant("templates_deck", "rule value", "past")
@pytest.mark.parametrize("name", NAMES)
@pytest.mark.parametrize("line,group", [(HVT_HALF, "pgate_hvt"), (STD_HALF, "pgate")])
def test_hvtp4_half_space_just_below_the_deck_is_refused(run_dir, name, line, group):
    """R11.1: half space 0.175 (twice it 0.35, 0.01 under hvtp.4 0.36) is refused with file:line;
    0.18 (the shipped table, exactly the deck) loads (test_hvtp_rules_carry_the_kit_values)."""
    bad_line = line.replace("0.18", "0.175")
    bad = case_from(REPO / "templates" / f"{name}.yaml", [(line, bad_line)], run_dir / f"{name}.yaml")
    lineno = next(i for i, t in enumerate(bad.read_text().splitlines(), 1) if bad_line in t)
    with pytest.raises(InputError, match=rf"{name}.yaml:{lineno}: abutment {group}: twice the half space 0.175 "
                                         r"is below the kit deck's hvtp.4 0.36"):
        template.load(bad)


@pytest.mark.parametrize("name", NAMES)
@pytest.mark.plant("templates_deck", "rule value", "past")
def test_hvtp4_rule_just_below_the_deck_is_refused(run_dir, name):
    old = "{rule: hvtp.4, kind: spacing, groups: [pgate_hvt, pgate], value: 0.36}"
    new = old.replace("0.36", "0.355")
    bad = case_from(REPO / "templates" / f"{name}.yaml", [(old, new)], run_dir / f"{name}.yaml")
    lineno = next(i for i, t in enumerate(bad.read_text().splitlines(), 1) if new in t)
    with pytest.raises(InputError, match=rf"{name}.yaml:{lineno}: rule hvtp.4: 0.355 is below the kit deck's 0.36"):
        template.load(bad)


def _hvtp_band(tpl_name):
    tpl = template.load(tpl_name)
    (y1, y2), = tpl.data["implants"]["logic"]["hvtp"]
    text = (REPO / "templates" / f"{tpl_name}.yaml").read_text()
    old = next(t for t in text.splitlines() if t.strip().startswith("hvtp: [["))
    return y1, y2, old


@pytest.mark.parametrize("name", NAMES)
@pytest.mark.parametrize("height,refused", [
    pytest.param(0.375, True, marks=[pytest.mark.plant("templates_deck", "rule value", "past")]),
    pytest.param(0.38, False, marks=[pytest.mark.plant("templates_deck", "rule value", "inside")])])
def test_hvtp_band_against_hvtp1(run_dir, name, height, refused):
    """R11.1: an HVTP band 5 nm narrower than hvtp.1 (0.38) is refused with file:line; exactly 0.38 loads.
    The band is moved to the row top (y2 kept) so that only its height changes."""
    y1, y2, old = _hvtp_band(name)
    new = old.replace(f"[[{y1:g}, {y2:g}]]", f"[[{y2 - height:.3f}, {y2:g}]]")
    assert new != old
    path = case_from(REPO / "templates" / f"{name}.yaml", [(old, new)], run_dir / f"{name}.yaml")
    lineno = next(i for i, t in enumerate(path.read_text().splitlines(), 1) if t == new)
    if refused:
        with pytest.raises(InputError, match=rf"{name}.yaml:{lineno}: implants logic hvtp band .* is 0.375 um high, "
                                             r"narrower than hvtp.1 0.38"):
            template.load(path)
    else:
        template.load(path)


@pytest.mark.parametrize("width,refused", [
    pytest.param(0.375, True, marks=[pytest.mark.plant("templates_deck", "rule value", "past")]),
    pytest.param(0.38, False, marks=[pytest.mark.plant("templates_deck", "rule value", "inside")])])
def test_site_against_hvtp2(run_dir, width, refused):
    """R11.1: a site 5 nm narrower than hvtp.2 (0.38) is refused with file:line (a one-site cell
    without HVTP between two hvt cells leaves an HVTP gap one site wide); exactly 0.38 loads."""
    old = "site: {name: dorow_hs333_site, width: 0.48,"
    new = old.replace("0.48", f"{width:g}")
    path = case_from(REPO / "templates" / "hs333.yaml", [(old, new)], run_dir / "hs333.yaml")
    lineno = next(i for i, t in enumerate(path.read_text().splitlines(), 1) if new in t)
    if refused:
        with pytest.raises(InputError, match=rf"hs333.yaml:{lineno}: site width 0.375 um is below hvtp.2 0.38"):
            template.load(path)
    else:
        template.load(path)
