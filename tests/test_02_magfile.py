"""Rung 2: reading .mag input (R2.1, R2.8). Bad input gets an error naming file and line;
the input is never edited and nothing is written half."""
import hashlib

import pytest

from conftest import REPO, case_from
from dorow import magfile, template
from dorow.errors import InputError
from dorow.retarget import retarget

CASE = REPO / "tests" / "cases" / "mag" / "case_pad.mag"


def lineno(path, text):
    return next(i for i, t in enumerate(path.read_text().splitlines(), 1) if text in t)


def test_magic_alias_reads_as_its_layer(run_dir):
    """A layer written under one of its aliases in Magic's technology (polysilicon for poly) reads
    as that layer: the same interior shapes."""
    from dorow.retarget import read
    alias = case_from(CASE, [("<< poly >>", "<< polysilicon >>")], run_dir / "case_pad.mag")
    tpl = template.load("hd272")
    assert read.read_source(alias, tpl).rects == read.read_source(CASE, tpl).rects


def test_case_reads():
    cell = magfile.read(CASE, known_layers=set(template.load("hd272").layers))
    assert cell.prop("FIXED_BBOX") == "0 0 184 544"
    assert [p.text for p in cell.ports()] == ["A", "VGND", "VNB", "VPB", "VPWR"]
    assert magfile.format_mag(cell) == CASE.read_text()   # the writer reproduces what it read


BAD = [  # (replace, with, expected message); the error must name the replaced line
    ("<< poly >>", "<< polysilikon >>", "unknown layer 'polysilikon'"),
    # a layer of Magic's technology that the template table has no rules for: refused, with the reason
    ("<< poly >>\nrect 60 200 124 216", "<< metal2 >>\nrect 60 200 124 216",
     "layer 'metal2' (Magic metal2 plane) has no entry in the layers table of template hd272"),
    # a pin label where no li1 lies: a LEF pin with no shape
    ("flabel locali s 29 216 63 250 0 FreeSans 340 0 0 0 A", "flabel locali s 29 300 63 334 0 FreeSans 340 0 0 0 A",
     "pin A: its label lies on no li1 shape"),
    # a pin label moved onto the VGND rail's li1, where the rail's met1 leaves no landing spot
    ("flabel locali s 29 216 63 250 0 FreeSans 340 0 0 0 A", "flabel locali s 63 -17 97 17 0 FreeSans 340 0 0 0 A",
     "pin A: no landing spot"),
    # an li1 rectangle 25 um above the row
    ("rect 29 250 114 266", "rect 29 250 114 266\nrect 29 5000 80 5034", "lies outside the cell boundary"),
    ("rect 29 216 80 250", "rect 29 216 80", "malformed rect line"),
    ("rect 29 216 80 250", "rect 29 216 2x0 250", "expected 4 integers"),
    ("rect 29 216 80 250", "rect 80 216 29 250", "empty or inverted rect"),
    ("flabel locali s 29 216 63 250 0 FreeSans 340 0 0 0 A",
     "flabel locali s 29 216 63 250 0 FreeSans 340 0 0 0 A\nport 1 nsew signal input\n"
     "flabel locali s 40 220 70 240 0 FreeSans 340 0 0 0 B", "port B overlaps port A"),
    ("flabel locali s 29 216 63 250 0 FreeSans 340 0 0 0 A", "flabel metal7 s 29 216 63 250 0 FreeSans 340 0 0 0 A",
     "unknown layer 'metal7' in label"),
    ("<< end >>", "<< end >>\nrect 0 0 1 1", "text after '<< end >>'"),
    ("string LEFclass CORE", "string GDS_FILE /x.gds", "our cells must carry no GDS_"),
    ("rect 29 216 80 250", "use sky130_fd_sc_hd__inv_1 x1", "subcell 'use'"),
]


@pytest.mark.parametrize("old,new,message", BAD, ids=[m for _, _, m in BAD])
def test_bad_mag_names_file_and_line(run_dir, old, new, message):
    bad = case_from(CASE, [(old, new)], run_dir / "case_pad.mag")
    before = hashlib.sha256(bad.read_bytes()).hexdigest()
    out = run_dir / "out"
    with pytest.raises(InputError) as err:
        retarget(bad, "hd272", "hs333", out)
    text = str(err.value)
    assert message in text
    if "GDS_" not in message and "FIXED_BBOX" not in message:
        marker = new.splitlines()[-1]
        assert f"case_pad.mag:{lineno(bad, marker)}:" in text, text
    assert hashlib.sha256(bad.read_bytes()).hexdigest() == before, "input was edited"
    assert not out.exists() or not any(out.iterdir()), "something was written"


def test_missing_end_is_named(run_dir):
    bad = case_from(CASE, [("<< end >>", "")], run_dir / "case_pad.mag")
    with pytest.raises(InputError, match=r"case_pad.mag:\d+: missing '<< end >>'"):
        magfile.read(bad)


def test_missing_file_is_named(run_dir):
    with pytest.raises(InputError, match=r"nothere.mag: cannot read"):
        magfile.read(run_dir / "nothere.mag")


# -- tiles merged into shapes (R2.1): Magic stores one contact as several tiles ---------

SPLIT_POLYCONT = ("rect 80 216 114 250", "rect 80 216 114 229\nrect 80 229 114 250")   # 0.065 + 0.105 um strips


def _interior(path):
    from dorow.retarget import read
    src = read.read_source(path, template.load("hd272"))
    return sorted((r.layer, r.x1, r.y1, r.x2, r.y2) for r in src.rects)


def test_contact_strips_merge_into_one_contact(run_dir):
    """A 0.17 um poly contact stored as strips of 0.065 and 0.105 um reads as the one contact."""
    split = case_from(CASE, [SPLIT_POLYCONT], run_dir / "case_pad.mag")
    assert _interior(split) == _interior(CASE)
    assert [r for r in _interior(split) if r[0] == "polycont"] == [("polycont", 400, 1080, 570, 1250)]


def test_layer_tiles_merge_into_maximal_strips(run_dir):
    """The poly ring's tiles around the contact (left, right, below, above) stay four strips, and
    poly drawn as two overlapping rects reads as the strips of their union."""
    from dorow.retarget.read import merge_tiles
    Rect = magfile.Rect
    rects = [Rect("poly", 0, 0, 100, 50, 3), Rect("poly", 50, 20, 200, 50, 4), Rect("poly", 0, 50, 200, 80, 5)]
    assert [(r.x1, r.y1, r.x2, r.y2, r.line) for r in merge_tiles(rects, "x.mag", set())] == \
        [(0, 0, 100, 20, 3), (0, 20, 200, 80, 3)]


def test_contact_tiles_not_a_rectangle_name_the_line(run_dir):
    """Contact tiles that merge into an L cannot be one contact: the error names the line."""
    bad = case_from(CASE, [("rect 80 216 114 250", "rect 80 216 114 250\nrect 114 216 124 229")], run_dir / "case_pad.mag")
    line = lineno(bad, "rect 80 216 114 250")
    with pytest.raises(InputError, match=rf"case_pad.mag:{line}: polycont tiles .* not a rectangle"):
        retarget(bad, "hd272", "hs333", run_dir / "out")
    assert not (run_dir / "out").exists()


# -- pins (R2.5): a pin is an li1 shape; a router must be able to land on it -------------------

@pytest.mark.parametrize("wall_x,refused", [
    pytest.param(96, True, marks=[pytest.mark.plant("pin_landing", "met1 clearance", "past")]),
    pytest.param(97, False, marks=[pytest.mark.plant("pin_landing", "met1 clearance", "inside")])])
def test_pin_without_landing_spot_is_refused(run_dir, planted, wall_x, refused):
    """R2.5 at the reader, planted (R11.1): a met1 wall right of pin A's li1 (x from wall_x .mag
    units). A landing spot overlapping A's label can sit no further left than the li1's left edge
    (centre 0.23 um); its pad turned with the m1.4 sides along x reaches 0.115 um right of that,
    and the wall must stay m1.2 beyond: at 0.485 um every spot is free of it and the cell
    retargets, at 0.480 um none is and the reader refuses the cell, naming pin A and its label's
    line, writing nothing."""
    bad = case_from(CASE, [("rect 0 17 184 49", f"rect 0 17 184 49\nrect {wall_x} 200 130 320")], run_dir / "case_pad.mag")
    out = run_dir / "out"
    try:
        retarget(bad, "hd272", "hs333", out)
        error = None
    except InputError as e:
        error = str(e)
    line = lineno(bad, "0 FreeSans 340 0 0 0 A")
    what = f"met1 wall {wall_x * 5 / 1000:.3f} um beside pin A's li1"
    if refused:
        assert planted(what, "reader's landing-spot check", error is not None and f"case_pad.mag:{line}: pin A: no landing "
                       f"spot" in error), error
        assert not out.exists() or not any(out.iterdir()), "something was written"
    else:
        assert not planted(what, "reader's landing-spot check", error is not None, must_catch=False), error
        assert (out / "case_pad.mag").is_file()
