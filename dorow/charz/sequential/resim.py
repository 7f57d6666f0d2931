"""A sequential cell's arc re-simulated between table points against its Liberty table (R9)."""
from ...functional import load_plan
from ...tools import ngspice
from .scenes import Scenes
from .stimulus import SeqBench


def resimulate_sequential_arc(cell, netlist, corner, liberty_path, arc, slew, load, run_dir, plan=None):
    """As charz.resimulate_arc for a sequential cell: arc (related_pin, pin, quantity[, sense[, when]])
    with related_pin the clock (rising_edge: the clock loads a 1, then a 0) or an asynchronous pin
    (clear / preset: the transient of the characterization), quantity a delay or transition table.
    Returns (simulated, table interpolated at (slew, load)) in ns; simulated is the worst of the
    edges of the transient that fill that table."""
    from ..resim import table_value
    plan = plan or load_plan()
    related, pin, quantity = arc[:3]
    _, interpolated = table_value(liberty_path, cell.name, arc, slew, load)
    bench = SeqBench(cell, netlist, corner, plan)
    edge = "rise" if "rise" in quantity else "fall"
    kind = "delay" if quantity.startswith("cell_") else "transition"
    with ngspice.Session(bench.deck(), run_dir, f"resim_{cell.name}_{corner}_{related}_{pin}_{quantity}") as s:
        sc = Scenes(bench, s, f"{cell.name} {corner} re-simulation")
        windows, figs = sc.clock_to_q(slew, load) if related == bench.roles.clock else sc.async_edges(slew, load)
    found = [f[kind][pin] for w, f in zip(windows, figs)
             if w.pin == related and pin in w.outputs and (w.outputs[pin] == 1) == (edge == "rise")]
    if not found:
        raise KeyError(f"{cell.name}: no {related} -> {pin} {quantity} edge in its transients")
    return max(found), interpolated
