"""The master/slave core of the flip-flop test cells case_dffr, case_dffsr and case_sdff (SPEC R2
test cells, drawn by draw_dffr.py, draw_dffsr.py and draw_sdff.py beside this file).

The core is a clocked-inverter master and slave with a two-finger CLK inverter between them, on
one n row and one p row: the master's clocked inverters (columns 4-7: its latch node m1 at the
contacts 5|6, the far clock column 5, the input column 6, the near clock column 7), the CLK
fingers (8 and 9) around the CLK_N contacts, so that CLK_N is an inner node and the clock sits in
the middle, and the slave's clocked inverters (10-13: the input column 11, the far clock column
12, its latch node s1 at the contacts 11|12), with s1's two pads on column 14. The columns are
numbered as case_dffr's: each function takes `X`, the gate x (left edge, nm) by those numbers.
case_dffr and case_dffsr pass their column lists as they are; case_sdff, whose columns 7-17 these
are, passes its list from its column 3 on (X[3:]).

Clocks: the fingers feed column 7's p gate by a poly bar under the p diffusion and column 10's n
gate by a poly bar over the n diffusion; column 7's n gate and column 10's p gate take CLK_N by
short li stubs from the CLK_N column between the fingers. Columns 5 and 12 sit on li rivers:
master CLK low (from a contact on finger 8) and CLK_N high (from the CLK_N column), slave CLK_N
low and CLK high (from a contact on finger 9).

The sections, each drawn where a cell calls it (a later li1 or poly shape cuts the earlier ones
it overlaps, so the order of the calls is part of the .mag):

    split_columns  columns 5, 7, 10 and 12 split into an n gate and a p gate, and the two bars
    master_out     m2 (case_dffr, case_dffsr): its n contact to column 4, its p contact, both on
                   the met1 line to the slave's input (slave_in)
    slave_in       the met1 line over the p contacts to column 11 and its drop to column 11's pad
    m1_escape      m1 (case_dffr, case_dffsr): contacts 5|6 along both diffusions to an li column
                   over column 4 and on to column 3's low pad
    clocks         the CLK_N contacts, the four clock pads, the rivers, the CLK_N stubs
    s1_escape      contacts 11|12 along both diffusions, over column 13, to column 14's two pads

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
