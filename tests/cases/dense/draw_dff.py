"""Dense test cell case_dff (SPEC R2): a positive-edge master-slave D flip-flop, static CMOS,
drawn as tightly as we could on hd272 (14 sites, 6.44 um). Hand CDL: case_dff.cdl (same folder).

    PYTHONPATH=. python tests/cases/dense/draw_dff.py          # write case_dff.mag
    PYTHONPATH=. python tests/cases/dense/draw_dff.py --check  # exit 1 if the file differs

Circuit (22 devices, all W 0.42 L 0.15, clocked inverters, no dynamic node): CLK -> CLK_N;
master: D -> m1 clocked inverter on while CLK = 0, m1 -> m2 inverter, m2 -> m1 clocked
feedback on while CLK = 1; slave: m2 -> s1 clocked inverter on while CLK = 1, s1 -> Q
inverter, Q -> s1 clocked feedback on while CLK = 0. Q takes D at each rising CLK edge.

Floor plan, one n row and one p row, left to right (| a diffusion contact, . two gates in
series sharing an uncontacted node, || the one diffusion break, P a supply contact):

    m2 | m1 | P | D . A_M | m1 | m2 . B_M | P | CLK | CLK_N || P | B_S . m2 | s1 | A_S . Q | P | s1 | Q

A_M, A_S are the clock columns of the two stacks on while CLK = 0 (n gate CLK_N, p gate
CLK), B_M, B_S those on while CLK = 1 (n gate CLK, p gate CLK_N). The CLK inverter's gate
sits between the two B columns and feeds their n gates by poly bars just above the n
diffusion, so a B column needs one poly contact (p gate, CLK_N); an A column needs two
(CLK_N low, CLK high). Two li rivers cross the middle band: CLK_N low, CLK high. The
latch nodes m1 and s1, which the rivers cross, join their n and p diffusion contacts with
a met1 strap (mcon stacked on the contacts), so li passes under them; m1 reaches the
inverter at the left end by a met1 arm off its strap, s1 leaves its strap by an mcon
beside it. CLK_N joins its contacts in li at the break, where CLK crosses it in poly: the
master's CLK river takes CLK from a contact on the inverter's gate, the slave's from a
contact on a poly column rising from the bar in the break. m2 joins its contacts in li at
the left cell edge, runs in li under the m1 contact to the master's m2 gate, and in met1
from there over the centre to the slave's m2 gate. Q joins its contacts in li at the right
edge. Poly contacts and the pins sit at staggered heights (D 0.70-0.87, Q 0.57-0.74,
CLK on its river), so no straight horizontal line crosses the n half free of fixed shapes.
"""
import sys
from pathlib import Path

from dorow import draw
from dorow.draw import Sketch, compose, pin

NAME = "case_dff"

# -- y (nm) -------------------------------------------------------------------------------
ND = (235, 655)          # n diffusion, W 0.42 (0.13 poly end cap keeps 0.105 from the row edge)
PD = (2065, 2485)        # p diffusion, W 0.42
NC = (275, 445)          # n diffusion contact (output and supply slots)
PC = (2275, 2445)        # p diffusion contact
NCS = (445, 615)         # n contact of a met1 strap slot (mcon on it clears the VGND rail by m1.2)
PCS = (2105, 2275)       # p contact of a met1 strap slot
POLY_LO, POLY_HI = 105, 2615   # gate poly ends (0.13 past the diffusion)
BAR = (730, 880)         # CLK bars to the B columns (poly.4: 0.075 above the n diffusion)
LO = (845, 1015)         # low poly contact (licon.14: 0.19 above the n diffusion)
HI = (1660, 1830)        # high poly contact (0.235 below the p diffusion)
BP = (1170, 1340)        # B column p gate contact (pad 0.21 above the bar)
RLO = (805, 975)         # CLK_N river
RHI = (1765, 1935)       # CLK river at the strap slots (0.17 below their p-side mcon)
M2 = (1265, 1435)        # master m2 gate contact (m2 arrives at 1.185-1.355)
LOS = (980, 1150)        # A_S n gate contact (CLK_N), above the river
M2S = (1320, 1490)       # s1 (between the A_S contacts)
M8 = (1145, 1315)        # slave m2 gate contact
G11C = 1385              # output inverter gate contact (bottom), pad 0.21 above the Q gate's
DPIN = (700, 870)        # D pin box
QPIN = (570, 740)        # Q pin box

# Row sequence: q* diffusion contact slots, G* gate columns, left to right (see the floor
# plan above): q0 m2, G1 m1 (inverter), q1 P, G2 D, G3 A_M, q2 m1 (strap), G4 m2, G5 B_M,
# q3 P, G6 CLK (inverter), q4 CLK_N, break, q5 P, G7 B_S, G8 m2, q6 s1 (strap), G9 A_S,
# G10 Q, q7 P, G11 s1 (output inverter), q8 Q.
# Extra x room (nm) before an item, beyond the minimum pitch (contact 0.05 from a gate,
# 0.21 between uncontacted gates), for poly pads and li that face each other:
SPACE = {"G2": 20,     # m1 pad (offset right, clear of the m2 li at the edge) | D column
         "G3": 80,     # D pad and li | A_M column and its low li
         "G4": 120,    # A_M pads (offset right) | m2 pad; m2 mcon | m1 strap
         "G5": 120,    # m2 pad | B_M pad
         "G6": 60,     # B_M column | CLK pad (offset left, clear of the CLK_N li)
         "q5": 60,     # break: CLK li | CLK_N li | CLK column li, and that column | B_S
         "G8": 120,    # B_S pad | m2 pad
         "q6": 160,    # m2 mcon | s1 strap
         "G9": 110,    # m2 pad | A_S pads (offset left)
         "G10": 60}    # A_S column and its low li | Q pad and li
PIN_X = {"CLK": 2530, "D": 690, "Q": 6210}      # li pin tracks (0.23 + k 0.46 um)


def layout(space=SPACE):
    """Interior shapes (layer, x1, y1, x2, y2) in paint order groups, the row positions and
    the cell width; `space` adds x room before items of the row sequence."""
    # -- x: contacts (c) and gates (g) along the rows ------------------------------------
    seq = [("c", "q0"), ("g", "G1"), ("c", "q1"), ("g", "G2"), ("g", "G3"), ("c", "q2"),
           ("g", "G4"), ("g", "G5"), ("c", "q3"), ("g", "G6"), ("c", "q4"), ("b", "br"),
           ("c", "q5"), ("g", "G7"), ("g", "G8"), ("c", "q6"), ("g", "G9"), ("g", "G10"),
           ("c", "q7"), ("g", "G11"), ("c", "q8")]
    X, segs = {}, []
    x = 135                      # abutment: diffusion 0.135 from the cell edge
    start, prev = x, None
    for kind, name in seq:
        e = space.get(name, 0)
        if kind == "b":
            segs.append((start, x + 60))
            start = x = x + 60 + 270 + e
            prev = "b"
            continue
        if kind == "c":
            x1 = (start + 60 if prev in (None, "b") else x + 50) + e
            X[name] = (x1, x1 + 170)
            x = x1 + 170
        else:
            x1 = (x + 210 if prev == "g" else x + 50) + e
            X[name] = (x1, x1 + 150)
            x = x1 + 150
        prev = kind
    segs.append((start, x + 60))
    width = -(-(x + 60 + 135) // 460) * 460
    c = {k: (v[0] + v[1]) // 2 for k, v in X.items()}

    sk = Sketch()

    # -- devices ----------------------------------------------------------------------------
    for a, b in segs:
        sk.add("ndiff", a, ND[0], b, ND[1])
        sk.add("pdiff", a, PD[0], b, PD[1])
    gates = [k for k in X if k.startswith("G")]
    for g in gates:
        gl, gr = X[g]
        sk.add("scnmos", gl, ND[0], gr, ND[1])
        sk.add("scpmos", gl, PD[0], gr, PD[1])
        sk.add("poly", gl, POLY_LO, gr, ND[0])
        sk.add("poly", gl, PD[1], gr, POLY_HI)

    def full(g):                 # a gate column shared by its n and p device
        sk.col(X[g][0], ND[1], PD[0])

    def nstub(g, top):           # n gate poly up to `top`
        sk.col(X[g][0], ND[1], top)

    def pstub(g, bot):
        sk.col(X[g][0], bot, PD[0])

    def pcon(g, y, dx=0):
        """poly contact on gate column g at y (bottom), centred on it and shifted by dx."""
        return sk.pad(X[g][0], (y, y + 170), dx)

    def mcon(xc, y, pad=False):  # an mcon centred at xc, y = bottom; pad: with its met1 pad
        sk.via(xc - 85, y, xc + 85, y + 170, pad=pad)

    # diffusion contacts: supply straps, output contacts, met1 straps (mcon stacked on them)
    supply = ("q1", "q3", "q5", "q7")
    straps = ("q2", "q6")
    for q in X:
        if not q.startswith("q"):
            continue
        x1, x2 = X[q]
        if q in straps:
            sk.contact("ndiffc", x1, NCS[0], x2, NCS[1])
            sk.contact("pdiffc", x1, PCS[0], x2, PCS[1])
            sk.li(x1 - 80, NCS[0], x2 + 80, NCS[1])
            sk.li(x1 - 80, PCS[0], x2 + 80, PCS[1])
            mcon(c[q], NCS[0])
            mcon(c[q], PCS[0])
            # strap: 0.23 at its mcons, up to 0.75 (its step sits beside the D pin box, not in
            # the 0.655-0.70 band no fixed shape covers), 0.14 through the middle band
            sk.m1(x1 - 30, NCS[0] - 60, x2 + 30, 750)
            sk.m1(x1 - 30, 1980, x2 + 30, PCS[1] + 60)
            sk.m1(c[q] - 70, 750, c[q] + 70, 1980)
        else:
            sk.contact("ndiffc", x1, NC[0], x2, NC[1])
            sk.contact("pdiffc", x1, PC[0], x2, PC[1])
            if q in supply:
                sk.li(x1, 85, x2, NC[1] + 80)
                sk.li(x1, PC[0] - 80, x2, 2635)
            else:
                sk.li(max(85, x1 - 80), NC[0], min(width - 85, x2 + 80), NC[1])
                sk.li(max(85, x1 - 80), PC[0], min(width - 85, x2 + 80), PC[1])

    G = {k: X[k] for k in X if k.startswith("G")}

    def hli(x1, x2, y):           # horizontal li wire, y = bottom, 0.17 high
        sk.li(min(x1, x2), y, max(x1, x2), y + 170)

    # -- left end: the m1 -> m2 inverter (m2 | m1 | P) ------------------------------------
    sk.li(85, NC[0], 255, PC[1])                    # m2: n and p contacts joined at the edge
    full("G1")
    g1c = max(c["G1"], 255 + 170 + 85)
    pcon("G1", 1605, dx=g1c - c["G1"])              # m1 (arm) on the inverter gate
    sk.li(g1c - 85, 1525, g1c + 85, 1855)
    mcon(g1c, 1605, pad=True)
    # -- master: P | D . A_M | m1 | m2 . B_M | P --------------------------------------------
    full("G2")                                      # D
    pcon("G2", LO[0])
    sk.li(PIN_X["D"] - 85, LO[0], c["G2"] + 165, LO[1])  # D pin on its track, low
    sk.li(PIN_X["D"] - 85, DPIN[0], PIN_X["D"] + 85, LO[0])
    a = G["G3"]                                     # A_M: n CLK_N (LO), p CLK (HI), pads to the right
    nstub("G3", 765)
    pstub("G3", 1910)
    pcon("G3", LO[0], dx=60)
    pcon("G3", HI[0], dx=60)
    sk.li(a[0] - 30, LO[0], a[0] + 300, LO[1])
    sk.li(a[0] - 30, HI[0], a[0] + 300, HI[1])
    sk.m1(g1c - 115, 1620, c["q2"], 1760)           # m1 arm to the strap
    full("G4")                                      # m2 gate of the master feedback
    pcon("G4", M2[0])
    sk.li(c["G4"] - 165, M2[0], c["G4"] + 165, M2[1])
    mcon(c["G4"], M2[0], pad=True)
    b = G["G5"]                                     # B_M: n CLK by the bar, p CLK_N
    nstub("G5", BAR[1])
    sk.add("poly", b[0], BAR[0], G["G6"][1], BAR[1])
    pstub("G5", 1420)
    pcon("G5", BP[0])
    sk.li(c["G5"] - 85, RLO[0], c["G5"] + 85, BP[1] + 80)
    # -- CLK inverter: CLK_N joined in li at the break, CLK over it in poly ------------------
    g6 = G["G6"]
    nstub("G6", BAR[1])
    full("G6")
    pcon("G6", HI[0], dx=-60)                       # CLK for the master side
    sk.li(g6[1] - 220, HI[0] - 80, g6[1] - 50, HI[1] + 80)
    xn = g6[1] - 50 + 170                           # CLK_N: n and p contacts joined in li
    sk.li(xn, NC[0], xn + 170, PC[1])
    b7 = G["G7"]
    sk.add("poly", g6[0], BAR[0], b7[1], BAR[1])
    xb = xn + 170 + 170 + 85                        # CLK for the slave side, off the bar
    sk.col(xb - 75, BAR[1], 1580)
    sk.pad(xb - 75, HI)
    sk.li(xb - 85, HI[0] - 80, xb + 85, HI[1] + 80)
    # -- slave: P | B_S . m2 | s1 | A_S . Q | P ---------------------------------------------
    nstub("G7", BAR[1])
    pstub("G7", 1420)
    pcon("G7", BP[0])
    sk.li(c["G7"] - 85, RLO[0], c["G7"] + 85, BP[1] + 80)
    full("G8")
    pcon("G8", M8[0])
    sk.li(c["G8"] - 165, M8[0], c["G8"] + 165, M8[1])
    mcon(c["G8"], M8[0], pad=True)
    sk.m1(c["G4"], M8[1] - 80, c["G8"], M8[1] + 60)  # m2 over the centre in met1
    xs1 = c["q6"] + 200                             # s1 off its strap, beside the strap
    mcon(xs1, M2S[0])
    sk.li(xs1 - 85, M2S[0], xs1 + 85, M2S[1])
    sk.m1(c["q6"] - 70, M2S[0] - 60, xs1 + 115, M2S[1] + 60)
    a = G["G9"]                                     # A_S, pads to the left
    nstub("G9", LOS[0] - 80)
    pstub("G9", 1910)
    pcon("G9", LOS[0], dx=-60)
    pcon("G9", HI[0], dx=-60)
    sk.li(a[1] - 300, RLO[0], a[1] + 30, LOS[1])
    sk.li(a[1] - 300, HI[0], a[1] + 30, HI[1])
    full("G10")                                     # Q gate of the slave feedback
    pcon("G10", LO[0])
    sk.li(c["G10"] - 85, LO[0] - 80, c["G10"] + 85, LO[1] + 80)
    full("G11")                                     # s1 into the output inverter
    pcon("G11", G11C)
    sk.li(c["G11"] - 85, G11C - 80, c["G11"] + 85, G11C + 250)
    xq = c["q8"] + 45                               # Q: n and p contacts joined at the edge
    sk.li(xq, NC[0], xq + 170, PC[1])
    sk.li(PIN_X["Q"] - 85, NC[0], xq + 170, RLO[0])  # Q pin on its track, low

    # -- rivers and locals ------------------------------------------------------------------
    hli(G["G3"][0] + 50, G["G9"][1] - 50, RLO[0])   # CLK_N
    hli(G["G3"][0] - 30, g6[1] - 50, RHI[0])        # CLK, master side
    hli(xb - 85, G["G9"][1] + 30, RHI[0])           # CLK, slave side
    # m2: from the left edge under the m1 contact, over D, to the master's m2 gate
    hli(85, c["G4"], 1185)
    # s1: strap -> over A_S and the Q gate -> the output inverter's gate
    hli(xs1 - 85, c["G11"] + 85, M2S[0])
    # Q: edge -> under the output inverter's gate contact -> Q gate of the slave feedback
    hli(c["G10"] - 85, xq + 170, RLO[0])
    return sk.shapes, sk.contacts, sk.vias, X, c, width


def case_dff(tpl):
    """The MagCell of case_dff on template `tpl` (hd272)."""
    s, cont, via, _, _, width = layout()
    # paint order: shapes, then contacts (they cut the diffusion, poly and li around them),
    # then mcon (stacked exactly on a contact where they meet one)
    interior = s + cont + via
    half = 85
    pins = [pin("CLK", 1, "nsew signal input", PIN_X["CLK"], RHI[0] + half, half),
            pin("D", 2, "nsew signal input", PIN_X["D"], DPIN[0] + half, half),
            pin("Q", 3, "nsew signal output", PIN_X["Q"], QPIN[0] + half, half)]
    return compose(tpl, NAME, width, "logic", interior, pins)


if __name__ == "__main__":
    sys.exit(draw.main([case_dff], Path(__file__).resolve().parent, sys.argv[1:]))
