"""Dense test cell case_fa (SPEC R2): a one-bit full adder, static CMOS (the 28-transistor mirror
adder), drawn on hd272 as tightly as we could (16 sites, 7.36 um).
Circuit and device sizes: case_fa.cdl (hand-written, 28 devices, all W 0.42 L 0.15).

    PYTHONPATH=. python tests/cases/dense/draw_fa.py          # write case_fa.mag
    PYTHONPATH=. python tests/cases/dense/draw_fa.py --check  # exit 1 if the file differs

Running it again reproduces the committed .mag byte for byte.

Circuit: carry stage con = !MAJ(A, B, CIN) (n: A.B in series, CIN in series with A || B; the p
network is the same graph), COUT = !con; sum stage sn = !SUM (n: con in series with A || B || CIN,
and A.B.CIN in series; the p network again the same graph), SUM = !sn. The n and p networks are
mirror images, so every gate column carries one net on both halves.

Floor plan, one n row and one p row, 14 gate columns, left to right (nodes, [gate nets], .
an uncontacted series node, || the one diffusion break; the p row is the same graph with VPWR
for VGND):

    n  COUT [con] VGND [A] . [B] con [CIN] x2 [A] VGND [B] x2 || VGND [CIN] z3 [A] VGND [B] z3
       [con] sn [B] . [A] . [CIN] VGND [sn] SUM

Column 1 is the COUT inverter, 2-6 the carry stage, 7-13 the sum stage, 14 the SUM inverter.
x2 (contacts 4|5 and 6||) and z3 (7|8 and 9|10) join their two contacts over the VGND contact
between them by li1 straps just above the n diffusion (0.615-0.785); their p mirrors by met1
straps along the p contacts (0.135-0.305).

Inputs run on three li1 wires across the gap, each touching only its own poly contacts:
A at 0.955 (columns 2, 5, 8), CIN at 1.295 (4, 7, 13), B at 1.635 (3, 6, 9, 11). Adjacent poly
pads keep poly.2 only when their contacts sit 0.68 apart (0.955 / 1.635), so the CIN columns have
0.48 um pitches on both sides. The sum stage's con gate (column 10) has A, B and CIN on both
sides whatever the order: A crosses it in met1 (a jumper at 1.325-1.465 from column 8 to column
12, both contacted at 0.955), and column 10 takes its contact at 0.955 between them.

con: its n contact (3|4) climbs in li1 to an mcon at 0.615-0.785 over the uncontacted node
between columns 2 and 3 (straddling the n diffusion top); a met1 spine there joins its p contact
(3|4, li1 to an mcon over the same node), a met1 line along the n contacts (0.385-0.615) runs
to column 10 and climbs to its contact, and a met1 branch at 1.605-1.835 feeds column 1's contact.
sn: from its contacts (10|11) in li1 along both diffusions over the series nodes, under the A/B/CIN
wires on the n side (0.615-0.785) and over them on the p side (1.935-2.105), into a li1 riser over
column 14 that holds its contact at 1.635.

Pins (SPEC R2.5; label rectangles as wide as the li1 they name, landing spots on the li1 x
tracks 0.23 + k 0.46): COUT is an li1 column at the left edge, 0.375 um wide from its n contact
to 1.385, one label over that whole width (0.375, odd in 5 nm units) at 0.785-0.955, spot on
track 0.23;
SUM is an li1 column at the right edge (0.23 wide) with two labels over its width, at 1.125-1.295
and 1.80-1.97, spot on track 7.13; A, B, CIN are labelled over the full height of their wires,
0.23 long, centred on tracks 2.53, 2.99, 2.07 (their spots). Fixed-height shapes staircase across
the n half: n diffusion to 0.655, con's mcon 0.615-0.785, the COUT label and its spot
0.785-0.955, the A and con contacts and mcons 0.955-1.125, the first SUM label and its spot
1.125-1.295, the CIN contacts 1.295-1.465: no straight horizontal line crosses the n half free of
them.
"""
import sys
from itertools import accumulate
from pathlib import Path

from dorow import draw
from dorow.draw import Sketch, compose, label

L = 150                              # gate length (W 0.42 everywhere: ND, PD)
ND = (235, 655)                      # n diffusion
PD = (2065, 2485)                    # p diffusion
POLY_BOT, POLY_TOP = 105, 2615       # gate end caps 0.13 past the diffusion (poly.8)
NC = (275, 445)                      # n contact, li1 down to the VGND rail
NCU = (355, 525)                     # n contact whose li1 rises (li.3 above the li1 rail)
NCE = (295, 465)                     # n contact at a diffusion end (licon.5c 0.06 in y)
PC = (2275, 2445)                    # p contact, li1 up to the VPWR rail
PCM = (2135, 2305)                   # p contact under an mcon (m1.2 0.14 below the VPWR rail)
PCE = (2245, 2415)                   # p contact at a diffusion end (licon.5c 0.06 in y)
LA = (955, 1125)                     # A wire and its contacts (licon.14 0.19 above the n diffusion)
LC = (1295, 1465)                    # CIN wire (li.3 0.17 above LA)
LB = (1635, 1805)                    # B wire (licon.9 + psdm.5a 0.235 below the p diffusion)
NLOW = (615, 785)                    # li1 along the n diffusion top (x2, z3 straps, sn)
PHIGH = (1935, 2105)                 # li1 along the p diffusion bottom (sn)
CON_V = (615, 785)                   # con mcon over the uncontacted node of columns 2|3
M1_LINE = (385, 615)                 # con met1 along the n contacts (m1.2 above the VGND rail)
M1_BRANCH = (1605, 1835)             # con met1 branch to column 1 (mcon at LB, m1.4/m1.5)
JUMP = (1325, 1465)                  # A met1 jumper (m1.2 above column 10's mcon pad)

# gate pitches (nm): left edge to column 1, then column to column. 420 where the two poly pads
# sit 0.68 apart (LA / LB), 480 beside a CIN column (pads at adjacent levels keep poly.2 side by
# side), 940 across the break (contact, 0.04, difftap.3 0.27, 0.04, contact).
PITCH = [435, 420, 420, 480, 480, 420, 940, 480, 420, 420, 420, 420, 480, 480]
SITES = 16
SITE = 460
COUT_TRACK, SUM_TRACK = 230, 7130    # li1 x tracks of the output spots
A_TRACK, B_TRACK, CIN_TRACK = 2530, 2990, 2070


def columns():
    """Gate x (left edge) of columns 1..14, in nm."""
    return [None, *accumulate(PITCH)]


def case_fa(tpl):
    """Full adder, 28 devices, 16 sites (see the module docstring).

    Columns (gate nets; the same net on the n and the p gate):
      1 con | 2 A  3 B  4 CIN  5 A  6 B || 7 CIN  8 A  9 B  10 con  11 B  12 A  13 CIN | 14 sn
    n: COUT |1| VGND |2| nx1 |3| con |4| x2 |5| VGND |6| x2 || VGND |7| z3 |8| VGND |9| z3 |10| sn
       |11| z2 |12| z1 |13| VGND |14| SUM
    p: the same graph, VPWR for VGND (py1, y2, w3, w2, w1).
    """
    X = columns()
    W = SITES * SITE
    sk = Sketch(poly=(POLY_BOT, POLY_TOP), gate_l=L)

    def gate_contact(i, lev, mcon=False):
        """Poly contact centred on column i at level lev (pad: licon.8 0.05 in x, licon.8a 0.08 in
        y); an mcon stacked on it when asked (its met1 drawn apart). Returns its x1, x2."""
        p = sk.pad(X[i], lev)
        if mcon:
            sk.via(*p, pad=False)
        return p[0], p[2]

    def pos(i):
        """x1 of the diffusion contact between columns i and i + 1 (0.05 from both gates)."""
        return X[i] + 200

    # ---- poly columns, diffusion, gates ----------------------------------------------------------
    for i in range(1, 15):
        sk.col(X[i])
    brk = (X[6] + 410, X[6] + 680)                        # the diffusion break (difftap.3)
    for lay, (y1, y2) in (("ndiff", ND), ("pdiff", PD)):
        sk.add(lay, 135, y1, brk[0], y2)
        sk.add(lay, brk[1], y1, W - 135, y2)
    for i in range(1, 15):
        sk.add("scnmos", X[i], ND[0], X[i] + L, ND[1])
        sk.add("scpmos", X[i], PD[0], X[i] + L, PD[1])

    # ---- supply contacts --------------------------------------------------------------------------
    x = pos(1)                                            # pos 1: y-ext li1 (nothing passes over)
    sk.contact("ndiffc", x, NC[0], x + 170, NC[1]); sk.li(x, 85, x + 170, NC[1] + 80)
    sk.contact("pdiffc", x, PC[0], x + 170, PC[1]); sk.li(x, PC[0] - 80, x + 170, 2635)
    for i in (5, 8):                                      # under the x2 / z3 straps: li1 x-ext
        x = pos(i)
        sk.contact("ndiffc", x, NC[0], x + 170, NC[1])
        sk.li(x - 80, NC[0], x + 250, NC[1]); sk.li(x, 85, x + 170, NC[0])
        sk.contact("pdiffc", x, PC[0], x + 170, PC[1]); sk.li(x, PC[0] - 80, x + 170, 2635)
    x = X[6] + 720                                        # sum strip start, 0.04 from its end
    sk.contact("ndiffc", x, NCE[0], x + 170, NCE[1]); sk.li(x, 85, x + 170, NCE[1] + 80)
    sk.contact("pdiffc", x, PCE[0], x + 170, PCE[1]); sk.li(x, PCE[0] - 80, x + 170, 2635)
    x = pos(13)                                           # under sn on both halves: li1 x-ext
    sk.contact("ndiffc", x, NC[0], x + 170, NC[1])
    sk.li(x - 80, NC[0], x + 250, NC[1]); sk.li(x, 85, x + 170, NC[0])
    sk.contact("pdiffc", x, PC[0], x + 170, PC[1])
    sk.li(x - 80, PC[0], x + 250, PC[1]); sk.li(x, PC[1], x + 170, 2635)

    # ---- x2, y2 / z3, w3: li1 straps on the n row, met1 straps on the p row ----------------------
    for a, b in ((4, 6), (7, 9)):
        for i in (a, b):
            x = pos(i)
            sk.contact("ndiffc", x, NCU[0], x + 170, NCU[1]); sk.li(x, NCU[0] - 80, x + 170, NLOW[1])
            sk.contact("pdiffc", x, PCM[0], x + 170, PCM[1]); sk.via(x, PCM[0], x + 170, PCM[1], pad=False)
            sk.li(x, PCM[0] - 80, x + 170, PCM[1] + 80)
        sk.li(pos(a), NLOW[0], pos(b) + 170, NLOW[1])
        sk.m1(pos(a) - 60, PCM[0] - 30, pos(b) + 230, PCM[1] + 30)

    # ---- con: n and p contacts (3|4) to mcons over pos 2, met1 spine, line, branch --------------
    xv = pos(2)
    sk.contact("ndiffc", pos(3), NCU[0], pos(3) + 170, NCU[1]); sk.li(pos(3), NCU[0] - 80, pos(3) + 170, NCU[1] + 80)
    sk.li(xv, NCU[0], pos(3) + 170, NCU[1]); sk.li(xv, NCU[0], xv + 170, CON_V[1])
    sk.via(xv, CON_V[0], xv + 170, CON_V[1], pad=False)
    sk.contact("pdiffc", pos(3), PCM[0], pos(3) + 170, PCM[1]); sk.li(xv, PCM[0], pos(3) + 250, PCM[1])
    sk.via(xv, PCM[0], xv + 170, PCM[1], pad=False)
    sk.m1(xv - 30, M1_LINE[0], xv + 200, PCM[0] - 30)                  # spine
    sk.m1(xv - 60, PCM[0] - 30, xv + 230, PCM[1] + 30)                 # its top pad
    sk.m1(xv - 30, M1_LINE[0], X[10] + 190, M1_LINE[1])                # line along the n contacts
    sk.m1(X[10] - 40, M1_LINE[0], X[10] + 190, LA[1] + 60)             # up to column 10's contact
    c1 = gate_contact(1, LB, mcon=True)                                # column 1 (COUT inverter)
    sk.li(c1[0], LB[0] - 80, c1[1], LB[1] + 80)
    sk.m1(c1[0] - 60, M1_BRANCH[0], xv + 200, M1_BRANCH[1])
    c10 = gate_contact(10, LA, mcon=True)
    sk.li(c10[0] - 80, LA[0], c10[1] + 80, LA[1])

    # ---- inputs: A (LA, met1 jumper 8 -> 12), CIN (LC), B (LB) ---------------------------------------
    for i in (2, 5):
        gate_contact(i, LA)
    gate_contact(8, LA, mcon=True)
    sk.li(X[2] - 90, LA[0], X[8] + 240, LA[1])
    c12 = gate_contact(12, LA, mcon=True)
    sk.li(c12[0] - 80, LA[0], c12[1] + 80, LA[1])
    for i in (8, 12):
        sk.m1(X[i] - 40, LA[0] - 60, X[i] + 190, JUMP[1])
    sk.m1(X[8] - 40, JUMP[0], X[12] + 190, JUMP[1])
    for i in (4, 7, 13):
        gate_contact(i, LC)
    sk.li(X[4] - 90, LC[0], X[13] + 240, LC[1])
    for i in (3, 6, 9, 11):
        gate_contact(i, LB)
    sk.li(X[3] - 90, LB[0], X[11] + 240, LB[1])

    # ---- sn: contacts (10|11) along both diffusions to the riser over column 14 ---------------------
    x = pos(10)
    sk.contact("ndiffc", x, NCU[0], x + 170, NCU[1]); sk.li(x, NCU[0] - 80, x + 170, NCU[1] + 80)
    sk.li(x, NCU[0], pos(11) + 170, NCU[1]); sk.li(pos(11), NCU[0], pos(11) + 170, NLOW[1])
    sk.contact("pdiffc", x, PCM[0], x + 170, PCM[1])
    xd = X[11] + 350                                      # p-side descent (li.3 from B's last pad)
    sk.li(x - 80, PCM[0], xd + 170, PCM[1]); sk.li(xd, PHIGH[0], xd + 170, PCM[1])
    c14 = gate_contact(14, LB)
    sk.li(pos(11), NLOW[0], c14[1], NLOW[1])
    sk.li(xd, PHIGH[0], c14[1], PHIGH[1])
    sk.li(c14[0], NLOW[0], c14[1], PHIGH[1])

    # ---- outputs: COUT column at the left edge, SUM column at the right edge ------------------------
    sk.contact("ndiffc", 175, NCE[0], 345, NCE[1]); sk.li(95, NCE[0], 425, NCE[1])
    sk.contact("pdiffc", 175, PCE[0], 345, PCE[1]); sk.li(95, PCE[0], 425, PCE[1])
    sk.li(85, NCE[0], 255, PCE[1])
    sk.li(85, NCE[0], 460, 1385)                          # COUT, 0.375 wide up to 1.385
    xs = X[14] + 260                                      # SUM contacts, 0.06 from the diffusion end
    sk.contact("ndiffc", xs, NC[0], xs + 170, NC[1]); sk.li(xs - 80, NC[0], xs + 250, NC[1])
    sk.contact("pdiffc", xs, PC[0], xs + 170, PC[1]); sk.li(xs - 80, PC[0], xs + 250, PC[1])
    sum_col = (c14[1] + 170, W - 85)                      # li.3 from sn's riser, half li.3 from the edge
    sk.li(sum_col[0], NC[0], sum_col[1], PC[1])

    interior = sk.interior()
    pins = [label("A", 1, "nsew signal input", A_TRACK - 115, LA[0], A_TRACK + 115, LA[1]),
            label("B", 2, "nsew signal input", B_TRACK - 115, LB[0], B_TRACK + 115, LB[1]),
            label("CIN", 3, "nsew signal input", CIN_TRACK - 115, LC[0], CIN_TRACK + 115, LC[1]),
            label("COUT", 4, "nsew signal output", 85, 785, 460, 955),
            label("SUM", 5, "nsew signal output", sum_col[0], 1125, sum_col[1], 1295),
            label("SUM", 5, "nsew signal output", sum_col[0], 1800, sum_col[1], 1970)]
    cell = compose(tpl, "case_fa", W, "logic", interior, pins)
    ports = len({lb.text for lb in pins})                 # the power ports follow the five signal ports
    for n, lb in enumerate(cell.labels[len(pins):], start=ports + 1):
        lb.port = n
    return cell


if __name__ == "__main__":
    sys.exit(draw.main([case_fa], Path(__file__).resolve().parent, sys.argv[1:]))
