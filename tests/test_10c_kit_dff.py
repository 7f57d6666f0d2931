"""Rung 10c: our flip-flop dorow_dffsr_1 beside the kit's sky130_fd_sc_hd__dfbbp_1 (R5.2).

One ngspice bench per template and corner (dorow.bench.kitdff, plan bench_plan.yaml
`kit_compare_dff`): our extracted cell, the kit's SPICE netlist and the kit's layout extracted by
Magic, on the same stimulus, loads and corner; beside them the kit's hd and hs Liberty and our own.
The figures must be measured and physical, the bench's own gates must hold, the committed report
must equal the regenerated one, and every gate has its planted cases (R11.1): one item of the
measured figures moved just past the limit on each side must fail alone, just inside must pass.
"""
import copy
import math

import pytest

from dorow.bench import common, kitdff
from dorow.paths import CORNERS, LIB

PLAN = common.load_plan()
KD = PLAN["kit_compare_dff"]
TEMPLATES = ("hd272", "hs333")
BENCH_CORNERS = KD["corners"]
CASES = [(t, k) for t in TEMPLATES for k in BENCH_CORNERS]
STEP_V = 0.001          # a planted level 1 mV past (or inside) a voltage limit
STEP_REL = 0.001        # a planted figure 0.1 % past (or inside) a relative limit


def _figures(stages):
    """{template: kitdff.simulate()} as the session's benches carry them (figures["kit_dff"])."""
    return stages.bench()["kit_dff"]


@pytest.fixture(scope="module")
def figures(stages):
    return _figures(stages)


def _simulated(figures, tpl, corner):
    return [r for r in figures[tpl]["corners"][corner]["rows"] if r["source"] == "ngspice"]


def _new(figures, planted_figures):
    base = set(kitdff.failures(figures, PLAN))
    return [f for f in kitdff.failures(planted_figures, PLAN) if f not in base]


# ---- the figures --------------------------------------------------------------------------------

@pytest.mark.parametrize("tpl,corner", CASES)
def test_figures_measured_and_physical(figures, tpl, corner):
    """Every ngspice row has every figure, each physical: delays > 0, a positive setup + hold
    window for D rising and falling, energy > 0, leakage > 0; the Liberty rows are read."""
    rows = figures[tpl]["corners"][corner]["rows"]
    for line in kitdff.tables(rows, PLAN):
        print(f"{tpl} {corner} {line}")
    sim = _simulated(figures, tpl, corner)
    assert [r["key"] for r in sim] == ["ours", "kit_spice", "kit_magic"]
    for r in sim:
        print(f"{r['label']}: {r['seconds']:.1f} s; searches " + "; ".join(
            f"{s.kind} {s.edge} {s.value_ps:.1f} ps (+-{s.resolution_ps:.2f}, ref {s.ref_ps:.1f} ps)" for s in r["searches"]))
        assert all(math.isfinite(v) and v > 0 for v in r["delays_ps"].values()), r["delays_ps"]
        for e in ("rise", "fall"):
            assert r["setup_ps"][e] + r["hold_ps"][e] > 0, (r["label"], e, r["setup_ps"], r["hold_ps"])
        assert all(v > 0 for v in r["energy_vpwr_fj"].values()) and all(v > 0 for v in r["energy_drivers_fj"].values())
        assert r["leakage_pw"] > 0
    lib = [r for r in rows if r["source"] == "Liberty"]
    assert lib and all(math.isfinite(v) and v > 0 for r in lib for v in r["delays_ps"].values())
    assert (f"kit {KD['kit_hs']} (Liberty {corner})" in [r["label"] for r in lib]) == \
        (corner in figures[tpl]["hs_corners"])


@pytest.mark.parametrize("tpl", TEMPLATES)
def test_bench_runs_on_extracted_cell(figures, tpl):
    """The bench measures our extracted cell, not a hand netlist."""
    for corner in BENCH_CORNERS:
        assert "extracted" in _simulated(figures, tpl, corner)[0]["label"]


@pytest.mark.parametrize("tpl,corner", CASES)
def test_bench_gates(figures, tpl, corner):
    """The bench's own gates (kitdff.failures): outputs settled at every window's end, R8 levels
    in every leakage state, leakage independent of gmin, every setup / hold search bracketed."""
    for r in _simulated(figures, tpl, corner):
        for st, a, b in r["leakage_states"]:
            print(f"{tpl} {corner} {r['label']} {st}: {a:.3f} pW (gmin check {b:.3f} pW)")
    misses = [f for f in kitdff.failures({tpl: figures[tpl]}, PLAN) if f" {corner} " in f[1]]
    assert not misses, misses


def test_committed_report_matches(figures):
    committed = LIB / "reports" / kitdff.REPORT
    regenerated = kitdff.report(figures, PLAN)
    assert committed.is_file(), f"{committed} missing: make library UPDATE=1"
    diffs = common.report_differences(committed.read_text(), regenerated, PLAN["reports"]["max_relative"])
    print(f"{kitdff.REPORT}: {len(diffs)} differences from {committed}")
    assert not diffs, diffs[:10]


@pytest.mark.parametrize("tpl", TEMPLATES)
def test_datasheet_section(figures, tpl):
    lines = kitdff.datasheet_section(figures, tpl, PLAN)
    print("\n".join(lines))
    assert lines[0].startswith("## Beside the kit") and any(KD["cell"] in x for x in lines)
    assert sum(x.startswith("| ") for x in lines) == 1 + 3 * len(BENCH_CORNERS)


# ---- R11.1: the gates, planted on the measured figures ------------------------------------------

def _planted(figures, tpl, corner, edit):
    """A copy of the figures with one item of our row at (tpl, corner) changed by edit(row)."""
    out = {tpl: copy.deepcopy(figures[tpl])}
    edit(_simulated(out, tpl, corner)[0])
    return out


def _plant_rail_levels(figures, planted, tpl, corner, key, bit_at, limit_v, name_of, check, miss):
    """For a high and a low row of figures' `key` list (bit at index bit_at, the volts last): the
    volts moved just past limit_v from the rail on each side must fail alone (one new miss named
    `miss`), just inside must pass."""
    vdd = CORNERS[corner][2]
    rows = _simulated(figures, tpl, corner)[0][key]
    for bit in (1, 0):
        i = next(i for i, x in enumerate(rows) if x[bit_at] == bit)
        for sign, side in ((1, "above"), (-1, "below")):
            for off, past in ((limit_v + STEP_V, True), (limit_v - STEP_V, False)):
                def edit(r, i=i, v=vdd * bit + sign * off):
                    r[key][i] = (*r[key][i][:-1], v)
                new = _new({tpl: figures[tpl]}, _planted(figures, tpl, corner, edit))
                name = f"{tpl} {corner} {name_of(rows[i])} {1e3 * off:.0f} mV {side} {vdd * bit:g} V"
                if past:
                    assert planted(name, check, len(new) == 1 and new[0][0] == miss), new
                else:
                    assert not planted(name, check, bool(new), must_catch=False), new


@pytest.mark.parametrize("tpl,corner", CASES)
@pytest.mark.plant("kit_dff", "settled", "past above", "past below", "inside")
def test_planted_settled(figures, planted, tpl, corner):
    """One output at one window's end moved just past the settle band on each side of its rail
    (a high and a low one) must fail alone; just inside must pass."""
    _plant_rail_levels(figures, planted, tpl, corner, "settled", 3, KD["settled_fraction"] * CORNERS[corner][2],
                       lambda row: f"{row[2]} after {row[1]}", "kit dff settle check", "kit dff settled")


@pytest.mark.parametrize("tpl,corner", CASES)
@pytest.mark.plant("kit_dff", "level", "past above", "past below", "inside")
def test_planted_level(figures, planted, tpl, corner):
    """One output level in one leakage state moved just past R8's limit on each side of its rail
    must fail alone; just inside must pass."""
    _plant_rail_levels(figures, planted, tpl, corner, "levels", 2, KD["max_level_loss_v"],
                       lambda row: f"state {row[0]} {row[1]}", "kit dff R8 level", "kit dff level")


@pytest.mark.parametrize("tpl,corner", CASES)
@pytest.mark.plant("kit_dff", "gmin", "past above", "past below", "inside")
def test_planted_gmin(figures, planted, tpl, corner):
    """Our leakage at the lower gmin moved just past the plan's fraction on each side must fail
    alone; just inside must pass."""
    m = PLAN["leakage"]["gmin_max_relative"]
    for sign, side in ((1, "up"), (-1, "down")):
        for rel, past in ((m + STEP_REL, True), (m - STEP_REL, False)):
            def edit(r, f=1 + sign * rel):
                r["leakage_check_pw"] = r["leakage_pw"] * f
            new = _new({tpl: figures[tpl]}, _planted(figures, tpl, corner, edit))
            name = f"{tpl} {corner} leakage {100 * rel:.1f} % {side} at the lower gmin"
            if past:
                assert planted(name, "kit dff gmin independence", len(new) == 1 and new[0][0] == "kit dff gmin"), new
            else:
                assert not planted(name, "kit dff gmin independence", bool(new), must_catch=False), new


@pytest.mark.parametrize("tpl,corner", CASES)
@pytest.mark.plant("kit_dff", "search bracket", "past", "inside")
def test_planted_search_bracket(figures, planted, tpl, corner):
    """One search whose far offset fails, or whose near offset passes, must fail alone (no
    boundary lies between them); as measured it passes."""
    for attr, value, what in (("far_ok", False, "far offset failing"), ("near_ok", True, "near offset passing")):
        def edit(r, attr=attr, value=value):
            setattr(r["searches"][0], attr, value)
        new = _new({tpl: figures[tpl]}, _planted(figures, tpl, corner, edit))
        s = _simulated(figures, tpl, corner)[0]["searches"][0]
        assert planted(f"{tpl} {corner} {s.kind} D {s.edge} search with its {what}", "kit dff search bracket",
                       len(new) == 1 and new[0][0] == "kit dff search"), new
    assert not planted(f"{tpl} {corner} searches as measured", "kit dff search bracket",
                       any(f[0] == "kit dff search" for f in kitdff.failures({tpl: figures[tpl]}, PLAN)),
                       must_catch=False)


@pytest.mark.plant("kit_dff", "pushout", "past", "inside")
def test_planted_pushout(figures, planted):
    """The setup / hold criterion on a measured reference: CLK->Q just past the pushout fails,
    just inside passes, a value not stored fails."""
    p = KD["search"]["pushout"]
    s = _simulated(figures, TEMPLATES[0], BENCH_CORNERS[0])[0]["searches"][0]
    ref = s.ref_ps
    assert planted(f"CLK->Q {100 * (p + STEP_REL):.1f} % over the far offset's {ref:.1f} ps", "setup / hold criterion",
                   not kitdff.search_passes(True, ref * (1 + p + STEP_REL), ref, p))
    assert not planted(f"CLK->Q {100 * (p - STEP_REL):.1f} % over the far offset's {ref:.1f} ps",
                       "setup / hold criterion", not kitdff.search_passes(True, ref * (1 + p - STEP_REL), ref, p),
                       must_catch=False)
    assert planted("the value not stored, CLK->Q as the reference", "setup / hold criterion",
                   not kitdff.search_passes(False, ref, ref, p))


@pytest.mark.parametrize("tpl,corner", CASES)
@pytest.mark.plant("kit_dff", "figure", "past", "inside")
def test_planted_figure(figures, planted, tpl, corner):
    """A delay not measured (nan), or a setup + hold window closed to zero, must fail alone."""
    def nan_delay(r):
        r["delays_ps"][next(iter(r["delays_ps"]))] = math.nan

    def closed_window(r):
        r["hold_ps"]["rise"] = -r["setup_ps"]["rise"]
    for edit, what in ((nan_delay, "a delay not measured"), (closed_window, "setup + hold of D rise at 0 ps")):
        new = _new({tpl: figures[tpl]}, _planted(figures, tpl, corner, edit))
        assert planted(f"{tpl} {corner} {what}", "kit dff figures", len(new) == 1 and new[0][0] == "kit dff figure"), new

    sp = KD["search"]
    resolution_ps = (sp["far_ns"] - sp["near_ns"]) * 1e3 / 2 ** sp["steps"]

    def open_window(r):
        r["hold_ps"]["rise"] = -r["setup_ps"]["rise"] + resolution_ps
    assert not planted(f"{tpl} {corner} setup + hold of D rise one bisection resolution above 0 ps", "kit dff figures",
                       bool(_new({tpl: figures[tpl]}, _planted(figures, tpl, corner, open_window))), must_catch=False)
