"""The master/slave core of the flip-flops drawn in code: the library cell dorow_dffsr_1
(cells/draw_dffsr.py) and the dense test cells case_dffr, case_dffsr and case_sdff (SPEC R2 test
cells, drawn by tests/cases/dense/draw_dffr.py, draw_dffsr.py and draw_sdff.py).

The core is a clocked-inverter master and slave with a two-finger CLK inverter between them, on
one n row and one p row: the master's clocked inverters (columns 4-7: its latch node m1 at the
contacts 5|6, the far clock column 5, the input column 6, the near clock column 7), the CLK
fingers (8 and 9) around the CLK_N contacts, so that CLK_N is an inner node and the clock sits in
the middle, and the slave's clocked inverters (10-13: the input column 11, the far clock column
12, its latch node s1 at the contacts 11|12), with s1's two pads on column 14. The columns are
numbered as case_dffr's: each function takes `X`, the gate x (left edge, nm) by those numbers.
case_dffr, case_dffsr and dorow_dffsr_1 pass their column lists as they are; case_sdff, whose
columns 7-17 these are, passes its list from its column 3 on (X[3:]).

Clocks: the fingers feed column 7's p gate by a poly bar under the p diffusion and column 10's n
gate by a poly bar over the n diffusion; column 7's n gate and column 10's p gate take CLK_N by
short li stubs from the CLK_N column between the fingers. Columns 5 and 12 sit on li rivers:
master CLK low (from a contact on finger 8) and CLK_N high (from the CLK_N column), slave CLK_N
low and CLK high (from a contact on finger 9).

The sections, each drawn where a cell calls it (a later li1 or poly shape cuts the earlier ones
it overlaps, so the order of the calls is part of the .mag):

    split_columns  columns 5, 7, 10 and 12 split into an n gate and a p gate, and the two bars
    master_out     m2 (case_dffr, case_dffsr, dorow_dffsr_1): its n contact to column 4, its p
                   contact, both on the met1 line to the slave's input (slave_in)
    slave_in       the met1 line over the p contacts to column 11 and its drop to column 11's pad
    m1_escape      m1 (case_dffr, case_dffsr, dorow_dffsr_1): contacts 5|6 along both diffusions to
                   an li column over column 4 and on to column 3's low pad
    clocks         the CLK_N contacts, the four clock pads, the rivers, the CLK_N stubs
    s1_escape      contacts 11|12 along both diffusions, over column 13, to column 14's two pads
    dffsr_storage  the whole storage of the flip-flop with set and reset (case_dffsr and
                   dorow_dffsr_1, columns 0-16; see its docstring)

Levels (y ranges, nm) the core draws at, by the kit's rules; the cells import those they also
draw with.
"""

NC = (275, 445)                      # n diffusion contact, li down to the rail
PC = (2275, 2445)                    # p diffusion contact, li up to the rail
NCU = (355, 525)                     # n contact whose li rises (li.3 above the li rail)
PCC = (2190, 2360)                   # p contact whose li falls (li.5 in y, li.3 below the li rail)
PCM = (2125, 2295)                   # p contact under an mcon (its met1 pad m1.2 below the VPWR rail)
RLO = (785, 955)                     # low river (li)
RHI = (1765, 1935)                   # high river (li)
LO = (845, 1015)                     # low poly contact (licon.14 above the n diffusion)
MID = (1185, 1355)                   # middle poly contact
HI = (1660, 1830)                    # high poly contact (licon.9 + psdm.5a below the p diffusion)
C7 = (1335, 1505)                    # column 7's n gate contact (CLK_N)
C10 = (1170, 1340)                   # column 10's p gate contact (CLK_N), 0.21 above the bottom bar
C11 = (1205, 1375)                   # column 11's contact (the slave's input)
BAR = (730, 880)                     # bottom poly bar (poly.4 above the n diffusion)
TBAR = (1840, 1990)                  # top poly bar (poly.4 below the p diffusion)
MLINE_T = (2165, 2305)               # met1 line over the p contacts (m1.2 below the VPWR rail)

ENC = 80                             # poly (licon.8a) and li1 (li.5) 0.08 past a contact one way


def split_columns(sk, X):
    """Columns 5, 7, 10 and 12 (n gate / p gate: CLK/CLK_N, CLK_N/CLK, CLK/CLK_N, CLK_N/CLK), each
    in an n part and a p part, and the poly bars from the CLK fingers: the bottom one over the n
    diffusion to column 10's n gate, the top one under the p diffusion to column 7's p gate."""
    bot, top = sk.poly
    sk.col(X[5], bot, LO[1] + ENC); sk.col(X[5], HI[0] - ENC, top)
    sk.col(X[7], bot, C7[1] + ENC); sk.col(X[7], TBAR[0], top)
    sk.col(X[10], bot, BAR[1]); sk.col(X[10], C10[0] - ENC, top)
    sk.col(X[12], bot, LO[1] + ENC); sk.col(X[12], HI[0] - ENC, top)
    sk.add("poly", X[8], BAR[0], X[10] + sk.gate_l, BAR[1])          # CLK fingers and column 10's n gate
    sk.add("poly", X[7], TBAR[0], X[8] + sk.gate_l, TBAR[1])         # column 7's p gate from finger 8


def master_out(sk, X, *, xn, xp):
    """m2, the master's output: its n contact at xn (left of column 4) up in li to the middle level
    and over to column 4's pad, set 0.29 left into the p break, an mcon there rising to the met1
    line over the p contacts; its p contact at xp under an mcon, where that line starts
    (slave_in)."""
    sk.contact("ndiffc", xn, NCU[0], xn + 170, NCU[1])
    sk.li(xn, NCU[0] - ENC, xn + 170, MID[1])
    p4 = sk.pad(X[4], MID, dx=-290)
    sk.li(xn, MID[0], p4[2] + ENC, MID[1])
    sk.via(*p4)
    sk.m1(p4[0] - 30, MID[0] - 60, p4[2] + 30, MLINE_T[1])           # m1.4, m1.5 past the mcon
    sk.contact("pdiffc", xp, PCM[0], xp + 170, PCM[1]); sk.via(xp, PCM[0], xp + 170, PCM[1], ydir=False)
    sk.li(xp - ENC, PCM[0], xp + 250, PCM[1])
    slave_in(sk, X, x1=xp - 30)


def slave_in(sk, X, *, x1):
    """The slave's input (m2 in case_dffr and case_dffsr, m1 in case_sdff): the met1 line over the
    p contacts from x1 to column 11, and its drop to column 11's pad (an mcon)."""
    sk.m1(x1, MLINE_T[0], X[11] + 190, MLINE_T[1])
    p11 = sk.pad(X[11], C11)
    sk.via(*p11)
    sk.li(p11[0], C11[0] - ENC, p11[2], C11[1] + ENC)
    sk.m1(X[11] - 40, C11[0] - 60, X[11] + 190, MLINE_T[1])


def m1_escape(sk, X):
    """m1, the master's latch node: its contacts 5|6 along both diffusions in li, over the
    uncontacted series node 4|5, to an li column over column 4, which reaches column 3's low pad
    (set 0.14 right, towards column 4)."""
    xm1 = X[5] + 200
    sk.contact("ndiffc", xm1, NC[0], xm1 + 170, NC[1]); sk.contact("pdiffc", xm1, PC[0], xm1 + 170, PC[1])
    sk.li(X[4] + 120, NC[0], xm1 + 250, NC[1])
    sk.li(X[4] + 120, PC[0], xm1 + 250, PC[1])
    sk.li(X[4] + 120, NC[0], X[4] + 290, PC[1])
    p3 = sk.pad(X[3], LO, dx=140)
    sk.li(p3[0] - ENC, LO[0], X[4] + 290, LO[1])


def clocks(sk, X, *, clk_pad_right=None):
    """The clock block: the CLK_N contacts between the fingers joined by an li column, the four
    pads of the far clock columns 5 and 12 (low and high), the rivers (master CLK low from finger
    8's pad, master CLK_N high from the CLK_N column, slave CLK high from finger 9's pad, slave
    CLK_N low from the CLK_N column) and the CLK_N stubs to column 7's n gate and column 10's p
    gate. `clk_pad_right`: where finger 9's pad li ends on the right, from the pad's level up to
    the high river's top (case_sdff widens it over its CLK pin's track); None, the pad's own li.
    Returns the slave's CLK river (x1, y1, x2, y2)."""
    xc = X[8] + 250                                          # CLK_N contacts
    sk.contact("ndiffc", xc, NCU[0], xc + 170, NCU[1]); sk.contact("pdiffc", xc, PCC[0], xc + 170, PCC[1])
    sk.li(xc, NCU[0] - ENC, xc + 170, PCC[1] + ENC)
    p5l = sk.pad(X[5], LO); p5h = sk.pad(X[5], HI)
    p12l = sk.pad(X[12], LO); p12h = sk.pad(X[12], HI)
    for p in (p5l, p12l):
        sk.li(p[0], LO[0] - ENC, p[2], LO[1] + ENC)
    for p in (p5h, p12h):
        sk.li(p[0], HI[0] - ENC, p[2], HI[1] + ENC)
    p8 = sk.pad(X[8], LO, dx=-80)                            # CLK, left low river
    sk.li(p8[0], LO[0] - ENC, p8[2], LO[1] + ENC)
    sk.li(p5l[0], RLO[0], p8[2], RLO[1])                     # CLK low river, master
    sk.li(p5h[0], RHI[0], xc + 170, RHI[1])                  # CLK_N high river, master
    p9 = sk.pad(X[9], HI, dx=40)                             # CLK, right high river
    if clk_pad_right is None:
        sk.li(p9[0], HI[0] - ENC, p9[2], HI[1] + ENC)
    else:
        sk.li(p9[0], HI[0] - ENC, clk_pad_right, RHI[1])
    river = (p9[0], RHI[0], p12h[2], RHI[1])                 # CLK high river, slave
    sk.li(*river)
    sk.li(xc, RLO[0], p12l[2], RLO[1])                       # CLK_N low river, slave
    p7 = sk.pad(X[7], C7)                                    # column 7 n gate, CLK_N
    sk.li(p7[0], C7[0] - ENC, p7[2], C7[1] + ENC)
    sk.li(p7[0], C7[0], xc + 170, C7[1])
    p10 = sk.pad(X[10], C10, dx=-10)                         # column 10 p gate, CLK_N (npc.2)
    sk.li(xc, C10[0], p10[2] + ENC, C10[1])
    return river


def s1_escape(sk, X, *, lo_dx, hi_dx, lo_pad_li):
    """s1, the slave's latch node: its contacts 11|12 along both diffusions in li, over the
    uncontacted series node 12|13, to an li column on each side over column 13, which reach
    column 14's two pads, the low one set lo_dx and the high one hi_dx off the column (in x, nm;
    case_dffr's -20 keeps li.3 to the li of its Q contact right of column 14). The low pad has
    its own li 0.08 above and below (li.5) when lo_pad_li, else the wire runs 0.08 past it on
    the right; the high wire always does. Returns the two pads (x1, y1, x2, y2), low and high."""
    xs1 = X[11] + 200
    sk.contact("ndiffc", xs1, NC[0], xs1 + 170, NC[1]); sk.contact("pdiffc", xs1, PC[0], xs1 + 170, PC[1])
    sk.li(xs1 - ENC, NC[0], X[13] + 30, NC[1])
    sk.li(xs1 - ENC, PC[0], X[13] + 30, PC[1])
    sk.li(X[13] - 140, NC[0], X[13] + 30, LO[1])
    sk.li(X[13] - 140, HI[0], X[13] + 30, PC[1])
    lo = sk.pad(X[14], LO, dx=lo_dx); hi = sk.pad(X[14], HI, dx=hi_dx)
    if lo_pad_li:
        sk.li(X[13] - 140, LO[0], lo[2], LO[1])
        sk.li(lo[0], LO[0] - ENC, lo[2], LO[1] + ENC)
    else:
        sk.li(X[13] - 140, LO[0], lo[2] + ENC, LO[1])
    sk.li(X[13] - 140, HI[0], hi[2] + ENC, HI[1])
    return lo, hi


# -- the flip-flop with set and reset (case_dffsr, dorow_dffsr_1) ----------------------------------
GATE_L = 150                         # gate length (poly.1a)
ND = (235, 655)                      # storage n diffusion (W 0.42)
PD = (2065, 2485)                    # storage p diffusion (W 0.42)
POLY_BOT, POLY_TOP = 105, 2615       # gate end caps 0.13 past the diffusion (poly.8)
PCR = (2135, 2305)                   # R p contact at the left edge, under an mcon
PCE = (2245, 2415)                   # p contact 0.04 from a diffusion end (licon.5c in y)
RBL = (1015, 1185)                   # RESET_B contact
QL = (1225, 1395)                    # qs wire from column 13 to the qs p contact 14|15
DL = (1265, 1435)                    # D contact and pin
YM = (1785, 1955)                    # ym's li under the m2 p contact (li.3 below its li)
RV = (600, 770)                      # R mcon at the left edge (straddles the n diffusion top)
MLINE_R = (400, 540)                 # R met1 line over the n contacts (m1.2 above the VGND rail)
MLINE_SB = (680, 820)                # SET_B met1 line (m1.2 above the R line)
RB_LI = (695, 905)                   # RESET_B li below its contact (li.3 above the VGND strap) ...
RB_LABEL_TOP = 905                   # ... and its label, low: its landing spot sits just above the R line
# gate pitches (nm) of columns 0-15: left edge to column 0, then column to column. Each is the least
# the poly contacts, their li and the diffusion contacts between the columns allow (a pad set off its
# column by 0.13 for li.3 to a neighbour contact's li costs 0.13: 0|1, 1|2, 14|15, the SET_B pad 2
# and poly.2 to column 3 0.08), except 5|6 (0.04 more, so that an li1 x track falls on D's contact
# for its pin). 3|4 and 13|14 are the two breaks of the p row.
DFFSR_PITCH = [395, 550, 550, 500, 940, 470, 510, 480, 500, 560, 460, 480, 480, 470, 940, 550]
LI_TRACK = (230, 460)                # li1 x tracks of hd272: offset, pitch


def li_track(k):
    return LI_TRACK[0] + k * LI_TRACK[1]


def dffsr_storage(sk, X, *, n_end, p_end, sb_level, sb_ydir, sb_strip_right, r_level=MID):
    """The storage of the D flip-flop with set and reset, columns 0-16 (case_dffsr's floor plan):

    n: R |0| VGND |1| m2 |2| xm |3| VGND |4| nc |5| m1 |6| na |7| VGND |8| CLK_N |9| VGND |10| nd
       |11| s1 |12| nf |13| VGND |14| xs |15| qs |16| VGND ...
    p: R |0| VPWR |1| ym |2| m2 |3| ym || VPWR |4| pc |5| m1 |6| pa |7| VPWR |8| CLK_N |9| VPWR
       |10| pd |11| s1 |12| pf |13| VPWR || ys |14| qs |15| ys |16| VPWR ...

    Columns 0-3 are the reset inverter and the master AOI, 4-13 the core above (column 13's gate is
    qs, the slave's storage node), 14-16 the slave AOI (s1, SET_B, R). R runs in met1 over the n
    contacts from the reset inverter at the left edge to column 16's contact at `r_level`, SET_B on a met1
    line just above it from column 2 to column 15's contact at `sb_level` (an mcon whose met1 pad
    has m1.5 along y when `sb_ydir`, else along x), and SET_B's li1 runs from that contact right to
    `sb_strip_right` (its pin strip). m2 runs in met1 over the p contacts to the slave's input. qs
    leaves column 13's contact on the qs wire to the qs p contact 14|15, whose li1 falls to the low
    level; the qs n contact 15|16 rises to it. ys joins its p contacts b|14 and 15|16 in met1 over
    the qs p contact. The n row runs from the left edge to `n_end`, the third p strip from the
    second break to `p_end`; the cell draws column 17 on from there (its poly column before this
    call, its gates after it).

    Returns {"xq": the qs p contact's x, "s1_lo"/"s1_hi": column 14's s1 pads, "sb_strip": SET_B's
    li1 strip, "pins": the CLK, D and RESET_B labels}, boxes as (x1, y1, x2, y2) nm."""
    from .draw import label
    L = sk.gate_l
    # ---- poly columns ---------------------------------------------------------------------
    for i in (0, 1, 2, 3, 4, 6, 8, 9, 11, 13, 14, 15, 16):
        sk.col(X[i])
    split_columns(sk, X)                                     # 5, 7, 10, 12 and the CLK bars

    # ---- diffusion and gates ----------------------------------------------------------------
    sk.add("ndiff", 135, ND[0], n_end, ND[1])
    sk.add("pdiff", 135, PD[0], X[3] + 410, PD[1])                   # ends at ym 3|b
    sk.add("pdiff", X[4] - 260, PD[0], X[13] + 410, PD[1])           # difftap.3 0.27 gaps
    sk.add("pdiff", X[14] - 260, PD[0], p_end, PD[1])                # starts at ys b|14
    for i in range(17):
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
    p16 = sk.pad(X[16], r_level)
    sk.via(*p16)
    sk.li(p16[0] - 80, r_level[0], p16[2] + 80, r_level[1])
    sk.m1(145, MLINE_R[0], p16[2] + 30, MLINE_R[1])
    sk.m1(p16[0] - 30, MLINE_R[0], p16[2] + 30, r_level[1] + 60)

    # ---- RESET_B: column 0 pad (right, clear of R's li at the edge), pin below it ---------------
    p0 = sk.pad(X[0], RBL, dx=130)
    rb_li = (p0[0], RB_LI[0], li_track(1) + 85, RBL[1] + 80)
    sk.li(*rb_li)

    # ---- m2: n contact 1|2 up to MID and over to column 4 (offset into the p break), mcon, up to the
    #      met1 line over the p contacts, which starts on the m2 p contact 2|3 and ends on column 11 -
    master_out(sk, X, xn=X[1] + 200, xp=X[2] + 200)

    # ---- ym: p contacts 1|2 and 3|b joined in li under the m2 p contact -------------------------
    for x in (X[1] + 200, X[3] + 200):
        sk.contact("pdiffc", x, PCC[0], x + 170, PCC[1]); sk.li(x, YM[0], x + 170, PCC[1] + 80)
    sk.li(X[1] + 200, YM[0], X[3] + 370, YM[1])

    # ---- SET_B: column 2 (low, mcon) on the met1 line to column 15 (mcon); pin strip ---------------
    p2 = sk.pad(X[2], LO, dx=80)                             # li.3 to the m2 n contact's li
    sk.via(*p2)
    sk.li(p2[0] - 80, LO[0], p2[2] + 80, LO[1])
    p15 = sk.pad(X[15], sb_level)
    sk.via(*p15, ydir=sb_ydir)
    sk.m1(p2[0] - 30, MLINE_SB[0], p15[2] + 30, MLINE_SB[1])
    sk.m1(p15[0] - 30, MLINE_SB[0], p15[2] + 30, sb_level[1] + (60 if sb_ydir else 30))
    sb_li = (p15[0], sb_level[0] - 80, sb_strip_right, sb_level[1] + 80)
    sk.li(*sb_li)

    # ---- m1: contacts 5|6 along both diffusions to a column over 4|5, column 3 low -----------------
    m1_escape(sk, X)

    # ---- clocks (as case_dffr; the slave's high CLK river is the CLK pin) --------------------------
    clocks(sk, X)

    # ---- D: column 6 ------------------------------------------------------------------------------------
    p6 = sk.pad(X[6], DL)
    d_li = (p6[0] - 80, DL[0], p6[2] + 80, DL[1])
    sk.li(*d_li)

    # ---- s1: contacts 11|12 along both diffusions, over column 13, to column 14's two pads in the break -
    s1_lo, s1_hi = s1_escape(sk, X, lo_dx=-210, hi_dx=-210, lo_pad_li=False)  # li.3 to the qs p contact's li

    # ---- qs: column 13 pad, qs wire over to the p contact 14|15, its li down to the low level; the n
    #      contact 15|16 rises to it ---------------------------------------------------------------------
    p13 = sk.pad(X[13], QL, dx=20)                           # poly.2 to column 12's low pad
    xq = X[14] + 200
    sk.contact("pdiffc", xq, PCC[0], xq + 170, PCC[1])
    sk.li(xq, LO[0], xq + 170, PCC[1] + 80)
    sk.li(p13[0] - 80, QL[0], xq + 170, QL[1])
    xqn = X[15] + 200
    sk.contact("ndiffc", xqn, NCU[0], xqn + 170, NCU[1])
    sk.li(xqn, NCU[0] - 80, xqn + 170, LO[1])

    # ---- ys: p contacts b|14 and 15|16 joined in met1 over the qs p contact -----------------------------
    for x in (X[14] - 220, X[15] + 200):
        sk.contact("pdiffc", x, PCM[0], x + 170, PCM[1]); sk.via(x, PCM[0], x + 170, PCM[1], ydir=False)
        sk.li(x - 80, PCM[0], x + 250, PCM[1])
    sk.m1(X[14] - 250, MLINE_T[0], X[15] + 400, MLINE_T[1])

    sig = "nsew signal"
    k_clk = 12                                               # track 5.75 um, on the slave's high CLK river
    pins = [label("CLK", 1, sig + " input", li_track(k_clk) - 185, RHI[0], li_track(k_clk) + 190, RHI[1]),
            label("D", 2, sig + " input", *d_li),
            label("RESET_B", 5, sig + " input", rb_li[0], rb_li[1], rb_li[2], RB_LABEL_TOP)]
    return {"xq": xq, "s1_lo": s1_lo, "s1_hi": s1_hi, "sb_strip": sb_li, "pins": pins}
