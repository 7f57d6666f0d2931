"""Dense test cell case_latch (SPEC R2): a positive-level D latch drawn on hd272 as tightly as a
library designer would draw it. Circuit and device sizes: case_latch.cdl (hand-written).

    PYTHONPATH=. python tests/cases/dense/draw_latch.py          # rewrite case_latch.mag
    PYTHONPATH=. python tests/cases/dense/draw_latch.py --check  # exit 1 if the file differs

Running it again reproduces the committed .mag byte for byte.
"""
import sys
from pathlib import Path

from dorow import draw
from dorow.draw import compose, pin

SITES = 8

# Gate columns, left to right (x1 of each 0.15 um gate; L = 150):
#   g1 n1 (storage inverter), g2 D, g3 GATE on the nfet / GATE_N on the pfet (input clocked
#   inverter), g4 Q (feedback), g5 GATE_N on the nfet / GATE on the pfet (feedback clocked
#   inverter), g6 GATE (GATE inverter).
G1, G2, G3, G4, G5, G6 = 395, 1025, 1525, 2005, 2505, 2925
L = 150
N_Y1, N_Y2 = 235, 655          # every nfet W 0.42
P_Y1, P_Y2 = 2065, 2485        # pfets W 0.42 ...
PQ_Y1, PQ_X2 = 1845, 805       # ... but the storage pfet (g1, drives Q) W 0.64: pdiff 1845 up, x < 805
POLY_BOT, POLY_TOP = 105, 2615  # gate end caps 0.13 past the diffusion, 0.105 off the row edges


def case_latch(tpl):
    """Positive-level D latch, 12 devices, 8 sites (3.68 um).

    One diffusion strip per half, gates in six columns:

        n:  Q |g1 n1| VGND |g2 D| nb |g3 GATE  | n1 |g4 Q| nd |g5 GATE_N| VGND |g6 GATE| GATE_N
        p:  Q |g1 n1| VPWR |g2 D| pa |g3 GATE_N| n1 |g4 Q| pc |g5 GATE  | VPWR |g6 GATE| GATE_N

    Stacks: input VSS/VDD - D - clock - n1, feedback n1 - Q - clock - VSS/VDD, so the two split
    clock columns (GATE on one half, GATE_N on the other) sit on either side of n1 and Q and
    their wires never cross: GATE reaches the feedback pfet g5 by a poly bridge from g6 over the
    VPWR contact column, and the input nfet g3 by the li1 wire T0 (y 0.845) under everything;
    GATE_N reaches g3's pfet and g5's nfet by the li1 wire T3 (y 1.525) from its output column at
    the right edge. Q runs from its output column at the left edge to g4 on the middle li1 wire
    (y 1.185) between T0 and T3, and n1 joins g1 along the n diffusion in li1 (over g2 and g3)
    and climbs to T0. The only crossing left, n1's own n-to-p connection under the three wires,
    is one met1 jumper at its contact column.
    Gate pitches 0.63 0.50 0.48 0.50 0.42: every gate column carries a poly contact, whose pad
    keeps poly.2 from the neighbour column and whose li1 keeps li.3 from the next wire or
    contact (g1's n1 contact clears Q's output column, g6's GATE contact GATE_N's; the D and
    GATE_N pads on g2/g3 share level T3, the Q and GATE_N pads on g4/g5 the middle band).
    Poly contacts are staggered 0.845 / 1.015 / 1.185 / 1.355 / 1.525 with the pins
    Q (0.655), GATE (0.76) and D (1.69) between them, so no horizontal line crosses the cell
    free of diffusion, contacts or pins (both halves).
    """
    n, p = (N_Y1, N_Y2), (P_Y1, P_Y2)
    s = []
    # -- poly first: the diffusion painted over it leaves poly outside, the gates go on top ----
    s += [
        ("poly", G1, POLY_BOT, G1 + L, POLY_TOP), ("poly", G1 + L, 765, 815, 1095),          # g1 n1, pad at T0
        ("poly", G2, POLY_BOT, G2 + L, POLY_TOP), ("poly", 965, 1445, 1235, 1775),           # g2 D, pad at T3
        ("poly", G3, POLY_BOT, G3 + L, 765), ("poly", 1465, 765, 1735, 1095),                # g3 nfet GATE
        ("poly", G3, 1775, G3 + L, POLY_TOP), ("poly", 1465, 1445, 1735, 1775),              # g3 pfet GATE_N
        ("poly", G4, POLY_BOT, G4 + L, POLY_TOP), ("poly", 1945, 1105, 2215, 1435),          # g4 Q, pad mid
        ("poly", G5, POLY_BOT, G5 + L, 1275), ("poly", 2445, 1275, 2715, 1605),              # g5 nfet GATE_N
        ("poly", G5, 1815, G5 + L, POLY_TOP), ("poly", G5, 1815, G6 + L, 1965),              # g5 pfet GATE: bridge
        ("poly", G6, POLY_BOT, G6 + L, POLY_TOP), ("poly", G6, 935, 3195, 1265),             # g6 GATE, pad
    ]
    # -- diffusion and gates ----------------------------------------------------------------------
    s += [("ndiff", 135, N_Y1, 3525, N_Y2),
          ("pdiff", 135, PQ_Y1, PQ_X2, P_Y2), ("pdiff", PQ_X2, P_Y1, 3525, P_Y2)]
    s += [("scnmos", g, n[0], g + L, n[1]) for g in (G1, G2, G3, G4, G5, G6)]
    s += [("scpmos", G1, PQ_Y1, G1 + L, P_Y2)]
    s += [("scpmos", g, p[0], g + L, p[1]) for g in (G2, G3, G4, G5, G6)]
    # -- li1 ------------------------------------------------------------------------------------
    s += [
        # Q: output column at the left edge (both contacts), middle wire to g4's contact
        ("locali", 105, 280, 345, 1905), ("locali", 95, 1905, 425, 2415),
        ("locali", 105, 1185, 2245, 1355),
        # supply straps
        ("locali", 595, 85, 765, 610), ("locali", 595, 1825, 765, 2635),
        ("locali", 2705, 85, 2875, 610), ("locali", 2705, 2110, 2875, 2635),
        # n1: along the n diffusion from its contact, up over g2 to T0, left to g1's contact
        ("locali", 935, 415, 1975, 585), ("locali", 935, 415, 1105, 1015), ("locali", 515, 845, 1105, 1015),
        ("locali", 1645, 2135, 1975, 2305),                                   # n1 pfet contact (jumper)
        # D: g2's contact, pin above it
        ("locali", 935, 1525, 1265, 1860),
        # GATE: T0 from g3's nfet contact to g6's contact (pin tail at x 2.53)
        ("locali", 1435, 845, 3145, 1015), ("locali", 2445, 760, 2615, 845),
        ("locali", 2975, 935, 3145, 1265),
        # GATE_N: output column at the right edge, T3 to g3's pfet contact, down to g5's nfet contact
        ("locali", 3315, 280, 3485, 2440),
        ("locali", 1435, 1525, 3485, 1695),
        ("locali", 2415, 1355, 2745, 1525),
    ]
    # -- met1: n1's n-to-p jumper ------------------------------------------------------------------
    s += [("metal1", 1665, 385, 1955, 2335)]
    licons = [
        ("ndiffc", 175, 360, 345, 530), ("ndiffc", 595, 360, 765, 530), ("ndiffc", 1725, 415, 1895, 585),
        ("ndiffc", 2705, 360, 2875, 530), ("ndiffc", 3315, 360, 3485, 530),
        ("pdiffc", 175, 1905, 345, 2075), ("pdiffc", 175, 2245, 345, 2415),
        ("pdiffc", 595, 1905, 765, 2075), ("pdiffc", 595, 2245, 765, 2415),
        ("pdiffc", 1725, 2135, 1895, 2305),
        ("pdiffc", 2705, 2190, 2875, 2360), ("pdiffc", 3315, 2190, 3485, 2360),
        ("polycont", 595, 845, 765, 1015),      # g1 n1      (T0)
        ("polycont", 1015, 1525, 1185, 1695),   # g2 D       (T3)
        ("polycont", 1515, 845, 1685, 1015),    # g3n GATE   (T0)
        ("polycont", 1515, 1525, 1685, 1695),   # g3p GATE_N (T3)
        ("polycont", 1995, 1185, 2165, 1355),   # g4 Q       (mid)
        ("polycont", 2495, 1355, 2665, 1525),   # g5n GATE_N
        ("polycont", 2975, 1015, 3145, 1185),   # g6 GATE
    ]
    vias = [("viali", 1725, 415, 1895, 585), ("viali", 1725, 2135, 1895, 2305)]
    interior = s + licons + vias
    half = 85
    pins = [pin("D", 1, "nsew signal input", 1150, 1775, half),
            pin("GATE", 2, "nsew signal input", 2530, 845, half),
            pin("Q", 3, "nsew signal output", 230, 740, half)]
    return compose(tpl, "case_latch", SITES * 460, "logic", interior, pins)


if __name__ == "__main__":
    sys.exit(draw.main([case_latch], Path(__file__).resolve().parent, sys.argv[1:]))
