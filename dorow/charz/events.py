"""The input events the benches apply, from the cell table alone.

Every state a bench applies is a valid state (functional.valid_states): each complement pair
(cells.Cell.complements) complementary. An event toggles one independent input and, at the
same time with the same ramp, its partner the opposite way; every other input is held in a
state that makes at least one output follow. The same transient serves the arcs of both pins
of the pair: the partner's arc has the opposite sense.
"""
from dataclasses import dataclass

from ..functional import evaluate, parse_function, state_text, valid_states

SENSES = ("positive_unate", "negative_unate")   # Liberty order, as the kit writes them


def flip(sense):
    return SENSES[1 - SENSES.index(sense)]


@dataclass
class Event:
    """`related_pin` rises in the first window and falls in the second; `partner` (its complement,
    or None) does the opposite; `others` are held. `senses`: output -> sense to related_pin, for
    every output that follows the event."""
    related_pin: str
    partner: object       # str or None
    others: dict
    senses: dict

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
    output follow; in pin order, then state order."""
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
            if senses:
                others = {p: v for p, v in low.items() if p not in (rel, partner)}
                out.append(Event(rel, partner, others, senses))
    return out


def arcs_of(cell):
    """Every (input -> output) arc with its sense and sensitizing state, partners included."""
    return [Arc(pin, out, ev.sense(pin, out), ev.others)
            for ev in events_of(cell) for pin in ev.pins for out in ev.senses]
