"""Dense test cell case_dffsr (SPEC R2): a positive-edge D flip-flop with asynchronous active-low
set and reset and both outputs, static CMOS, drawn on hd272 as tightly as we could (23 sites,
10.58 um). Circuit and device sizes: case_dffsr.cdl (hand-written, 36 devices, all W 0.42 L 0.15).

    PYTHONPATH=. python tests/cases/dense/draw_dffsr.py          # write case_dffsr.mag
    PYTHONPATH=. python tests/cases/dense/draw_dffsr.py --check  # exit 1 if the file differs

Running it again reproduces the committed .mag byte for byte.

Circuit: R = !RESET_B; master m1 = !D (clocked, CLK = 0), m2 = AOI21 !(R | SET_B & m1), m1 = !m2
(clocked, CLK = 1); slave s1 = !m2 (clocked, CLK = 1), Q = AOI21 !(R | SET_B & s1), s1 = !Q
(clocked, CLK = 0); Q_N = !Q. R = 1 forces m2 = 0 and Q = 0 whatever SET_B does (reset wins when
both are low); SET_B = 0 with R = 0 forces m2 = 1 and Q = 1; in either clock phase, and both AOIs
hold their value when the set or reset is released. The CLK inverter has two fingers so that
CLK_N is an inner node and the clock sits in the middle (as in case_dffr).

Floor plan, one n row and one p row, left to right (| a diffusion contact, . two gates in series
sharing an uncontacted node, || a diffusion break, in the p row only; gate nets n/p):

    n  R | RB | VGND | R | m2 | SB   .    m1 | VGND       | m2  .  CLK/CLK_N | m1 | D  .  CLK_N/CLK | VGND
    p  R | RB | VPWR | R | ym | SB | m2 | m1 | ym || VPWR | m2  .  CLK/CLK_N | m1 | D  .  CLK_N/CLK | VPWR
       CLK | CLK_N | CLK | VGND | CLK/CLK_N  .  m2 | s1 | CLK_N/CLK  .  Q | VGND
       CLK | CLK_N | CLK | VPWR | CLK/CLK_N  .  m2 | s1 | CLK_N/CLK  .  Q | VPWR ||
            s1   .   SB | Q  | R | VGND | Q | Q_N
       ys | s1 | Q | SB | ys | R | VPWR | Q | Q_N

Columns 0-3 are the reset inverter and the master AOI (p: VPWR - R - ym, then SET_B and m1 in
parallel from ym to m2, so the p row ends at ym: the first break), 4-7 the master's clocked
inverters, 8-9 the CLK fingers around the CLK_N contacts, 10-13 the slave's clocked inverters
(columns 4-13 as in case_dffr), 14-16 the slave AOI (s1, SET_B, R; its p row starts at ys: the
second break), 17 the Q_N inverter at the right edge.

Wiring. Three nets cross the cell in met1: R on a line over the n contacts (from the reset
inverter's output at the left edge, whose n and p contacts join in met1, to column 16's contact),
SET_B on a line just above it (column 2's contact to column 15's), m2 on a line over the p
contacts (the m2 p contact 2|3 to column 11, with a drop to column 4's contact in the first break,
which the m2 n contact 1|2 reaches in li). Each AOI joins its y node around the output contact
between them: ym in li under the m2 p contact (the m2 p contact has an mcon), ys in met1 over the
Q p contact (mcons on the two ys contacts). The clocks, m1 and s1 run as in case_dffr (dorow.draw_ff
draws them, and m2's wiring, for both); s1 reaches column 14 by two contacts set into the second
break (low and high), the Q wire passing between them from column 13 to the Q p contact 14|15,
which falls to a low li wire joining the Q n contact 15|16 and column 17. Column 15's SET_B
contact sits high (above the Q wires, below the ys met1).

Pins (SPEC R2.5): each is an li1 shape named by labels as wide as the shape, with a landing spot
(an mcon square on an li1 x track, 0.23 + k 0.46, its met1 pad m1.2 clear of the cell's met1):
RESET_B the li column right of column 0 (spot x 0.69), D column 6's pad (3.91), CLK the slave's
high CLK river (5.75), Q the Q wire (7.59 and 8.05; Q is labelled twice, on the Q wire and on
column 17's pad), Q_N the li column at the right edge (10.35), SET_B the li strip right of column
15's contact (9.43). The CLK, Q-wire and SET_B labels are 0.375 um wide (75 units).

No straight free line across the n half: the n diffusion (to 0.655), the R mcon at the left edge
(0.60-0.77), RESET_B's landing spot (0.715-0.885, drawn there by its label 0.695-0.905 above the R
met1 line), the low poly contacts (0.845-1.015), RESET_B's contact (1.015-1.185) and the middle
contacts (1.185-1.355, over the nwell edge at 1.305) overlap in y.
"""
import sys
from itertools import accumulate
from pathlib import Path

from dorow import draw, draw_ff
from dorow.draw import Sketch, compose, label
from dorow.draw_ff import HI, LO, NCU, PCC, QL, li_track as track

L = draw_ff.GATE_L
ND, PD = draw_ff.ND, draw_ff.PD      # n and p diffusion (W 0.42)
# gate pitches (nm): columns 0-15 as dorow.draw_ff.DFFSR_PITCH; the slave AOI's pads 15|16|17 0.06
# each over the contacted minimum
PITCH = draw_ff.DFFSR_PITCH + [480, 480]
RIGHT = 540                          # last gate to the diffusion end (Q_N contact 0.33 off, 0.04)
SITE = 460
LABEL_W = (185, 190)                 # a 0.375 um label (75 units) from 0.185 left of a track to 0.19 right


def columns():
    """Gate x (left edge) of columns 0..17, the diffusion end and the cell width, in nm."""
    xs = list(accumulate(PITCH))
    end = xs[-1] + RIGHT
    return xs, end, -(-(end + 135) // SITE) * SITE      # difftap.3 half space to the edge, whole sites


def case_dffsr(tpl):
    """D flip-flop with set and reset, 36 devices, 23 sites (see the module docstring).

    Columns (gate nets, n gate / p gate where they differ):
      0 RESET_B  1 R  2 SET_B  3 m1 | 4 m2  5 CLK/CLK_N  6 D  7 CLK_N/CLK  8 CLK  9 CLK
      10 CLK/CLK_N  11 m2  12 CLK_N/CLK  13 Q | 14 s1  15 SET_B  16 R  17 Q
    n: R |0| VGND |1| m2 |2| xm |3| VGND |4| nc |5| m1 |6| na |7| VGND |8| CLK_N |9| VGND |10| nd
       |11| s1 |12| nf |13| VGND |14| xs |15| Q |16| VGND |17| Q_N
    p: R |0| VPWR |1| ym |2| m2 |3| ym || VPWR |4| pc |5| m1 |6| pa |7| VPWR |8| CLK_N |9| VPWR
       |10| pd |11| s1 |12| pf |13| VPWR || ys |14| Q |15| ys |16| VPWR |17| Q_N
    """
    X, XE, W = columns()
    sk = Sketch(poly=(draw_ff.POLY_BOT, draw_ff.POLY_TOP), gate_l=L)
    sk.col(X[17])

    # ---- columns 0-16: the storage (dorow.draw_ff; Q is its storage node qs); column 15's SET_B
    #      contact sits high (above the Q wires, below the ys met1), its pin strip over column 16 ------
    store = draw_ff.dffsr_storage(sk, X, n_end=XE, p_end=XE, sb_level=HI, sb_ydir=True, sb_strip_right=X[17] + 160)
    sk.add("scnmos", X[17], ND[0], X[17] + L, ND[1])
    sk.add("scpmos", X[17], PD[0], X[17] + L, PD[1])

    # ---- Q: the low wire from the Q p contact 14|15 (which the n contact 15|16 joins) to column 17 -------
    xq = store["xq"]
    p17 = sk.pad(X[17], LO)
    sk.li(xq, LO[0], p17[2], LO[1])
    sk.li(p17[0], LO[0] - 80, p17[2], LO[1] + 80)

    # ---- Q_N: contacts 17|e joined by an li column up the right edge (li.3 half space to the edge) -----
    xn = X[17] + 330
    sk.contact("ndiffc", xn, NCU[0], xn + 170, NCU[1]); sk.contact("pdiffc", xn, PCC[0], xn + 170, PCC[1])
    qn_li = (xn, NCU[0] - 80, W - 85, PCC[1] + 80)
    sk.li(*qn_li)

    interior = sk.interior()
    sig = "nsew signal"
    k_q, k_sb = 16, 20                                       # tracks 7.59, 9.43 um
    clk, d, rb = store["pins"]
    sb_li = store["sb_strip"]
    pins = [clk, d,
            label("Q", 3, sig + " output", track(k_q) - LABEL_W[0], QL[0], track(k_q) + LABEL_W[1], QL[1]),
            label("Q", 3, sig + " output", p17[0], LO[0] - 80, p17[2], LO[1] + 80),
            label("Q_N", 4, sig + " output", qn_li[0], draw_ff.MID[0] - 85, qn_li[2], draw_ff.MID[1] + 145),
            rb,
            label("SET_B", 6, sig + " input", track(k_sb) - LABEL_W[0], sb_li[1], track(k_sb) + LABEL_W[1], sb_li[3])]
    return compose(tpl, "case_dffsr", W, "logic", interior, pins)


if __name__ == "__main__":
    sys.exit(draw.main([case_dffsr], Path(__file__).resolve().parent, sys.argv[1:]))
