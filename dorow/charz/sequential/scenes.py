"""The transients of a sequential cell, each in the cell's session: what is applied, what is read.

  clock_to_q     the clock loads a 1 and then a 0 (rising_edge arcs, their internal power)
  async_edges    the loser of clear/preset asserted, the winner asserted, the winner released while
                 the loser is asserted (clear/preset arcs, their internal power)
  input_toggles  every input toggled while no output changes (input internal power, capacitance)
  leakage_state  one reachable state, set by a transient and held (leakage per state)
  trial          one step of a timing check's bisection (setup, hold, recovery, removal, pulse)

All times in ns, charges in C, voltages in V. Output edges are read at the output threshold,
transitions between the slew thresholds; an output not at its rail at the end of a window stops
the characterization (the window is too short, not the cell too slow).
"""
import math
from dataclasses import dataclass

from .stimulus import ramp_ns


@dataclass
class Window:
    """One measured input edge: pin, its ramp start, threshold time, end of the window (ns), the
    level it goes to, and what each output does in it ({output: 0/1 new level} or {} if none)."""
    pin: str
    start: float
    t_cross: float
    end: float
    level: int
    outputs: dict


class Scenes:
    def __init__(self, bench, session, where):
        self.b, self.s, self.where = bench, session, where
        self.r = bench.roles
        self.sq = bench.sq
        self.vdd = bench.vdd
        self.aux = self.sq["aux_slew_ns"]
        self.quiet = self.sq["quiet_ns"]
        self.settled = bench.plan["stimulus"]["settled_fraction"] * self.vdd

    # -- building blocks ------------------------------------------------------------------
    def start(self, q, levels, keep=False, settle=None):
        """A stimulus from a forced state: the pin forcing Q = q asserted at t = 0, released at
        release_ns (kept asserted if `keep`); the other inputs at `levels` (the other asynchronous
        pin released unless given). Returns (stimulus, time the next edge may start: `settle`,
        default internal_settle_ns, after the release)."""
        pin, asserted = self.r.forcing(q)
        lv = {**self.r.released(), **levels, pin: asserted}
        st = self.b.stimulus(lv)
        settle = self.sq["internal_settle_ns"] if settle is None else settle
        if keep:
            return st, self.sq["release_ns"] + settle
        _, end = st.edge(pin, self.sq["release_ns"], self.aux, 1 - asserted)
        return st, end + settle

    def settle_ns(self, load_pf):
        return self.sq["settle_base_ns"] + self.sq["settle_ns_per_pf"] * load_pf

    def aux_edge(self, st, pin, t, level, settle=None):
        """An unmeasured edge starting at t; returns when the next edge may start (`settle`,
        default internal_settle_ns, after its ramp)."""
        _, _, end = st.edge_from(pin, t, self.aux, level)
        return end + (self.sq["internal_settle_ns"] if settle is None else settle)

    def window(self, st, pin, t, slew, level, outputs, settle):
        start, cross, end = st.edge_from(pin, t, slew, level)
        return Window(pin, start, cross, end + settle, level, outputs)

    def output_meas(self, k, w):
        """Measurements of window k: each switching output's threshold and slew crossings, every
        output's level at the end, the VPWR and the edge's source charge over the window."""
        b, th = self.b, self.b.th
        m = []
        for o, level in w.outputs.items():
            rising = level == 1
            m.append(b.cross(f"x{k}_{o}", f"out_{o}", b.volts(th["output_threshold_pct"]), rising, w.start))
            lo, hi = b.volts(th["slew_lower_threshold_pct"]), b.volts(th["slew_upper_threshold_pct"])
            m.append(b.cross(f"a{k}_{o}", f"out_{o}", lo if rising else hi, rising, w.start))
            m.append(b.cross(f"b{k}_{o}", f"out_{o}", hi if rising else lo, rising, w.start))
        for o in self.b.cell.outputs:
            m.append(b.find(f"e{k}_{o}", f"out_{o}", w.end - 1e-3))
        m.append(b.integ(f"q{k}", "i(vvpwr)", w.start, w.end))
        m.append(b.integ(f"c{k}", f"i(v{w.pin})", w.start, w.end))
        return m

    def read(self, k, w, raw, expect, what):
        """Figures of window k: {"delay": {o: ns}, "transition": {o: ns}, "energy_pj": VPWR energy,
        "input_charge": |C| of the edge's source}; raises if an output is not at `expect[o]`."""
        for o, level in expect.items():
            v = raw[f"e{k}_{o}"]
            if not abs(v - self.vdd * level) <= self.settled:
                raise RuntimeError(f"{self.where} {what}: output {o} at {v:.3f} V, not {level * self.vdd} V, at the end "
                                   f"of the {w.pin} window at {w.end:.3f} ns: lengthen sequential.settle_* in the plan")
        out = {"delay": {}, "transition": {}}
        for o in w.outputs:
            out["delay"][o] = raw[f"x{k}_{o}"] * 1e9 - w.t_cross
            out["transition"][o] = (raw[f"b{k}_{o}"] - raw[f"a{k}_{o}"]) * 1e9
            if not (out["delay"][o] > 0 and out["transition"][o] > 0):
                raise RuntimeError(f"{self.where} {what}: output {o} edge after {w.pin} not measured "
                                   f"(delay {out['delay'][o]}, transition {out['transition'][o]} ns)")
        out["energy_pj"] = -raw[f"q{k}"] * self.vdd * 1e12
        out["input_charge"] = abs(raw[f"c{k}"])
        return out

    def grid_step_ns(self, load_pf):
        """Largest internal step of a transient whose output edges are measured: an unloaded output
        switches in under 20 ps, which steps of max_step_ns would blur (grid_step_* in the plan)."""
        return min(self.sq["max_step_ns"], self.sq["grid_step_base_ns"] + self.sq["grid_step_ns_per_pf"] * load_pf)

    def run_windows(self, st, windows, expects, load_pf, what):
        meas = [m for k, w in enumerate(windows) for m in self.output_meas(k, w)]
        raw = self.b.run(self.s, st, load_pf, windows[-1].end, self.grid_step_ns(load_pf), meas)
        return [self.read(k, w, raw, e, what) for k, (w, e) in enumerate(zip(windows, expects))]

    def outputs(self, q):
        """{output: level} with Q = q."""
        out = {self.r.q: q}
        if self.r.qn:
            out[self.r.qn] = 1 - q
        return out

    # -- clock to Q -----------------------------------------------------------------------
    def clock_to_q(self, slew, load_pf):
        """The clock rises with D = 1 (Q 0 -> 1), falls, D falls, the clock rises (Q 1 -> 0):
        two Windows, the figures of each (read()). Each clock edge comes quiet_ns after the last
        edge of any input (the release of the forcing pin, D): D settled well before it, not near
        its setup or the release near its recovery time."""
        r = self.r
        settle = self.settle_ns(load_pf)
        st, t = self.start(0, {r.clock: 0, r.data: 1}, settle=self.quiet)
        w0 = self.window(st, r.clock, t, slew, 1, self.outputs(1), settle)
        _, _, fall_end = st.edge_from(r.clock, w0.end, slew, 0)
        t = self.aux_edge(st, r.data, fall_end + self.sq["internal_settle_ns"], 0, settle=self.quiet)
        w1 = self.window(st, r.clock, t, slew, 1, self.outputs(0), settle)
        return [w0, w1], self.run_windows(st, [w0, w1], [self.outputs(1), self.outputs(0)], load_pf,
                                          f"clock to Q at slew {slew} ns, load {load_pf} pF")

    # -- clear and preset -----------------------------------------------------------------
    def async_edges(self, slew, load_pf):
        """Every edge of the clear and preset that changes the outputs, in each clock and D level
        (the groups carry no `when`: a table is the worst delay, the mean energy over these states).
        Per (clock, D), from Q = the winner's value, the winner released: the loser asserted (Q to
        its value), released; the winner asserted (Q to its value); the loser asserted (no change);
        the winner released (Q to the loser's value) and asserted again (Q to its value); the loser
        released (no change). The clock and D move while the winner is asserted (they load
        nothing); each measured edge comes quiet_ns after the last edge of any other input.
        Four Windows per level pair and their figures."""
        r = self.r
        settle = self.settle_ns(load_pf)
        (win, win_on), (lose, lose_on) = r.winner, r.loser
        q_win, q_lose = r.forced(win), r.forced(lose)
        st, t = self.start(q_win, {r.clock: 0, r.data: 0}, keep=True)
        windows, expects = [], []

        def measured(t, pin, level, q):
            w = self.window(st, pin, t, slew, level, self.outputs(q), settle)
            windows.append(w)
            expects.append(self.outputs(q))
            return max(w.end, w.start + ramp_ns(slew, self.b.th) + self.quiet)
        for c, d in ((0, 0), (0, 1), (1, 0), (1, 1)):
            for pin, level in ((r.clock, c), (r.data, d)):
                if st.level(pin) != level:
                    t = self.aux_edge(st, pin, t, level)
            t = self.aux_edge(st, win, t, 1 - win_on, settle=self.quiet)
            t = measured(t, lose, lose_on, q_lose)
            t = self.aux_edge(st, lose, t, 1 - lose_on, settle=self.quiet)
            t = measured(t, win, win_on, q_win)
            t = self.aux_edge(st, lose, t, lose_on, settle=self.quiet)
            t = measured(t, win, 1 - win_on, q_lose)
            t = measured(t, win, win_on, q_win)
            t = self.aux_edge(st, lose, t, 1 - lose_on)
        return windows, self.run_windows(st, windows, expects, load_pf,
                                         f"clear/preset at slew {slew} ns, load {load_pf} pF")

    # -- input pins -----------------------------------------------------------------------
    def input_toggles(self, slew):
        """Each input toggled out of and back into every state of normal operation in which its
        edges change no output (plan method_notes): the clock with D = Q = 0 and D = Q = 1; D in
        either clock level with Q = 0 and Q = 1; the clear with Q = 0 and the preset with Q = 1
        (the other released) in each clock level and D. Each measured pulse follows one unmeasured
        pulse of the pin in that state (the pin runs, as in operation: a series stack's inner node
        keeps the charge its last pulse left, not what the route to the state left, which moved the
        preset's release energy by 2 fJ). Every edge quiet_ns after the last one. [(Window,
        figures)] in that order; a state's rise and fall in one pair."""
        r, quiet = self.r, self.quiet
        clk, d = r.clock, r.data
        st, t = self.start(0, {clk: 0, d: 0}, settle=quiet)
        ws, expects = [], []
        q = [0]

        def move(t, pin, level):
            return t if st.level(pin) == level else self.aux_edge(st, pin, t, level, settle=quiet)

        def toggle(pin, t, warm=False):
            if warm:                  # one unmeasured cycle of the pin in this state
                for level in (1 - st.level(pin), st.level(pin)):
                    _, _, end = st.edge_from(pin, t, slew, level)
                    t = end + quiet
            for level in (1 - st.level(pin), st.level(pin)):
                ws.append(self.window(st, pin, t, slew, level, {}, quiet))
                expects.append(self.outputs(q[0]))
                t = ws[-1].end
            return t

        def visit(t, levels):
            """(clock, D) to `levels` without loading a new value: D moves while the clock is high
            or D equals Q; the clock rises only with D = Q."""
            c, v = levels
            if st.level(clk) == 1 and c == 0 and st.level(d) != v:
                t = move(t, d, v)
            if c == 1 and st.level(clk) == 0:
                t = move(t, d, q[0])
                t = move(t, clk, 1)
            t = move(t, clk, c)
            return move(t, d, v)
        for value in (0, 1):
            if value == 1:            # Q to 1: the clock loads D = 1
                t = visit(t, (0, 1))
                t = move(t, clk, 1)
                q[0] = 1
            order = [(1, value), (1, 1 - value), (0, 1 - value), (0, value)]
            t = visit(t, (0, value))
            t = toggle(clk, t, warm=True)                 # the clock, D = Q
            for c in (0, 1):                              # D, the clock low and high
                t = visit(t, (c, value))
                t = toggle(d, t, warm=True)
            pin = r.clear[0] if value == 0 else r.preset[0]
            for levels in order:                          # the pin forcing Q = value, every (clock, D)
                t = visit(t, levels)
                t = toggle(pin, t, warm=True)
        return list(zip(ws, self.run_windows(st, ws, expects, self.sq["constraint_load_pf"],
                                             f"input toggles at slew {slew} ns")))

    # -- leakage ----------------------------------------------------------------------------
    def leakage_state(self, inputs, q, gmin):
        """VPWR power (W) of one reachable state at gmin: the state set from a start forced to
        Q = q with the clock and D at their state levels, the asynchronous pins then moved to
        theirs, held leakage_hold_ns; the mean VPWR current over the last leakage_average_ns."""
        r = self.r
        st, t = self.start(q, {r.clock: inputs[r.clock], r.data: inputs[r.data]})
        for pin in r.async_pins:
            if st.level(pin) != inputs[pin]:
                t = self.aux_edge(st, pin, t, inputs[pin])
        stop = t + self.sq["leakage_hold_ns"]
        avg = self.sq["leakage_average_ns"]
        meas = [self.b.integ("q", "i(vvpwr)", stop - avg, stop), self.b.find("v", f"out_{r.q}", stop - avg)]
        self.s.send([f"option gmin={gmin:.6e}"])
        raw = self.b.run(self.s, st, self.sq["constraint_load_pf"], stop, avg / self.sq["leakage_average_steps"], meas)
        if not abs(raw["v"] - q * self.vdd) <= self.settled:
            raise RuntimeError(f"{self.where} leakage state {inputs} Q={q}: Q at {raw['v']:.3f} V after the hold")
        return -raw["q"] / (avg * 1e-9) * self.vdd

    # -- timing checks ----------------------------------------------------------------------
    def check_plan(self, check, x):
        """One trial of a timing check at offset x (ns): (forced start Q, start levels, whether the
        forcing pin stays asserted, edges [(pin, threshold time relative to the related edge, slew
        key, level)], (related pin, its edge index), the value Q must end at, "delay" | "glitch").
        check: (kind, constrained pin, its edge level, c) with kind setup | hold | recovery |
        removal | pulse; c is the clock level of an asynchronous pin's pulse, the value a clock
        pulse stores (D, with Q forced to the other value first), else unused."""
        kind, pin, level, clk = check
        r = self.r
        if kind in ("setup", "hold"):
            v = level if kind == "setup" else 1 - level          # the value the clock loads
            at = -x if kind == "setup" else x
            # setup: D moves to v x before the edge; hold: D, at v, moves away x after it
            edges = [(r.clock, 0.0, "related", 1), (r.data, at, "pin", level)]
            return 1 - v, {r.clock: 0, r.data: 1 - level}, False, edges, (r.clock, 0), v, "delay"
        if kind in ("recovery", "removal"):
            # the pin asserted from t = 0 (Q forced to f), released x before / after the edge that
            # would load D = !f
            f = r.forced(pin)
            at = -x if kind == "recovery" else x
            edges = [(r.clock, 0.0, "related", 1), (pin, at, "pin", 1 - r.asserted(pin))]
            if kind == "recovery":
                return f, {r.clock: 0, r.data: 1 - f}, True, edges, (r.clock, 0), 1 - f, "delay"
            return f, {r.clock: 0, r.data: 1 - f}, True, edges, (r.clock, 0), f, "glitch"
        if pin == r.clock:               # pulse of the clock: high (level 1) or low (level 0), storing D = clk
            edges = [(pin, 0.0, "pin", level), (pin, x, "pin", 1 - level)]
            rising = 0 if level == 1 else 1      # Q moves at the rising edge
            return 1 - clk, {r.clock: 1 - level, r.data: clk}, False, edges, (pin, rising), clk, "delay"
        f = r.forced(pin)                 # pulse of an asynchronous pin: Q forced and kept
        edges = [(pin, 0.0, "pin", r.asserted(pin)), (pin, x, "pin", 1 - r.asserted(pin))]
        return 1 - f, {r.clock: clk, r.data: 1 - f}, False, edges, (pin, 0), f, "delay"

    def check_stimulus(self, check, x, slews):
        """The stimulus of one trial, its first edge starting when the forced start has settled:
        (stimulus, related edge's ramp start, its threshold time, stop, expected Q, mode)."""
        q0, levels, keep, edges, (pin, k), v, mode = self.check_plan(check, x)
        th = self.b.th
        slew_of = {"related": slews[0], "pin": slews[1]}
        # a released forcing pin lies quiet_ns before the first edge: not near its recovery time,
        # which would push out the reference trial's delay with the rest
        st, t_ready = self.start(q0, levels, keep, settle=None if keep else self.quiet)
        frac = th["input_threshold_pct"] / 100
        first = min(at - ramp_ns(slew_of[key], th) * (frac if lvl else 1 - frac) for _, at, key, lvl in edges)
        t0 = t_ready - first
        crossings = {}
        for p, at, key, lvl in edges:
            start, _ = st.edge(p, t0 + at, slew_of[key], lvl)
            crossings.setdefault(p, []).append((start, t0 + at))
        start, cross = crossings[pin][k]
        return st, start, cross, st.last_end + self.sq["observe_ns"], v, mode

    def trial(self, check, x, slews):
        """One trial: {"delay": ns from the related edge to Q at the output threshold (nan if Q
        never gets there), "end": Q's level at the stop, "excursion": how far Q went from its
        forced rail after the related edge (V), "value": the level Q must end at}."""
        st, start, cross, stop, v, mode = self.check_stimulus(check, x, slews)
        b, q = self.b, self.r.q
        meas = [b.find("end", f"out_{q}", stop - 1e-3)]
        if mode == "delay":
            meas.append(b.cross("t", f"out_{q}", b.volts(b.th["output_threshold_pct"]), v == 1, start))
        else:
            meas.append(b.extreme("m", f"out_{q}", "MAX" if v == 0 else "MIN", start, stop - 1e-3))
        raw = b.run(self.s, st, self.sq["constraint_load_pf"], stop, self.sq["trial_step_ns"], meas)
        out = {"end": raw["end"], "value": v, "delay": math.nan, "excursion": math.nan}
        if mode == "delay":
            out["delay"] = raw["t"] * 1e9 - cross
        else:
            out["excursion"] = abs(raw["m"] - v * self.vdd)
        return out

    def at_rail(self, volts, level):
        return abs(volts - level * self.vdd) <= self.settled
