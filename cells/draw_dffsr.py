"""How the source flip-flop dorow_dffsr_1 in cells/hd272/ was drawn (SPEC R3.3); cells/draw_cells.py
writes it with the other source cells (`--check` compares all of them).

Circuit and device sizes: cells/cdl/dorow_dffsr_1.cdl (hand-written, 38 devices): the storage of
the dense test cell case_dffsr (storage devices W 0.42 L 0.15) with the slave's storage node qs
internal, and two output inverters, Q = !s1 and Q_N = !qs (nfet W 0.65, pfet W 1.00, as
dorow_inv_1), so that neither storage node sees the output load.

Floor plan, one n row and one p row (| a diffusion contact, . two gates in series sharing an
uncontacted node, || a diffusion break; gate nets n/p). Columns 0-16 are case_dffsr's (the reset
inverter, the master AOI, the master/slave core of dorow.draw_ff, the slave AOI), drawn by the
same code (dorow.draw_ff.dffsr_storage); column 17 is the Q_N inverter, which shares the supply
contacts 16|17 with the slave AOI, its diffusion widened to W 0.65 / 1.00 past that contact, and
column 18, after a break in both rows, the Q inverter:

    n  ... |14 s1| xs |15 SB| qs |16 R| VGND |17 qs| Q_N || Q |18 s1| VGND
    p  ... |14 s1| qs |15 SB| ys |16 R| VPWR |17 qs| Q_N || Q |18 s1| VPWR

Wiring of the right part. s1 reaches column 18 in met1: an mcon on column 14's high s1 pad, a met1
line at that height over the slave AOI and the Q_N inverter, and a drop to column 18's pad. So
that line passes, SET_B and R reach their columns low: SET_B's contact on column 15 sits just above
the qs wire (the low wire from the qs p contact 14|15 to column 17, which the qs n contact 15|16
joins), R's on column 16 just above that wire too (lower than in case_dffsr), each under an mcon
on a short met1 riser from its met1 line. Columns 17 and 18 take their contacts between the wide diffusions
(licon.14 from both). 15|16 is one li1 track wider than in case_dffsr and 16|17 0.05 wider (licon.14
from R's contact to column 17's n diffusion), so that SET_B's li1 reaches a track clear of every
met1 shape.

Pins (SPEC R2.5, dorow/pins.py): CLK, D and RESET_B as in case_dffsr; SET_B the li1 strip from
column 15's contact to track 9.43; Q_N the li1 column 17|b (its landing spot on track 10.81, below
the s1 line); Q the li1 column b|18 (track 11.27, below the s1 drop).
"""
from itertools import accumulate

from dorow import draw_ff
from dorow.draw import CONTACT, M1_ENC, M1_ENC_END, Sketch, compose, label
from dorow.draw_ff import ENC, PCE, li_track as track

NAME = "dorow_dffsr_1"
L = draw_ff.GATE_L
ND_OUT = (235, 885)                  # output inverters' n diffusion (W 0.65), bottom as the storage's
PD_OUT = (1485, 2485)                # output inverters' p diffusion (W 1.00), top as the storage's
NC_OUT = (655, 825)                  # output n contact (licon.5c 0.06 below the diffusion top)
PC_OUT = ((1545, 1715), (1885, 2055))  # output p contacts (licon.2 apart, under the li1 top of li.3 to VPWR)
NCE = (295, 465)                     # n contact at a diffusion end (licon.5c 0.06 above the diffusion bottom)
IL = (1080, 1250)                    # output gate contacts (licon.14 above the n, licon.9 + psdm.5a below the p)
QSW = (695, 865)                     # qs wire from 14|15 to column 17 (li.3 above the VGND straps)
RL = (1035, 1205)                    # R's contact on column 16 (li.3 above the qs wire; licon.9 + psdm.5a
                                     # from column 17's p diffusion)
SBL = (1265, 1435)                   # SET_B's contact on column 15 (li.5 above it, li.3 above the qs wire)
OUT_LI = (575, 2135)                 # output li1 columns (li.5 past their contacts)
JOG = 250                            # poly.7: a gate's widened diffusion starts 0.25 before it
# gate pitches (nm): case_dffsr's to column 15, then 15|16 one li1 track wider (SET_B's pin strip),
# 16|17 0.53 (licon.14 from R's contact to column 17's n diffusion, which starts JOG before it)
PITCH = draw_ff.DFFSR_PITCH + [940, 530]
SITE = 460
LABEL_W = (185, 190)                 # a 0.375 um label from 0.185 left of a track to 0.19 right
K_SB, K_QN, K_Q = 20, 23, 24         # tracks of SET_B, Q_N and Q (9.43, 10.81, 11.27 um)
Q_LABEL = (600, 900)                 # Q's label, low: its landing spot keeps m1.2 below the s1 drop
QN_LABEL = (1000, 1300)              # Q_N's label, under the s1 line


def columns():
    """Gate x (left edge) of columns 0..18, the output contacts' x, the diffusion ends and the width."""
    X = list(accumulate(PITCH))
    x_qn = track(K_QN) + 85 - 240                            # Q_N contact: its li1 reaches Q_N's track
    end17 = x_qn + CONTACT + 40                              # licon.5a
    x_q = max(end17 + 270 + 40, track(K_QN) + 85 + 170)      # difftap.3; li.3 to the Q_N column
    X.append(x_q + CONTACT + 50)                             # column 18, licon.11 from the Q contact
    end = X[18] + 200 + CONTACT + 40
    return X, x_qn, end17, x_q, end, -(-(end + 135) // SITE) * SITE


def dffsr_1(tpl):
    """dorow_dffsr_1, 38 devices (see the module docstring).

    Columns (gate nets, n gate / p gate where they differ):
      0 RESET_B  1 R  2 SET_B  3 m1 | 4 m2  5 CLK/CLK_N  6 D  7 CLK_N/CLK  8 CLK  9 CLK
      10 CLK/CLK_N  11 m2  12 CLK_N/CLK  13 qs | 14 s1  15 SET_B  16 R  17 qs || 18 s1
    """
    X, x_qn, end17, x_q, end, W = columns()
    sk = Sketch(poly=(draw_ff.POLY_BOT, draw_ff.POLY_TOP), gate_l=L)
    for i in (17, 18):
        sk.col(X[i])

    # ---- the storage: case_dffsr's columns 0-16, its n row on to column 17's widened diffusion ------
    store = draw_ff.dffsr_storage(sk, X, n_end=end17, p_end=end17, sb_level=SBL, sb_ydir=False,
                                  sb_strip_right=track(K_SB) + 85, r_level=RL)

    # ---- column 17 (Q_N inverter): diffusion widened from JOG before the gate to its end -------------
    sk.add("ndiff", X[17] - JOG, draw_ff.ND[1], end17, ND_OUT[1])
    sk.add("pdiff", X[17] - JOG, PD_OUT[0], end17, draw_ff.PD[0])

    # ---- column 18 (Q inverter): its own diffusion after the break, VGND and VPWR on the right --------
    sk.add("ndiff", x_q - 40, ND_OUT[0], end, ND_OUT[1])
    sk.add("pdiff", x_q - 40, PD_OUT[0], end, PD_OUT[1])
    for i in (17, 18):
        sk.add("scnmos", X[i], ND_OUT[0], X[i] + L, ND_OUT[1])
        sk.add("scpmos", X[i], PD_OUT[0], X[i] + L, PD_OUT[1])
    xs = X[18] + 200                                         # at the diffusion's end: licon.5c in y
    sk.contact("ndiffc", xs, NCE[0], xs + 170, NCE[1]); sk.li(xs, 85, xs + 170, NCE[1] + ENC)
    sk.contact("pdiffc", xs, PCE[0], xs + 170, PCE[1]); sk.li(xs, PCE[0] - ENC, xs + 170, 2635)

    # ---- qs: the low wire from the qs p contact 14|15 to column 17's contact --------------------------
    p17 = sk.pad(X[17], IL)
    sk.li(store["xq"], QSW[0], p17[2], QSW[1])
    sk.li(p17[0], QSW[0], p17[2], IL[1] + ENC)

    # ---- outputs: Q_N contacts 17|b, Q contacts b|18, each joined by an li1 column ----------------------
    qn_li = (x_qn, OUT_LI[0], track(K_QN) + 85, OUT_LI[1])
    q_li = (x_q, OUT_LI[0], track(K_Q) + 85, OUT_LI[1])
    for x, li in ((x_qn, qn_li), (x_q, q_li)):
        sk.contact("ndiffc", x, NC_OUT[0], x + 170, NC_OUT[1])
        for pc in PC_OUT:
            sk.contact("pdiffc", x, pc[0], x + 170, pc[1])
        sk.li(*li)

    # ---- s1: an mcon on column 14's high pad, a met1 line at its height over to column 18's pad -------
    hi14 = store["s1_hi"]
    p18 = sk.pad(X[18], IL, dx=q_li[2] + 170 - (X[18] - 10))  # li.3 right of the Q column
    sk.li(p18[0], IL[0] - ENC, p18[2], IL[1] + ENC)
    sk.via(*hi14, pad=False)
    sk.via(*p18)
    sk.m1(hi14[0] - M1_ENC_END, hi14[1] - M1_ENC, p18[2] + M1_ENC, hi14[3] + M1_ENC)   # m1.5 along the line
    sk.m1(p18[0] - M1_ENC, p18[1] - M1_ENC_END, p18[2] + M1_ENC, hi14[3] + M1_ENC)

    interior = sk.interior()
    sig = "nsew signal"
    sb = store["sb_strip"]
    pins = [*store["pins"][:2],
            label("Q", 3, sig + " output", q_li[0], Q_LABEL[0], q_li[2], Q_LABEL[1]),
            label("Q_N", 4, sig + " output", qn_li[0], QN_LABEL[0], qn_li[2], QN_LABEL[1]),
            store["pins"][2],
            label("SET_B", 6, sig + " input", track(K_SB) - LABEL_W[0], sb[1], sb[2], sb[3])]
    return compose(tpl, NAME, W, "seq", interior, pins)
