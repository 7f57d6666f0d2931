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
