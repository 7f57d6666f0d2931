"""Dense test cell case_dffr (SPEC R2): a positive-edge D flip-flop with asynchronous active-low
reset, static CMOS, drawn on hd272 as tightly as we could (18 sites, 8.28 um).
Circuit and device sizes: case_dffr.cdl (hand-written, 30 devices, all W 0.42 L 0.15).

    PYTHONPATH=. python tests/cases/dense/draw_dffr.py          # write case_dffr.mag
    PYTHONPATH=. python tests/cases/dense/draw_dffr.py --check  # exit 1 if the file differs

Running it again reproduces the committed .mag byte for byte.

Circuit: R = !RESET_B; master m1 = !D (clocked, CLK = 0), m2 = NOR(m1, R), m1 = !m2 (clocked,
CLK = 1); slave s1 = !m2 (clocked, CLK = 1), Q = NOR(s1, R), s1 = !Q (clocked, CLK = 0). R = 1
forces m2 = 0 and Q = 0 in either clock phase, and both NORs hold their 0 when R falls. The CLK
inverter has two fingers so that CLK_N is an inner node and the clock sits in the middle.

Floor plan, one n row and one p row, left to right (| a diffusion contact, . two gates in series
sharing an uncontacted node, || the one diffusion break, in the p row only; gate nets n/p):

    n  R | RB | VGND | R | m2 | m1 | VGND          | m2 . CLK   | m1 | D . CLK_N/CLK | VGND
    p  R | RB | VPWR | R .    m1 | m2 || VPWR     | m2 . CLK_N | m1 | D .           | VPWR
       CLK | CLK_N | CLK | VGND | CLK/CLK_N . m2 | s1 | CLK_N/CLK . Q | VGND | s1 | Q . R | VGND
       CLK | CLK_N | CLK | VPWR |           . m2 | s1 |           . Q | VPWR | s1 .     R | Q

Columns 1-3 are the reset inverter and the master NOR (its p pull-up m2 - m1 - R - VPWR ends at
m2, hence the p break), 4-7 the master's clocked inverters, 8-9 the CLK fingers around the CLK_N
contacts, 10-13 the slave's clocked inverters, 14-15 the slave NOR ending at Q on the right edge.
The master/slave core (m1, m2's wiring to the slave, the clocks and s1, columns 3-14) is drawn by
dorow/draw_ff.py, which case_dffsr, case_sdff and dorow_dffsr_1 share.

Clocks: the CLK fingers feed column 7's p gate by a poly bar under the p diffusion and column
10's n gate by a poly bar over the n diffusion; column 7's n gate and column 10's p gate take
CLK_N by short li stubs from the CLK_N column between the fingers. Columns 5 and 12, the far
clock columns, sit on li rivers: master CLK low (from a contact on finger 8) and CLK_N high
(from the CLK_N column), slave CLK_N low and CLK high (from a contact on finger 9). The latch
nodes m1 and s1 run along both diffusions in li, over the uncontacted series nodes, to just
outside the rivers: m1 joins its n and p contacts in an li column over column 4 and reaches
column 3 (low contact), s1 rises and falls to column 14's two contacts (low and high), so the
s1 poly joins its n and p halves. m2 leaves its n contact (2|3) in li to column 4's contact,
offset into the p break; an mcon there, the mcon on m2's p contact (3|b) and column 11's
contact share a met1 line over the p contacts. R joins its edge contacts by met1 and runs in
met1 over the n contacts to column 15; its li reaches column 2's high contact. Q rises from
14|15 to its wire between column 14's contacts, to column 13 on the left and up the right edge
to its p contact on the right.

Pins on the li1 x tracks (0.23 + k 0.46): RESET_B 0.69 (y 1.10), D 3.45 (1.35), CLK 3.91 (0.81,
on a tab under the master's CLK river), Q 7.13 (1.35). The R mcon at the left edge (0.60-0.77)
straddles the n diffusion top and the pins and poly contacts are staggered (CLK 0.725-0.895,
contacts 0.845-1.015, RESET_B 1.015-1.185, 1.17-1.375 contacts), so no straight horizontal line
crosses the n half free of fixed-height shapes.
"""
import sys
from itertools import accumulate
from pathlib import Path

from dorow import draw, draw_ff
from dorow.draw import Sketch, compose, pin

from dorow.draw_ff import HI, LO, NC, NCU, PC, RLO

L = 150                              # gate length
ND = (235, 655)                      # n diffusion (W 0.42)
PD = (2065, 2485)                    # p diffusion (W 0.42)
POLY_BOT, POLY_TOP = 105, 2615       # gate end caps 0.13 past the diffusion
PCR = (2135, 2305)                   # R p contact at the edge, under an mcon (licon.5c in y)
RBL = (1015, 1185)                   # RESET_B contact and pin (between LO and MID)
QL = (1265, 1435)                    # Q wire between column 14's two s1 contacts
DL = (1265, 1435)                    # D contact and pin
NCR = (295, 465)                     # n contact at the right edge (licon.5c in y)
PCE = (2245, 2415)                   # p contact 0.04 from a diffusion end (licon.5c in y)
MLINE_R = (400, 540)                 # R met1 line over the n contacts (m1.2 above the VGND rail)
RV = (600, 770)                      # R mcon at the left edge (straddles the n diffusion top)

# gate pitches (nm): left edge to column 1, then column to column (see case_dffr()). Each is the
# least the poly contacts, their li and the diffusion contacts between the columns allow, except
# 5|6 (0.11 more, so that a li1 x track falls on D's contact for its pin).
PITCH = [395, 420, 490, 940, 470, 580, 480, 500, 560, 460, 480, 480, 470, 480, 530]
CLK_PIN = (3910, 810)                # pin centres (li1 x tracks)
D_PIN = (3450, 1350)
Q_PIN = (7130, 1350)
RB_PIN = (690, 1100)
RIGHT = 545                          # last gate to the cell edge (contact, 0.04, diffusion end, half space)
SITE = 460


def columns():
    """Gate x (left edge) of columns 1..15 and the cell width, in nm."""
    xs = [None, *accumulate(PITCH)]
    width = -(-(xs[-1] + RIGHT) // SITE) * SITE        # whole sites
    return xs, width


def case_dffr(tpl):
    """D flip-flop with reset, 30 devices, 18 sites (see the module docstring).

    Columns (gate nets, n gate / p gate where they differ):
      1 RESET_B  2 R  3 m1 | 4 m2  5 CLK/CLK_N  6 D  7 CLK_N/CLK  8 CLK  9 CLK  10 CLK/CLK_N
      11 m2  12 CLK_N/CLK  13 Q  14 s1  15 R
    n: R |1| VGND |2| m2 |3| VGND |4| nc |5| m1 |6| na |7| VGND |8| CLK_N |9| VGND |10| nd |11| s1
       |12| nf |13| VGND |14| Q |15| VGND
    p: R |1| VPWR |2| pm |3| m2 || VPWR |4| pc |5| m1 |6| pa |7| VPWR |8| CLK_N |9| VPWR |10| pd
       |11| s1 |12| pf |13| VPWR |14| ps |15| Q
    """
    X, W = columns()
    sk = Sketch(poly=(POLY_BOT, POLY_TOP), gate_l=L)

    # ---- poly columns ---------------------------------------------------------------------
    for i in (1, 2, 3, 4, 6, 8, 9, 11, 13, 14, 15):
        sk.col(X[i])
    draw_ff.split_columns(sk, X)                              # 5, 7, 10, 12 and the CLK bars

    # ---- diffusion and gates --------------------------------------------------------------------
    xb = X[3] + 410                                         # end of the first p strip
    sk.add("ndiff", 135, ND[0], W - 135, ND[1])
    sk.add("pdiff", 135, PD[0], xb, PD[1])
    sk.add("pdiff", xb + 270, PD[0], W - 135, PD[1])
    for i in range(1, 16):
        sk.add("scnmos", X[i], ND[0], X[i] + L, ND[1])
        sk.add("scpmos", X[i], PD[0], X[i] + L, PD[1])

    # ---- supply contacts and straps -------------------------------------------------------------
    vg = [X[1] + 200, X[4] - 220, X[8] - 220, X[9] + 200, X[14] - 220]
    vp = [X[1] + 200, X[8] - 220, X[9] + 200, X[14] - 220]
    for x in vg:
        sk.contact("ndiffc", x, NC[0], x + 170, NC[1]); sk.li(x, 85, x + 170, NC[1] + 80)
    for x in vp:
        sk.contact("pdiffc", x, PC[0], x + 170, PC[1]); sk.li(x, PC[0] - 80, x + 170, 2635)
    x = X[15] + 200                                         # right edge VGND, 0.04 from the diffusion end
    sk.contact("ndiffc", x, NCR[0], x + 170, NCR[1]); sk.li(x, 85, x + 170, NCR[1] + 80)
    x = X[4] - 220                                          # VPWR after the p break
    sk.contact("pdiffc", x, PCE[0], x + 170, PCE[1]); sk.li(x, PCE[0] - 80, x + 170, 2635)

    # ---- R: left edge contacts joined in met1, column 2, met1 line to column 15 -----------------
    sk.contact("ndiffc", 175, NCU[0], 345, NCU[1]); sk.via(175, RV[0], 345, RV[1])
    sk.li(175, NCU[0] - 80, 345, RV[1])
    sk.contact("pdiffc", 175, PCR[0], 345, PCR[1]); sk.via(175, PCR[0], 345, PCR[1], ydir=False)
    sk.m1(145, RV[0], 375, PCR[1])
    p2 = sk.pad(X[2], HI)
    sk.li(175, HI[0], 345, PCR[1] + 80)
    sk.li(175, HI[0], p2[2], HI[1])
    sk.li(p2[0], HI[0] - 80, p2[2], HI[1] + 80)
    p15 = sk.pad(X[15], LO, dx=130)
    sk.via(*p15)
    sk.li(p15[0], LO[0] - 80, p15[2], LO[1] + 80)
    sk.m1(145, MLINE_R[0], p15[2] + 30, MLINE_R[1])
    sk.m1(p15[0] - 30, MLINE_R[0], p15[2] + 30, LO[1] + 60)

    # ---- RB: column 1 pad, pin ----------------------------------------------------------------------
    p1 = sk.pad(X[1], RBL)
    sk.li(p1[0] - 80, RBL[0], RB_PIN[0] + 85, RBL[1])

    # ---- m2: n contact 2|3 in li to column 4 (offset left); p contact 3|b and column 11 in met1 ----
    draw_ff.master_out(sk, X, xn=X[2] + 200, xp=X[3] + 200)

    # ---- m1: contacts 5|6 escape left along both diffusions, vertical over column 4, column 3 -------
    draw_ff.m1_escape(sk, X)

    # ---- clocks, and the CLK pin's tab under the master's low CLK river -----------------------------
    draw_ff.clocks(sk, X)
    sk.li(CLK_PIN[0] - 85, CLK_PIN[1] - 85, CLK_PIN[0] + 85, RLO[0] + 20)

    # ---- D: column 6 ------------------------------------------------------------------------------------
    p6 = sk.pad(X[6], DL)
    sk.li(p6[0] - 80, DL[0], p6[2] + 80, DL[1])

    # ---- s1: contacts 11|12 escape right along both diffusions to column 14, split in two pads ------
    draw_ff.s1_escape(sk, X, lo_dx=-20, hi_dx=0, lo_pad_li=True)

    # ---- Q: n contact 14|15 up to QL, left to column 13, right over column 15 and up the edge to the
    #      p contact --------------------------------------------------------------------------------
    xq = X[15] - 220
    sk.contact("ndiffc", xq, NCU[0], xq + 170, NCU[1])
    sk.li(xq, NCU[0] - 80, xq + 170, QL[1])
    sk.contact("pdiffc", X[15] + 200, PCE[0], X[15] + 370, PCE[1])
    sk.li(X[15] + 200, QL[0], X[15] + 370, PCE[1])
    sk.li(X[15] + 120, PCE[0], X[15] + 450, PCE[1])
    p13 = sk.pad(X[13], QL)
    sk.li(p13[0] - 80, QL[0], X[15] + 370, QL[1])

    interior = sk.interior()
    half = 85
    pins = [pin("CLK", 1, "nsew signal input", *CLK_PIN, half),
            pin("D", 2, "nsew signal input", *D_PIN, half),
            pin("Q", 3, "nsew signal output", *Q_PIN, half),
            pin("RESET_B", 4, "nsew signal input", *RB_PIN, half)]
    return compose(tpl, "case_dffr", W, "logic", interior, pins)


if __name__ == "__main__":
    sys.exit(draw.main([case_dffr], Path(__file__).resolve().parent, sys.argv[1:]))
