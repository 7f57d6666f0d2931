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
Q p contact (mcons on the two ys contacts). The clocks, m1 and s1 run as in case_dffr (ffcore.py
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

from dorow import draw
from dorow.draw import Sketch, compose, label

sys.path.insert(0, str(Path(__file__).resolve().parent))   # ffcore beside this file, however it is run
import ffcore                                                # noqa: E402
from ffcore import HI, LO, MID, MLINE_T, NC, NCU, PC, PCC, PCM, RHI  # noqa: E402

L = 150                              # gate length
ND = (235, 655)                      # n diffusion (W 0.42)
PD = (2065, 2485)                    # p diffusion (W 0.42)
POLY_BOT, POLY_TOP = 105, 2615       # gate end caps 0.13 past the diffusion (poly.8)
PCR = (2135, 2305)                   # R p contact at the left edge, under an mcon
PCE = (2245, 2415)                   # p contact 0.04 from a diffusion end (licon.5c in y)
RBL = (1015, 1185)                   # RESET_B contact
QL = (1225, 1395)                    # Q wire from column 13 to the Q p contact 14|15
DL = (1265, 1435)                    # D contact and pin
YM = (1785, 1955)                    # ym's li under the m2 p contact (li.3 below its li)
RV = (600, 770)                      # R mcon at the left edge (straddles the n diffusion top)
MLINE_R = (400, 540)                 # R met1 line over the n contacts (m1.2 above the VGND rail)
MLINE_SB = (680, 820)                # SET_B met1 line (m1.2 above the R line)
RB_LI = (695, 905)                   # RESET_B li below its contact (li.3 above the VGND strap) ...
RB_LABEL_TOP = 905                   # ... and its label, low: its landing spot sits just above the R line

# gate pitches (nm): left edge to column 0, then column to column. Each is the least the poly
# contacts, their li and the diffusion contacts between the columns allow (a pad set off its
# column by 0.13 for li.3 to a neighbour contact's li costs 0.13: 0|1, 1|2, 14|15, the SET_B pad
# 2 and poly.2 to column 3 0.08, the slave AOI's pads 15|16|17 0.06 each), except 5|6 (0.04 more,
# so that an li1 x track falls on D's contact for its pin). 3|4 and 13|14 are the two breaks.
PITCH = [395, 550, 550, 500, 940, 470, 510, 480, 500, 560, 460, 480, 480, 470, 940, 550, 480, 480]
RIGHT = 540                          # last gate to the diffusion end (Q_N contact 0.33 off, 0.04)
SITE = 460
TRACK = (230, 460)                   # li1 x tracks: offset, pitch
LABEL_W = (185, 190)                 # a 0.375 um label (75 units) from 0.185 left of a track to 0.19 right


def columns():
    """Gate x (left edge) of columns 0..17, the diffusion end and the cell width, in nm."""
    xs = list(accumulate(PITCH))
    end = xs[-1] + RIGHT
    return xs, end, -(-(end + 135) // SITE) * SITE      # difftap.3 half space to the edge, whole sites


def track(k):
    return TRACK[0] + k * TRACK[1]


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
    sk = Sketch(poly=(POLY_BOT, POLY_TOP), gate_l=L)

    # ---- poly columns ---------------------------------------------------------------------
    for i in (0, 1, 2, 3, 4, 6, 8, 9, 11, 13, 14, 15, 16, 17):
        sk.col(X[i])
    ffcore.split_columns(sk, X)                              # 5, 7, 10, 12 and the CLK bars

    # ---- diffusion and gates ----------------------------------------------------------------
    sk.add("ndiff", 135, ND[0], XE, ND[1])
    sk.add("pdiff", 135, PD[0], X[3] + 410, PD[1])                   # ends at ym 3|b
    sk.add("pdiff", X[4] - 260, PD[0], X[13] + 410, PD[1])           # difftap.3 0.27 gaps
    sk.add("pdiff", X[14] - 260, PD[0], XE, PD[1])                   # starts at ys b|14
    for i in range(18):
        sk.add("scnmos", X[i], ND[0], X[i] + L, ND[1])
        sk.add("scpmos", X[i], PD[0], X[i] + L, PD[1])

    # ---- supply contacts and straps -----------------------------------------------------------
    for x in (X[0] + 200, X[4] - 220, X[8] - 220, X[9] + 200, X[13] + 200, X[16] + 200):
        sk.contact("ndiffc", x, NC[0], x + 170, NC[1]); sk.li(x, 85, x + 170, NC[1] + 80)
    for x in (X[0] + 200, X[8] - 220, X[9] + 200, X[16] + 200):
        sk.contact("pdiffc", x, PC[0], x + 170, PC[1]); sk.li(x, PC[0] - 80, x + 170, 2635)
    for x in (X[4] - 220, X[13] + 200):                              # at the breaks
        sk.contact("pdiffc", x, PCE[0], x + 170, PCE[1]); sk.li(x, PCE[0] - 80, x + 170, 2635)

    # ---- R: left edge contacts joined in met1, column 1 in li, met1 line to column 16 ---------
    sk.contact("ndiffc", 175, NCU[0], 345, NCU[1]); sk.via(175, RV[0], 345, RV[1])
    sk.li(175, NCU[0] - 80, 345, RV[1])
    sk.contact("pdiffc", 175, PCR[0], 345, PCR[1]); sk.via(175, PCR[0], 345, PCR[1], ydir=False)
    sk.m1(145, RV[0], 375, PCR[1])
    p1 = sk.pad(X[1], HI, dx=-130)                           # li.3 to the 1|2 contacts' li
    sk.li(175, HI[0], 345, PCR[1] + 80)
    sk.li(175, HI[0], p1[2], HI[1])
    sk.li(p1[0], HI[0] - 80, p1[2], HI[1] + 80)
    p16 = sk.pad(X[16], MID)
    sk.via(*p16)
    sk.li(p16[0] - 80, MID[0], p16[2] + 80, MID[1])
    sk.m1(145, MLINE_R[0], p16[2] + 30, MLINE_R[1])
    sk.m1(p16[0] - 30, MLINE_R[0], p16[2] + 30, MID[1] + 60)

    # ---- RESET_B: column 0 pad (right, clear of R's li at the edge), pin below it ---------------
    p0 = sk.pad(X[0], RBL, dx=130)
    rb_li = (p0[0], RB_LI[0], track(1) + 85, RBL[1] + 80)
    sk.li(*rb_li)

    # ---- m2: n contact 1|2 up to MID and over to column 4 (offset into the p break), mcon, up to the
    #      met1 line over the p contacts, which starts on the m2 p contact 2|3 and ends on column 11 -
    ffcore.master_out(sk, X, xn=X[1] + 200, xp=X[2] + 200)

    # ---- ym: p contacts 1|2 and 3|b joined in li under the m2 p contact -------------------------
    for x in (X[1] + 200, X[3] + 200):
        sk.contact("pdiffc", x, PCC[0], x + 170, PCC[1]); sk.li(x, YM[0], x + 170, PCC[1] + 80)
    sk.li(X[1] + 200, YM[0], X[3] + 370, YM[1])

    # ---- SET_B: column 2 (low, mcon) on the met1 line to column 15 (high, mcon); pin strip --------
    p2 = sk.pad(X[2], LO, dx=80)                             # li.3 to the m2 n contact's li
    sk.via(*p2)
    sk.li(p2[0] - 80, LO[0], p2[2] + 80, LO[1])
    p15 = sk.pad(X[15], HI)
    sk.via(*p15)
    sk.m1(p2[0] - 30, MLINE_SB[0], p15[2] + 30, MLINE_SB[1])
    sk.m1(p15[0] - 30, MLINE_SB[0], p15[2] + 30, HI[1] + 60)
    sb_li = (p15[0], HI[0] - 80, X[17] + 160, HI[1] + 80)   # over column 16 towards the Q_N column
    sk.li(*sb_li)

    # ---- m1: contacts 5|6 along both diffusions to a column over 4|5, column 3 low -----------------
    ffcore.m1_escape(sk, X)

    # ---- clocks (as case_dffr; the slave's high CLK river is the CLK pin) --------------------------
    ffcore.clocks(sk, X)

    # ---- D: column 6 ------------------------------------------------------------------------------------
    p6 = sk.pad(X[6], DL)
    d_li = (p6[0] - 80, DL[0], p6[2] + 80, DL[1])
    sk.li(*d_li)

    # ---- s1: contacts 11|12 along both diffusions, over column 13, to column 14's two pads in the break -
    ffcore.s1_escape(sk, X, lo_dx=-210, hi_dx=-210, lo_pad_li=False)  # li.3 to the Q p contact's li

    # ---- Q: column 13 pad, Q wire over to the p contact 14|15, down to a low wire joining the n contact
    #      15|16 and column 17 ---------------------------------------------------------------------------
    p13 = sk.pad(X[13], QL, dx=20)                           # poly.2 to column 12's low pad
    xq = X[14] + 200
    sk.contact("pdiffc", xq, PCC[0], xq + 170, PCC[1])
    sk.li(xq, LO[0], xq + 170, PCC[1] + 80)
    q_li = (p13[0] - 80, QL[0], xq + 170, QL[1])
    sk.li(*q_li)
    xqn = X[15] + 200
    sk.contact("ndiffc", xqn, NCU[0], xqn + 170, NCU[1])
    sk.li(xqn, NCU[0] - 80, xqn + 170, LO[1])
    p17 = sk.pad(X[17], LO)
    sk.li(xq, LO[0], p17[2], LO[1])
    sk.li(p17[0], LO[0] - 80, p17[2], LO[1] + 80)

    # ---- ys: p contacts b|14 and 15|16 joined in met1 over the Q p contact -----------------------------
    for x in (X[14] - 220, X[15] + 200):
        sk.contact("pdiffc", x, PCM[0], x + 170, PCM[1]); sk.via(x, PCM[0], x + 170, PCM[1], ydir=False)
        sk.li(x - 80, PCM[0], x + 250, PCM[1])
    sk.m1(X[14] - 250, MLINE_T[0], X[15] + 400, MLINE_T[1])

    # ---- Q_N: contacts 17|e joined by an li column up the right edge (li.3 half space to the edge) -----
    xn = X[17] + 330
    sk.contact("ndiffc", xn, NCU[0], xn + 170, NCU[1]); sk.contact("pdiffc", xn, PCC[0], xn + 170, PCC[1])
    qn_li = (xn, NCU[0] - 80, W - 85, PCC[1] + 80)
    sk.li(*qn_li)

    interior = sk.interior()
    sig = "nsew signal"
    k_clk, k_q, k_sb = 12, 16, 20                            # tracks 5.75, 7.59, 9.43 um
    pins = [label("CLK", 1, sig + " input", track(k_clk) - LABEL_W[0], RHI[0], track(k_clk) + LABEL_W[1], RHI[1]),
            label("D", 2, sig + " input", *d_li),
            label("Q", 3, sig + " output", track(k_q) - LABEL_W[0], QL[0], track(k_q) + LABEL_W[1], QL[1]),
            label("Q", 3, sig + " output", p17[0], LO[0] - 80, p17[2], LO[1] + 80),
            label("Q_N", 4, sig + " output", qn_li[0], MID[0] - 85, qn_li[2], MID[1] + 145),
            label("RESET_B", 5, sig + " input", rb_li[0], rb_li[1], rb_li[2], RB_LABEL_TOP),
            label("SET_B", 6, sig + " input", track(k_sb) - LABEL_W[0], sb_li[1], track(k_sb) + LABEL_W[1], sb_li[3])]
    return compose(tpl, "case_dffsr", W, "logic", interior, pins)


if __name__ == "__main__":
    sys.exit(draw.main([case_dffsr], Path(__file__).resolve().parent, sys.argv[1:]))
