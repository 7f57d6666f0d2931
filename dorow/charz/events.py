"""The input events the benches apply, and the timing arcs they measure, from the cell table alone.

Every state a bench applies is a valid state (functional.valid_states): each complement pair
(cells.Cell.complements) complementary. An event toggles one independent input and, at the
same time with the same ramp, its partner the opposite way; every other input is held in a
state that makes at least one output follow.

Arcs (functional.arc_reaches): an arc pin -> output exists in a held state of the other inputs
if the output changes when the pin flips with its partner held, read from the output's function
over the pins the circuit has (cells.yaml). The XOR2's functions name the restored levels
(X = (A&!A_N&B_N&!B)|(!A&A_N&B&!B_N)): a rising output needs both pins of its switching pair
(one passes the 1 up to VDD - Vtn, the other pulls the other output down and so turns this
output's pull-up on, or releases the device that still connects it to the 0), so both pins
reach both outputs in every state, each under its own `when`. Every arc is measured in its
event, the pair switching together; its sense is the output's edge against the pin's edge.
STA then times an output from the later pin of a pair: safe for any skew between the pair
(an output edge is never later than the later pin's arrival plus the together-delay),
pessimistic when the partner leads.
"""
from dataclasses import dataclass

from ..functional import arc_reaches, evaluate, parse_function, state_text, valid_states

SENSES = ("positive_unate", "negative_unate")   # Liberty order, as the kit writes them


def flip(sense):
    return SENSES[1 - SENSES.index(sense)]


@dataclass
class Event:
    """`related_pin` rises in the first window and falls in the second; `partner` (its complement,
    or None) does the opposite; `others` are held. `senses`: output -> sense to related_pin, for
    every output that follows the event. `arcs`: the (pin, output) arcs this event measures
    (functional.arc_reaches), pins of the switching pair only."""
    related_pin: str
    partner: object       # str or None
    others: dict
    senses: dict
    arcs: list = None

    def __post_init__(self):
        if self.arcs is None:
            self.arcs = [(p, o) for p in self.pins for o in self.senses]

    @property
    def pins(self):
        """The switching inputs: related_pin, then its partner if it has one."""
        return [self.related_pin] + ([self.partner] if self.partner else [])

    def sense(self, pin, out):
        s = self.senses[out]
        return s if pin == self.related_pin else flip(s)

    def input_edge(self, pin, window):
        """rise | fall: the edge of input `pin` in window 0 or 1."""
        rising = (pin == self.related_pin) == (window == 0)
        return "rise" if rising else "fall"

    def output_edge(self, out, window):
        rising = (self.senses[out] == "positive_unate") == (window == 0)
        return "rise" if rising else "fall"

    @property
    def when(self):
        return state_text(self.others)


@dataclass
class Arc:
    """One (input -> output) arc under one sensitizing state of the inputs that do not switch."""
    related_pin: str
    pin: str
    sense: str
    others: dict

    @property
    def when(self):
        return state_text(self.others)


def events_of(cell):
    """Every event: per independent input, per valid state of the other inputs that makes an
    output follow; in pin order, then state order. Each carries the arcs it measures."""
    trees = {out: parse_function(f) for out, f in cell.outputs.items()}
    out = []
    for rel in cell.independent_inputs:
        partner = cell.partner(rel)
        for low in valid_states(cell):
            if low[rel]:
                continue
            high = {**low, rel: 1}
            if partner:
                high[partner] = 0
            senses = {}
            for pin, tree in trees.items():
                lo, hi = evaluate(tree, low), evaluate(tree, high)
                if lo != hi:
                    senses[pin] = "positive_unate" if hi else "negative_unate"
            if not senses:
                continue
            pins = [rel] + ([partner] if partner else [])
            arcs = [(p, o) for p in pins for o in trees if o in senses
                    and arc_reaches(cell, trees[o], p, low, high)]
            for o in senses:
                if not any(a[1] == o for a in arcs):
                    raise ValueError(f"{cell.name}: output {o} follows {'/'.join(pins)} with "
                                     f"{state_text({p: v for p, v in low.items() if p not in pins})} but no "
                                     f"pin of the pair reaches it in its function {cell.outputs[o]!r}")
            others = {p: v for p, v in low.items() if p not in pins}
            out.append(Event(rel, partner, others, senses, arcs))
    return out


def arcs_of(cell):
    """Every (input -> output) arc with its sense and sensitizing state, partners included."""
    return [Arc(pin, out, ev.sense(pin, out), ev.others) for ev in events_of(cell) for pin, out in ev.arcs]
