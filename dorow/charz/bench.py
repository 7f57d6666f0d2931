"""The characterization deck: stimulus waveforms and the named measurements.

Inputs are ideal voltage sources (no driving cell) with linear ramps; the input slew is the
lower-upper threshold time of the ramp. In a transient the event's pin rises at `lead`, falls
one window later, its partner the opposite way with the same ramp at the same times, every
other input held. Every output has its load capacitor; each measurement is echoed as
`DOROW <name> <value>` and mapped back to a key tuple.
"""
import math
from pathlib import Path

from ..functional import header, instance_line, supply_nodes
from ..tools import ngspice


def ramp_s(slew_ns, th):
    """Full 0-100 % duration of a linear ramp whose lower-upper threshold time is slew_ns."""
    span = (th["slew_upper_threshold_pct"] - th["slew_lower_threshold_pct"]) / 100.0
    return slew_ns * 1e-9 / span


def _pwl(points):
    return f"[ {' '.join(f'{x:.6e}' for x in points)} ]"


def dut_lines(cell, netlist, head, vdd):
    """The circuit every characterization deck drives: the header, the extracted netlist, VPWR, the
    cell with each input on a PWL source V<pin> at node in_<pin> (its waveform set by alter) and
    each output loaded by Cl_<pin> at node out_<pin> (its value set by alter)."""
    nodes = supply_nodes()
    nodes.update({p: f"in_{p}" for p in cell.inputs})
    nodes.update({p: f"out_{p}" for p in cell.outputs})
    xline, _ = instance_line(cell, netlist, nodes)
    lines = [head, f'.include "{Path(netlist).resolve()}"', f"Vvpwr vpwr 0 {vdd}", xline]
    lines += [f"V{p} in_{p} 0 PWL(0 0 1 0)" for p in cell.inputs]
    return lines + [f"Cl_{p} out_{p} 0 1f" for p in cell.outputs]


class Bench:
    """Builds the deck text: an op per leakage state, one transient per (event, slew, load)."""

    def __init__(self, cell, netlist, corner, plan):
        self.cell, self.corner, self.plan = cell, corner, plan
        self.th, self.st = plan["thresholds"], plan["stimulus"]
        self.head, self.vdd = header(corner, f"characterization of {cell.name}")
        self.dut = dut_lines(cell, netlist, self.head, self.vdd)
        self.outputs = list(cell.outputs)
        self.ctrl = []
        self.meas = {}     # meas name -> key tuple

    def netlist(self):
        return "\n".join(self.dut)

    def _m(self, name, key, text):
        self.meas[name] = key
        self.ctrl += [f"meas tran {name} {text}", f"echo DOROW {name} $&{name}"]

    def leakage(self, states, gmins):
        """An operating point per state at each gmin (S): VPWR power in W, key ("leakage", k, g).
        gmin is set back to the plan's transient_gmin_s afterwards, so the transients that
        follow run as they would without these ops (charz.leakage: why several gmin values)."""
        for k, state in enumerate(states):
            for p, v in state.items():
                lvl = self.vdd * v
                self.ctrl.append(f"alter @V{p}[pwl] = {_pwl([0, lvl, 1, lvl])}")
            for n, g in enumerate(gmins):
                name = f"leak{k}_{n}"
                self.meas[name] = ("leakage", k, g)
                self.ctrl += [f"option gmin={g:.6e}", "op", f"let {name} = -vvpwr#branch * {self.vdd}",
                              f"echo DOROW {name} $&{name}"]
        self.ctrl.append(f"option gmin={self.plan['leakage']['transient_gmin_s']:.6e}")

    def windows(self, slew_ns, load_pf):
        """(ramp, [(t_from, t_to) of window 0 and 1]) in s."""
        st = self.st
        ramp = ramp_s(slew_ns, self.th)
        window = ramp + (st["settle_base_ns"] + st["settle_ns_per_pf"] * load_pf) * 1e-9
        t1 = st["lead_ns"] * 1e-9
        return ramp, [(t1, t1 + window), (t1 + window, t1 + 2 * window)]

    def transient(self, tag, event, slew_ns, load_pf):
        """One transient of `event` at (slew, load). Keys, n = window 0 | 1:
        (tag, "delay", pin, out, n), (tag, "transition", out, n), (tag, "settled", out, n),
        (tag, "vpwr_charge", n), (tag, "input_charge", pin, n)."""
        vdd, th = self.vdd, self.th
        ramp, win = self.windows(slew_ns, load_pf)
        (t1, t2), (_, stop) = win
        for p in self.cell.inputs:
            if p in event.pins:
                lo, hi = (0, vdd) if p == event.related_pin else (vdd, 0)
                pts = [0, lo, t1, lo, t1 + ramp, hi, t2, hi, t2 + ramp, lo]
            else:
                lvl = vdd * event.others[p]
                pts = [0, lvl, 1, lvl]
            self.ctrl.append(f"alter @V{p}[pwl] = {_pwl(pts)}")
        for p in self.outputs:
            self.ctrl.append(f"alter Cl_{p} = {load_pf * 1e-12:.6e}")
        step = min(ramp * self.st["max_step_fraction_of_ramp"], self.st["max_step_ns"] * 1e-9)
        self.ctrl.append(f"tran {step:.4e} {stop:.6e} 0 {step:.4e}")

        vin = vdd * th["input_threshold_pct"] / 100
        vout = vdd * th["output_threshold_pct"] / 100
        vlo = vdd * th["slew_lower_threshold_pct"] / 100
        vhi = vdd * th["slew_upper_threshold_pct"] / 100
        for n, (t_from, t_to) in enumerate(win):
            for o, out in enumerate(self.outputs):
                if out not in event.senses:
                    continue
                y = f"v(out_{out})"
                out_edge = event.output_edge(out, n)
                for i, pin in enumerate(event.pins):
                    if (pin, out) not in event.arcs:
                        continue
                    in_edge = event.input_edge(pin, n)
                    self._m(f"d{tag}_{i}_{o}_{n}", (tag, "delay", pin, out, n),
                            f"TRIG v(in_{pin}) VAL={vin} TD={t_from:.6e} {in_edge.upper()}=1 "
                            f"TARG {y} VAL={vout} TD={t_from:.6e} {out_edge.upper()}=1")
                v_start, v_end = (vlo, vhi) if out_edge == "rise" else (vhi, vlo)
                self._m(f"t{tag}_{o}_{n}", (tag, "transition", out, n),
                        f"TRIG {y} VAL={v_start} TD={t_from:.6e} {out_edge.upper()}=1 "
                        f"TARG {y} VAL={v_end} TD={t_from:.6e} {out_edge.upper()}=1")
                # the output must have settled at the window's end (else the window is too short)
                self._m(f"s{tag}_{o}_{n}", (tag, "settled", out, n), f"FIND {y} AT={t_to - 1e-12:.6e}")
            self._m(f"q{tag}_{n}", (tag, "vpwr_charge", n), f"INTEG i(vvpwr) FROM={t_from:.6e} TO={t_to:.6e}")
            for i, pin in enumerate(event.pins):
                self._m(f"c{tag}_{i}_{n}", (tag, "input_charge", pin, n),
                        f"INTEG i(v{pin}) FROM={t_from:.6e} TO={t_to:.6e}")

    def deck(self):
        return "\n".join([self.netlist(), ".control", "set num_threads=1", *self.ctrl,
                          "quit", ".endc", ".end"]) + "\n"

    def run(self, run_dir, name):
        """One ngspice process; {key: value} (nan where a measurement failed)."""
        vals = ngspice.results(ngspice.run(self.deck(), run_dir, name))
        return {key: vals.get(name, math.nan) for name, key in self.meas.items()}
