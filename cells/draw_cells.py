"""How the source cells in cells/hd272/ were drawn (SPEC R3.4, R3.5).

Each cell is the row frame of the hd272 template (dorow.rowframe.frame) plus its own
interior, placed by hand in integer nm on the 5 nm grid. Shapes are painted in order the way
Magic paints: a later shape replaces what it overlaps on the same plane (a contact cuts the
diffusion and li1 around it), so the result is non-overlapping tiles as Magic stores them.

    PYTHONPATH=. python cells/draw_cells.py          # rewrite cells/hd272/*.mag
    PYTHONPATH=. python cells/draw_cells.py --check  # exit 1 if a committed file differs

Running it again reproduces the committed .mag files byte for byte.
"""
import sys
from pathlib import Path

from dorow import draw
from dorow.draw import compose, pin

sys.path.insert(0, str(Path(__file__).resolve().parent))   # draw_dffsr beside this file, however it is run
from draw_dffsr import dffsr_1                              # noqa: E402

OUT = Path(__file__).resolve().parent / "hd272"


def inv_1(tpl):
    """Inverter x1: nfet_01v8 W 0.65 L 0.15, pfet_01v8 W 1.00 L 0.15; 3 sites (1.38 um).

    One vertical gate at x 405..555. Sources on the left (li1 straps to the rails),
    drains on the right joined by the Y li1 column on track x 0.69; A's poly contact sits in
    the gap between the devices, its li1 pad on track x 0.23.
    Two sites do not fit: a contacted device needs 0.67 um of diffusion in x, the abutment
    half-spaces leave 0.65 um.
    """
    s = [
        # nfet, W 0.65: diffusion y 240..890 (polycont keeps licon.9 + psdm.5a from the pfet)
        ("ndiff", 145, 240, 815, 890),
        ("scnmos", 405, 240, 555, 890),
        ("ndiffc", 185, 300, 355, 470), ("ndiffc", 185, 660, 355, 830),     # source
        ("ndiffc", 605, 660, 775, 830),                                     # drain
        # pfet, W 1.00: diffusion y 1485..2485
        ("pdiff", 145, 1485, 815, 2485),
        ("scpmos", 405, 1485, 555, 2485),
        ("pdiffc", 185, 1545, 355, 1715), ("pdiffc", 185, 1885, 355, 2055),
        ("pdiffc", 185, 2225, 355, 2395),                                   # source
        ("pdiffc", 605, 1545, 775, 1715), ("pdiffc", 605, 1885, 775, 2055),  # drain
        # gate poly with the A contact pad between the devices
        ("poly", 405, 110, 555, 240), ("poly", 405, 890, 555, 1000),
        ("poly", 205, 1000, 555, 1330), ("poly", 405, 1330, 555, 1485),
        ("poly", 405, 2485, 555, 2615),
        ("polycont", 255, 1080, 425, 1250),
        # li1: source straps to the rails, Y column, A pad
        ("locali", 105, 85, 435, 830),
        ("locali", 105, 1545, 435, 2635),
        ("locali", 605, 580, 775, 2135),
        ("locali", 145, 1000, 425, 1330),
    ]
    # contacts last: they replace the diffusion, poly and li1 they sit in
    interior = [x for x in s if not x[0].endswith(("c", "cont"))] + [x for x in s if x[0].endswith(("c", "cont"))]
    half = 85
    pins = [pin("A", 1, "nsew signal input", 230, 1165, half),
            pin("Y", 2, "nsew signal output", 690, 1165, half)]
    return compose(tpl, "dorow_inv_1", 3 * 460, "logic", interior, pins)


def xor2_1(tpl):
    """PTL XOR2/XNOR2 x1 (cells/cdl/dorow_xor2_1.cdl), 6 sites (2.76 um).

    Pass devices, nfet_01v8 W 0.42 L 0.15, in one diffusion strip at y 0.235..0.655, walking
    the cycle X -[A_N]- B -[A]- X_N -[A_N]- B_N -[A]- X: contact columns X | B | X_N | B_N | X,
    gates A_N | A | A_N | A. X sits at both strip ends (it rises at the cell edges), B and B_N
    in between (pins only, nothing leaves them), X_N in the middle. Gates: the two A_N gates
    are contacted at level L0 (y 0.86) and joined in li1; the two A gate columns pass under
    that wire (poly) to level L1 (y 1.20) and are joined there, over the top of the A_N gate
    between them (gate pitch 0.48 so that an L1 pad clears the L0 pads beside it).
    X_N, enclosed by both gate joins, leaves through one short met1 jumper (c2 -> the X_N li1
    wire at level Lp, y 1.54). Pull-ups, pfet_01v8_hvt W 0.42 L 0.15, at y 1.945..2.365:
    X4 at the left (X outside, gate X_N, VPWR inside), X5 at the right (X_N, gate X, VPWR
    outside). Cross-coupling at Lp: X4's gate contact sits on the X_N wire that ends in X5's
    X_N contact; X5's gate contact sits on the right X riser. The two halves of X (left riser
    into X4, right riser into X5's gate) are joined by a second met1 jumper over the pfets,
    which is the only way past the two VPWR straps at this width.
    Pins on the li1 x tracks (0.23 + k 0.46): X 0.23, A_N/B/X_N 0.69, A 1.61, B_N 2.07, each
    clear of both jumpers. Straight free lines (tests/test_05b: the y stage needs none): y 1.200 and 2.475.
    """
    gates_n = (435, 915, 1395, 1875)          # g1 A_N, g2 A, g3 A_N, g4 A (x1; L = 150)
    s = [
        # pass devices
        ("ndiff", 135, 235, 2545, 655),
        *[("scnmos", x, 235, x + 150, 655) for x in gates_n],
        *[("poly", x, 105, x + 150, 235) for x in gates_n],           # end caps
        # L0: A_N gates g1, g3 contacted (pads 80 up/down), li1 wire over the A gate g2
        ("poly", 435, 655, 585, 780), ("poly", 375, 780, 645, 1110),
        ("poly", 1395, 655, 1545, 780), ("poly", 1335, 780, 1605, 1110),
        ("locali", 425, 780, 595, 1110), ("locali", 425, 860, 1635, 1030),
        # L1: A gate columns g2, g4 rise past L0, contacted, li1 wire over g3's top
        ("poly", 915, 655, 1065, 1120), ("poly", 855, 1120, 1125, 1450),
        ("poly", 1875, 655, 2025, 1120), ("poly", 1815, 1120, 2085, 1450),
        ("locali", 825, 1200, 2115, 1370),
        # contact li1: X left end (riser to X4), B, X_N (jumper), B_N (pin tail), X right end (riser)
        ("locali", 85, 280, 345, 610), ("locali", 85, 610, 255, 1990), ("locali", 85, 1990, 345, 2320),
        ("locali", 605, 280, 805, 610),
        ("locali", 1145, 335, 1315, 665),
        ("locali", 1595, 280, 2155, 610),
        ("locali", 2335, 280, 2505, 1790), ("locali", 2345, 1460, 2515, 1790),
        # Lp: X_N wire from X4's gate contact to X5's X_N contact; X5's gate contact on the riser
        ("poly", 375, 1460, 645, 1790), ("poly", 395, 1790, 545, 1945),
        ("poly", 2295, 1460, 2565, 1790), ("poly", 2215, 1620, 2365, 1945),
        ("locali", 425, 1460, 595, 1790), ("locali", 425, 1540, 2165, 1710),
        ("locali", 1995, 1540, 2165, 2320),
        # pull-ups
        ("pdiff", 135, 1945, 805, 2365), ("scpmoshvt", 395, 1945, 545, 2365),
        ("pdiff", 1955, 1945, 2625, 2365), ("scpmoshvt", 2215, 1945, 2365, 2365),
        ("poly", 395, 2365, 545, 2495), ("poly", 2215, 2365, 2365, 2495),
        ("locali", 595, 1990, 765, 2635), ("locali", 2415, 1990, 2585, 2635),     # VPWR straps
        # met1 jumpers: X_N (c2 up to the Lp wire); X (X4's drain, over the pfets, down to the riser)
        ("metal1", 1085, 385, 1375, 615), ("metal1", 1160, 615, 1300, 1510), ("metal1", 1085, 1510, 1375, 1740),
        ("metal1", 115, 2040, 405, 2270), ("metal1", 405, 2130, 2490, 2270),
        ("metal1", 2350, 1510, 2490, 2130), ("metal1", 2275, 1280, 2565, 1510),
    ]
    licons = [
        ("ndiffc", 175, 360, 345, 530), ("ndiffc", 635, 360, 805, 530), ("ndiffc", 1145, 415, 1315, 585),
        ("ndiffc", 1595, 360, 1765, 530), ("ndiffc", 2335, 360, 2505, 530),
        ("polycont", 425, 860, 595, 1030), ("polycont", 1385, 860, 1555, 1030),
        ("polycont", 905, 1200, 1075, 1370), ("polycont", 1865, 1200, 2035, 1370),
        ("polycont", 425, 1540, 595, 1710), ("polycont", 2345, 1540, 2515, 1710),
        ("pdiffc", 175, 2070, 345, 2240), ("pdiffc", 595, 2070, 765, 2240),
        ("pdiffc", 1995, 2070, 2165, 2240), ("pdiffc", 2415, 2070, 2585, 2240),
    ]
    vias = [("viali", 1145, 415, 1315, 585), ("viali", 1145, 1540, 1315, 1710),     # X_N jumper
            ("viali", 175, 2070, 345, 2240), ("viali", 2335, 1310, 2505, 1480)]     # X jumper
    # paint order: shapes, then licons (they cut the diffusion/poly/li around them), then vias
    interior = s + licons + vias
    half = 85
    pins = [pin("A", 1, "nsew signal input", 1610, 1285, half),
            pin("A_N", 2, "nsew signal input", 690, 945, half),
            pin("B", 3, "nsew signal input", 690, 500, half),
            pin("B_N", 4, "nsew signal input", 2070, 500, half),
            pin("X", 5, "nsew signal output", 230, 500, half),
            pin("X_N", 6, "nsew signal output", 690, 1625, half)]
    return compose(tpl, "dorow_xor2_1", 6 * 460, "logic", interior, pins)


def tap_1(tpl):
    """Well tap, 1 site (0.46 um): p+ tap (psubdiff) strapped by li1 to VGND, n+ tap
    (nsubdiff) to VPWR, each inside its tap implant band (psd.5b/nsd.5b 0.125 in);
    one contact on the p+ tap (its psdm band is 0.735 high), two on the n+ tap."""
    s = [
        ("psubdiff", 135, 330, 325, 790),
        ("nsubdiff", 135, 1500, 325, 2390),
        ("locali", 145, 85, 315, 725),
        ("locali", 145, 1540, 315, 2635),
        ("psubdiffcont", 145, 475, 315, 645),
        ("nsubdiffcont", 145, 1620, 315, 1790), ("nsubdiffcont", 145, 2100, 315, 2270),
    ]
    interior = [x for x in s if not x[0].endswith("cont")] + [x for x in s if x[0].endswith("cont")]
    return compose(tpl, "dorow_tap_1", 460, "tap", interior, [])


CELLS = (inv_1, xor2_1, tap_1, dffsr_1)


if __name__ == "__main__":
    sys.exit(draw.main(CELLS, OUT, sys.argv[1:]))
