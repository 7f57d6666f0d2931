"""One arc re-simulated at a point between table points against the Liberty table (R9)."""
import math

from ..functional import load_plan
from ..paths import CORNERS
from .bench import Bench
from .events import events_of
from .tables import DELAY_QUANTITIES, event_figures, interpolate


def resim_agrees(simulated, table_interpolated, plan=None):
    """Re-simulated value vs table: within the plan's relative OR absolute tolerance."""
    r = (plan or load_plan())["resimulate"]
    diff = abs(simulated - table_interpolated)
    return diff <= r["max_abs_ns"] or diff <= r["max_relative"] * abs(simulated)


def liberty_group(lib, cell_name, related, pin, sense=None, when=None):
    """The one timing group related -> pin (of `sense` and `when`) of a read_liberty dict."""
    groups = [g for g in lib["cells"][cell_name]["pins"][pin]["timing"]
              if g["related_pin"] == related and (sense is None or g["sense"] == sense)
              and (when is None or g["when"] == when)]
    if len(groups) != 1:
        raise KeyError(f"{cell_name}: {len(groups)} timing groups {related} -> {pin}"
                       f"{' ' + sense if sense else ''}{' when ' + when if when else ''} in the Liberty; "
                       f"name the sense and the when")
    return groups[0]


def table_value(liberty_path, cell_name, arc, slew, load):
    """(timing group, its `quantity` table interpolated at (slew ns, load pF)) of one arc
    (related_pin, pin, quantity[, sense[, when]]) of a Liberty file."""
    from ..views.liberty import read_liberty
    related, pin, quantity, *rest = arc
    if quantity not in DELAY_QUANTITIES:
        raise ValueError(f"re-simulation covers {DELAY_QUANTITIES}, not {quantity!r}")
    sense, when = (list(rest) + [None, None])[:2]
    group = liberty_group(read_liberty(liberty_path), cell_name, related, pin, sense, when)
    tab = group[quantity]
    return group, interpolate(tab["index_1"], tab["index_2"], tab["values"], slew, load)


def resimulate_arc(cell, netlist, corner, liberty_path, arc, slew, load, run_dir, plan=None):
    """Re-simulate one arc at (slew ns, load pF) and interpolate the Liberty table there.

    arc: (related_pin, pin, quantity[, sense[, when]]), quantity one of cell_rise, cell_fall,
    rise_transition, fall_transition; the sense and the when are needed where related_pin -> pin
    has several groups. Returns (simulated, table_interpolated) in ns; the simulated value is the
    worst over the sensitizing states of the group (its `when` state, else every state of that
    sense), as in characterize(). A sequential cell: charz.sequential.resimulate_sequential_arc.
    """
    if cell.is_sequential:      # its own transients (charz.sequential)
        from .sequential import resimulate_sequential_arc
        return resimulate_sequential_arc(cell, netlist, corner, liberty_path, arc, slew, load, run_dir, plan)
    plan = plan or load_plan()
    related, pin, quantity = arc[:3]
    group, interpolated = table_value(liberty_path, cell.name, arc, slew, load)
    events = [ev for ev in events_of(cell)
              if (related, pin) in ev.arcs and ev.sense(related, pin) == group["sense"]
              and (group["when"] is None or ev.when == group["when"])]
    if not events:
        raise KeyError(f"{cell.name}: no {group['sense']} arc {related} -> {pin} when {group['when']}")
    bench = Bench(cell, netlist, corner, plan)
    for k, ev in enumerate(events):
        bench.transient(f"r{k}", ev, slew, load)
    sense_tag = group["sense"].split("_")[0]
    state_tag = "".join(str(v) for v in events[0].others.values()) if group["when"] else "all"
    raw = bench.run(run_dir, f"resim_{cell.name}_{corner}_{related}_{pin}_{sense_tag}_{state_tag}_{quantity}")
    _, _, vdd = CORNERS[corner]
    simulated = max(event_figures(raw, f"r{k}", ev, vdd, load, plan, f"{cell.name} {corner} resim")
                    ["arcs"][(related, pin)][quantity] for k, ev in enumerate(events))
    return simulated, interpolated


def resimulation_point(plan=None):
    """The plan's between-table-points (slew, load): geometric midpoints of the stated intervals."""
    plan = plan or load_plan()
    g, r = plan["grid"], plan["resimulate"]
    s, c = g["input_transition_ns"], g["output_load_pf"]
    i, j = r["slew_interval"], r["load_interval"]
    return math.sqrt(s[i] * s[i + 1]), math.sqrt(c[j] * c[j + 1])
