"""Dense test cell case_sdff (SPEC R2): a positive-edge scan D flip-flop, Q takes SCE ? SCD : D at
the rising edge of CLK, outputs Q and Q_N, static CMOS, drawn on hd272 as tightly as we could
(23 sites, 10.58 um). Circuit and device sizes: case_sdff.cdl (hand-written, 38 devices, all
W 0.42 L 0.15).

    PYTHONPATH=. python tests/cases/dense/draw_sdff.py          # write case_sdff.mag
    PYTHONPATH=. python tests/cases/dense/draw_sdff.py --check  # exit 1 if the file differs

Running it again reproduces the committed .mag byte for byte.

Circuit: two SCE inverters, SCE_N1 = SCE_N2 = !SCE, each driving one gate; the scan mux
M = !(SCE ? SCD : D), two clocked inverters sharing M (D on while SCE = 0: n gate SCE_N1, p gate
SCE; SCD on while SCE = 1: n gate SCE, p gate SCE_N2); master m1 = !M (clocked, CLK = 0),
m2 = !m1, m1 = !m2 (clocked, CLK = 1); slave s1 = !m1 (clocked, CLK = 1), Q = !s1, s1 = !Q
(clocked, CLK = 0); Q_N = !Q. The mux inverts once, so the slave reads m1. The CLK inverter has
two fingers so that CLK_N is an inner node and the clock sits in the middle (as in case_dffr).

Floor plan, one n row and one p row, left to right (| a diffusion contact, . two gates in series
sharing an uncontacted node, || a diffusion break in both rows; each row names its own gate nets):

    n  SCE_N1 | SCE | VGND | SCE_N1 . D | M | SCD . SCE    | VGND | SCE | SCE_N2 ||
    p  SCE_N1 | SCE | VPWR | SCE    . D | M | SCD . SCE_N2 | VPWR | SCE | SCE_N2 ||
       m2 | m1 | VGND | m2 . CLK   | m1 | M . CLK_N | VGND | CLK | CLK_N | CLK | VGND
       m2 | m1 | VPWR | m2 . CLK_N | m1 | M . CLK   | VPWR | CLK | CLK_N | CLK | VPWR
            CLK   . m1 | s1 | CLK_N . Q | VGND | s1 | Q || VGND | Q | Q_N
            CLK_N . m1 | s1 | CLK   . Q | VPWR | s1 | Q || VPWR | Q | Q_N

Columns 0-5 are the scan mux between its two SCE inverters (each inverter's output at a strip
end, SCE_N1 at the left edge, SCE_N2 at the first break), 6 the master inverter (its output m2
after the break), 7-10 the master's clocked inverters, 11-12 the CLK fingers around the CLK_N
contacts, 13-16 the slave's clocked inverters (columns 7-16 as case_dffr's 4-13), 17 the slave
inverter ending at Q before the second break, 18 the Q_N inverter at the right edge.

Wiring. Each SCE inverter feeds the select column beside it as the CLK fingers feed theirs:
column 0 gives column 1's p gate SCE by a poly bar under the p diffusion, column 5 gives column
4's n gate SCE by a poly bar over the n diffusion; SCE_N1 reaches column 1's low pad from the
left-edge column, SCE_N2 column 4's high pad from its column at the break. SCE itself runs from
column 0's high pad down to an li river at 1.185-1.355 and along it to column 5's low pad. M
joins its contacts 2|3 by a met1 strap (mcons on both) and runs in met1 over the n contacts to
column 9's pad. m2 leaves its column (drawn over the first break, li.3 clear of column 6's pad)
at the high level to column 7. m1 runs from its n contact 8|9 along the n diffusion to a column
over 7|8 and up to column 6's pad (1.00-1.17); an mcon there and one on its p contact 8|9 join a
met1 line over the p contacts, which drops to column 14. The clocks, s1 and column 17's two pads
run as in case_dffr (dorow.draw_ff draws them, and the drop to column 14, for both). Q joins its
contacts 17|b by an li column and reaches columns 16 and 18 by one li wire at 1.265-1.435,
passing between column 17's pads.

Pins (SPEC R2.5): each is an li1 shape named by labels as wide as the shape (or 0.375 um, 75
units, along a river), with a landing spot on an li1 x track (0.23 + k 0.46; an mcon square, its
met1 pad m1.2 clear of the cell's met1): SCE the river (0.69, 1.15, 2.07; two labels, one near
each inverter), D the li strip left of column 2's pad (1.15, 0.20 left of the M strap, so the
spot's pad keeps m1.2 with m1.5 either way round), SCD column 3's low li and its tab down to 0.70
(2.07), CLK the slave's high CLK river (6.67 on column 12's widened pad, 7.13), Q the Q wire (8.51,
8.97; labelled again low on the 0.17 um Q column), Q_N the 0.375 um li column at the right edge
(10.35, its label as wide as the column).

No straight free line across the n half: the n diffusion (to 0.655), Q's low landing spot
(0.60-0.77), SCD's landing spot on its tab (0.70-0.87, its met1 pad m1.2 above the M line), the
low poly contacts (0.845-1.015), column 6's contact (1.00-1.17) and column 13's (1.17-1.34, over
the nwell edge at 1.305) overlap in y.
"""
import sys
from itertools import accumulate
from pathlib import Path

from dorow import draw, draw_ff
from dorow.draw import Sketch, compose, label

from dorow.draw_ff import BAR, HI, LO, MLINE_T, NC, NCU, PC, PCC, TBAR

L = 150                              # gate length
ND = (235, 655)                      # n diffusion (W 0.42)
PD = (2065, 2485)                    # p diffusion (W 0.42)
POLY_BOT, POLY_TOP = 105, 2615       # gate end caps 0.13 past the diffusion (poly.8)
NCR = (295, 465)                     # n contact 0.04 from a diffusion end (licon.5c in y)
NCS = (445, 615)                     # n contact under an mcon (its met1 pad m1.2 above the VGND rail)
PCE = (2245, 2415)                   # p contact 0.04 from a diffusion end (licon.5c in y)
PCS = (2105, 2275)                   # p contact under an mcon (its met1 pad m1.2 below the VPWR rail)
MID = (1185, 1355)                   # SCE river (li.3 above the low pads' li, below the high pads')
ILV = (1000, 1170)                   # column 6's contact (m1)
QL = (1265, 1435)                    # Q wire, between column 17's two s1 pads
DL = (1265, 1435)                    # column 9's contact (M)
MLINE_B = (385, 525)                 # M met1 line over the n contacts (m1.2 above the VGND rail)
SCD_TAB = 700                        # bottom of SCD's li tab: its spot's met1 pad m1.2 above the M line
Q_SPOT = (600, 770)                  # Q's low label, so its landing spot straddles the n diffusion top

# gate pitches (nm): left edge to column 0, then column to column. 420 is the contacted minimum;
# 1|2 and 3|4 take 420 instead of 0.36 for poly.2 between a pad and the next column or bar (1|2 30
# more, so that D's spot keeps 0.20 from the M strap: m1.2 with m1.5 either way round), 5|6 and
# 17|18 are the breaks (contact, 0.04, difftap.3 0.27, 0.04, contact; 17|18 30 more for li.3 on
# both sides of the Q column), 7-17 as case_dffr's 4-14.
PITCH = [395, 420, 450, 420, 420, 420, 940, 420, 480, 580, 480, 500, 560, 460, 480, 480, 470, 480, 970]
RIGHT = 545                          # last gate to the diffusion end (Q_N contact, 0.04) and half difftap.3
SITE = 460
TRACK = (230, 460)                   # li1 x tracks: offset, pitch
LABEL_W = (185, 190)                 # a 0.375 um label (75 units) from 0.185 left of a track to 0.19 right
COLUMN_W = 375                       # Q_N's li column at the right edge (li.3 half space to the edge)


def columns():
    """Gate x (left edge) of columns 0..18, the diffusion end and the cell width, in nm."""
    xs = list(accumulate(PITCH))
    end = xs[-1] + RIGHT
    return xs, end - 135, -(-end // SITE) * SITE


def track(k):
    return TRACK[0] + k * TRACK[1]


def case_sdff(tpl):
    """Scan D flip-flop with Q and Q_N, 38 devices, 23 sites (see the module docstring).

    Columns (gate nets, n gate / p gate where they differ):
      0 SCE  1 SCE_N1/SCE  2 D  3 SCD  4 SCE/SCE_N2  5 SCE | 6 m1  7 m2  8 CLK/CLK_N  9 M
      10 CLK_N/CLK  11 CLK  12 CLK  13 CLK/CLK_N  14 m1  15 CLK_N/CLK  16 Q  17 s1 | 18 Q
    n: SCE_N1 |0| VGND |1| da |2| M |3| sa |4| VGND |5| SCE_N2 || m2 |6| VGND |7| nc |8| m1 |9| na
       |10| VGND |11| CLK_N |12| VGND |13| nd |14| s1 |15| nf |16| VGND |17| Q || VGND |18| Q_N
    p: SCE_N1 |0| VPWR |1| dp |2| M |3| sp |4| VPWR |5| SCE_N2 || m2 |6| VPWR |7| pc |8| m1 |9| pa
       |10| VPWR |11| CLK_N |12| VPWR |13| pd |14| s1 |15| pf |16| VPWR |17| Q || VPWR |18| Q_N
    """
    X, XE, W = columns()
    S1, A, D, SCD, B, S2, I = X[0:7]
    CORE = X[3:]                                             # case_dffr's column numbers (dorow.draw_ff)
    sk = Sketch(poly=(POLY_BOT, POLY_TOP), gate_l=L)

    # ---- poly columns ---------------------------------------------------------------------------------
    for i in (0, 2, 3, 5, 6, 7, 9, 11, 12, 14, 16, 17, 18):
        sk.col(X[i])
    # split columns: n part / p part
    sk.col(A, POLY_BOT, LO[1] + 80); sk.col(A, TBAR[0], POLY_TOP)
    sk.col(B, POLY_BOT, BAR[1]); sk.col(B, HI[0] - 80, POLY_TOP)
    sk.add("poly", S1, TBAR[0], A + L, TBAR[1])              # SCE to column 1's p gate
    sk.add("poly", B, BAR[0], S2 + L, BAR[1])                # SCE to column 4's n gate
    draw_ff.split_columns(sk, CORE)                           # 8, 10, 13, 15 and the CLK bars

    # ---- diffusion and gates: three strips, the breaks 0.27 wide (difftap.3) ----------------------------
    for x1, x2 in ((135, S2 + 410), (I - 260, X[17] + 410), (X[18] - 260, XE)):
        sk.add("ndiff", x1, ND[0], x2, ND[1])
        sk.add("pdiff", x1, PD[0], x2, PD[1])
    for x in X:
        sk.add("scnmos", x, ND[0], x + L, ND[1])
        sk.add("scpmos", x, PD[0], x + L, PD[1])

    # ---- supply contacts and straps ----------------------------------------------------------------------
    for x in (S1 + 200, B + 200, I + 200, X[11] - 220, X[12] + 200, X[17] - 220):
        sk.contact("ndiffc", x, NC[0], x + 170, NC[1]); sk.li(x, 85, x + 170, NC[1] + 80)
        sk.contact("pdiffc", x, PC[0], x + 170, PC[1]); sk.li(x, PC[0] - 80, x + 170, 2635)
    x = X[18] - 220                                          # after the second break
    sk.contact("ndiffc", x, NCR[0], x + 170, NCR[1]); sk.li(x, 85, x + 170, NCR[1] + 80)
    sk.contact("pdiffc", x, PCE[0], x + 170, PCE[1]); sk.li(x, PCE[0] - 80, x + 170, 2635)

    # ---- SCE_N1: left edge contacts joined by an li column, low stub to column 1's n gate ------------------
    sk.contact("ndiffc", 175, NCU[0], 345, NCU[1]); sk.contact("pdiffc", 175, PCC[0], 345, PCC[1])
    sk.li(175, NCU[0] - 80, 345, PCC[1] + 80)
    p1 = sk.pad(A, LO)
    sk.li(175, LO[0], p1[2] + 80, LO[1])

    # ---- SCE: column 0's high pad (li.3 right of the SCE_N1 column) down to the river, river to column
    #      5's low pad (li.3 left of the SCE_N2 column) ------------------------------------------------------
    p0 = sk.pad(S1, HI, dx=130)
    sk.li(p0[0], MID[0], p0[2], HI[1] + 80)
    p5 = sk.pad(S2, LO, dx=-130)
    sk.li(p5[0], LO[0] - 80, p5[2], MID[1])
    sk.li(p0[0], MID[0], p5[2], MID[1])

    # ---- D: column 2's high pad, the pin strip to its left (li.3 right of column 0's pad) -------------------
    p2 = sk.pad(D, HI)
    sk.li(p2[0], HI[0] - 80, p2[2], HI[1] + 80)
    d_li = (A + 40, HI[0], p2[2], HI[1])
    sk.li(*d_li)

    # ---- M: contacts 2|3 under mcons joined by a met1 strap, met1 line over the n contacts to column 9 ------
    xm = D + 200
    sk.contact("ndiffc", xm, NCS[0], xm + 170, NCS[1]); sk.via(xm, NCS[0], xm + 170, NCS[1])
    sk.li(xm - 80, NCS[0], xm + 250, NCS[1])
    sk.contact("pdiffc", xm, PCS[0], xm + 170, PCS[1]); sk.via(xm, PCS[0], xm + 170, PCS[1])
    sk.li(xm - 80, PCS[0], xm + 250, PCS[1])
    sk.m1(xm - 30, MLINE_B[0], xm + 200, PCS[1] + 60)
    p9 = sk.pad(X[9], DL)
    sk.via(*p9)
    sk.li(p9[0] - 80, DL[0], p9[2] + 80, DL[1])
    sk.m1(xm - 30, MLINE_B[0], p9[2] + 30, MLINE_B[1])
    sk.m1(p9[0] - 30, MLINE_B[0], p9[2] + 30, DL[1] + 60)

    # ---- SCD: column 3's low pad, li to the right (li.3 left of column 5's pad) with a tab down ---------------
    p3 = sk.pad(SCD, LO)
    sk.li(p3[0] - 80, LO[0], S2 - 310, LO[1])
    scd_tab = (S2 - 510, SCD_TAB, S2 - 310, LO[0])
    sk.li(*scd_tab)

    # ---- SCE_N2: contacts 5|b joined by an li column, high stub to column 4's p gate ---------------------------
    xn2 = S2 + 200
    sk.contact("ndiffc", xn2, NCU[0], xn2 + 170, NCU[1]); sk.contact("pdiffc", xn2, PCC[0], xn2 + 170, PCC[1])
    sk.li(xn2, NCU[0] - 80, xn2 + 170, PCC[1] + 80)
    p4 = sk.pad(B, HI)
    sk.li(p4[0] - 80, HI[0], xn2 + 170, HI[1])

    # ---- m2: contacts b|6 joined by an li column over the break (li.3 left of column 6's pad), high wire to
    #      column 7 --------------------------------------------------------------------------------------------
    x2 = I - 220
    sk.contact("ndiffc", x2, NCU[0], x2 + 170, NCU[1]); sk.contact("pdiffc", x2, PCC[0], x2 + 170, PCC[1])
    sk.li(x2 - 170, NCU[0] - 80, x2 + 170, NCU[1] + 80)
    sk.li(x2 - 170, PCC[0] - 80, x2 + 170, PCC[1] + 80)
    sk.li(x2 - 170, NCU[0] - 80, x2, PCC[1] + 80)
    p7 = sk.pad(X[7], HI)
    sk.li(x2 - 170, HI[0], p7[2], HI[1])
    sk.li(p7[0], HI[0] - 80, p7[2], HI[1] + 80)

    # ---- m1: n contact 8|9 along the n diffusion to a column over 7|8, up and over to column 6's pad; an mcon
    #      there and on the p contact 8|9 (no li arm: the CLK_N river passes) join the met1 line over the p
    #      contacts, which drops to column 14 ------------------------------------------------------------------
    xm1 = X[8] + 200
    sk.contact("ndiffc", xm1, NC[0], xm1 + 170, NC[1])
    sk.li(X[7] + 120, NC[0], xm1 + 250, NC[1])
    sk.li(X[7] + 120, NC[0], X[7] + 290, ILV[1])
    p6 = sk.pad(I, ILV)
    sk.via(*p6)
    sk.li(p6[0], ILV[0] - 80, p6[2], ILV[1] + 80)
    sk.li(p6[0], ILV[0], X[7] + 290, ILV[1])
    sk.contact("pdiffc", xm1, PCS[0], xm1 + 170, PCS[1]); sk.via(xm1, PCS[0], xm1 + 170, PCS[1])
    sk.li(xm1 - 80, PCS[0], xm1 + 250, PCS[1])
    sk.m1(p6[0] - 30, ILV[0] - 60, p6[2] + 30, MLINE_T[1])
    draw_ff.slave_in(sk, CORE, x1=p6[0] - 30)

    # ---- clocks (as case_dffr; column 12's pad widened over the CLK pin's track, the slave's high CLK river
    #      the CLK pin) --------------------------------------------------------------------------------------
    clk_li = draw_ff.clocks(sk, CORE, clk_pad_right=track(14) + 85)

    # ---- s1: contacts 14|15 along both diffusions, over column 16, to column 17's two pads (as case_dffr) ----
    _, p17h = draw_ff.s1_escape(sk, CORE, lo_dx=-20, hi_dx=0, lo_pad_li=True)

    # ---- Q: contacts 17|b joined by an li column (li.3 right of column 17's pads and left of the VGND strap
    #      after the break), one wire from column 16 to column 18 (li.3 left of the Q_N column) ------------------
    xq = X[17] + 200
    xqc = p17h[2] + 250
    sk.contact("ndiffc", xq, NCU[0], xq + 170, NCU[1]); sk.contact("pdiffc", xq, PCC[0], xq + 170, PCC[1])
    q_col = (xqc, NCU[0] - 80, xqc + 170, PCC[1] + 80)
    sk.li(xq, NCU[0] - 80, q_col[2], NCU[1] + 80)
    sk.li(xq, PCC[0] - 80, q_col[2], PCC[1] + 80)
    sk.li(*q_col)
    p16 = sk.pad(X[16], QL)
    p18 = sk.pad(X[18], QL, dx=-130)
    sk.li(p18[0], QL[0] - 80, p18[2], QL[1] + 80)
    sk.li(p16[0] - 80, QL[0], p18[2], QL[1])

    # ---- Q_N: contacts 18|e and an li column at the right edge (li.3 half space to the edge) ------------------
    xn = X[18] + 200
    sk.contact("ndiffc", xn, NCU[0], xn + 170, NCU[1]); sk.contact("pdiffc", xn, PCC[0], xn + 170, PCC[1])
    sk.li(xn, NCU[0] - 80, W - 85, NCU[1] + 80)
    sk.li(xn, PCC[0] - 80, W - 85, PCC[1] + 80)
    qn_col = (W - 85 - COLUMN_W, NCU[0] - 80, W - 85, PCC[1] + 80)
    sk.li(*qn_col)

    interior = sk.interior()
    sig = "nsew signal"
    pins = [label("CLK", 1, sig + " input", clk_li[0], clk_li[1], clk_li[0] + 375, clk_li[3]),
            label("D", 2, sig + " input", *d_li),
            label("Q", 3, sig + " output", q_col[0], Q_SPOT[0], q_col[2], Q_SPOT[1]),
            label("Q", 3, sig + " output", track(18) - LABEL_W[0], QL[0], track(18) + LABEL_W[1], QL[1]),
            label("Q_N", 4, sig + " output", qn_col[0], MID[0], qn_col[2], MID[1]),
            label("SCD", 5, sig + " input", scd_tab[0], scd_tab[1], scd_tab[2], scd_tab[1] + 170),
            label("SCE", 6, sig + " input", track(1) - 175, MID[0], track(1) + 200, MID[1]),
            label("SCE", 6, sig + " input", track(4) - LABEL_W[0], MID[0], track(4) + LABEL_W[1], MID[1])]
    return compose(tpl, "case_sdff", W, "logic", interior, pins)


if __name__ == "__main__":
    sys.exit(draw.main([case_sdff], Path(__file__).resolve().parent, sys.argv[1:]))
