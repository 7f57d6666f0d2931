"""Test cell case_tie (SPEC R2): a constant cell drawn on hd272, HI tied to VPWR and LO tied to
VGND, each through a short poly resistor (Magic type `rmp`, extracted as the device
sky130_fd_pr__res_generic_po, GDS POLYSHORT 66/15 over poly). No transistors. Circuit and
resistor sizes: case_tie.cdl (hand-written).

    PYTHONPATH=. python tests/cases/dense/draw_tie.py          # rewrite case_tie.mag
    PYTHONPATH=. python tests/cases/dense/draw_tie.py --check  # exit 1 if the file differs

Running it again reproduces the committed .mag byte for byte.
"""
import sys
from dataclasses import replace
from pathlib import Path

from dorow import draw
from dorow.draw import compose, pin

SITES = 3

ROW_H = 2720
PC = 170              # licon.1: poly contact 0.17 x 0.17
PC_POLY_X = 80        # licon.8a: poly past the contact 0.08 in one direction (x) ...
PC_POLY_Y = 50        # licon.8: ... and 0.05 in the other (y)
PC_LI_X = 80          # li.5: li1 past the contact 0.08 in one direction (x)
R_W, R_L = 150, 210   # rmp body: w 0.15 (poly.1a), l 0.21 (the poly.2 gap between the two pads)
# Poly contacts keep 0.235 from the row edges and the cell's left edge: their NPC (the contact
# grown by 0.1, sky130A.tech cifoutput) then keeps 0.135, half of npc.2 0.27, from any neighbour's.
PC_RAIL_X1 = 235      # rail-side contacts (x); the output-side contacts sit 0.37 to their right
PC_OUT_X1 = PC_RAIL_X1 + PC + PC_POLY_X + R_L + PC_POLY_X    # 775: poly pads 0.21 apart (poly.2)
PC_VGND_Y1 = 235      # VGND-side contact
PC_LO_Y1 = 255        # LO contact: its li1 keeps li.3 0.17 from the VGND rail's li1 (top 0.085)
PIN_X = 1150          # the pins' li1 column, centred on the li1 x track 0.23 + 2 * 0.46


def _mirror(shape):
    """A shape of the lower half mirrored about the row's middle (the upper half)."""
    layer, x1, y1, x2, y2 = shape
    return layer, x1, ROW_H - y2, x2, ROW_H - y1


def _half(pc_rail_y1, pc_out_y1):
    """One resistor, drawn for the lower half (LO to VGND): [(layer, x1, y1, x2, y2)] in paint
    order, the rail-side li1 reaching down to the rail's li1 (top at y 0.085)."""
    gx1, lx1 = PC_RAIL_X1, PC_OUT_X1
    gy1, ly1 = pc_rail_y1, pc_out_y1
    pad_g = ("poly", gx1 - PC_POLY_X, gy1 - PC_POLY_Y, gx1 + PC + PC_POLY_X, gy1 + PC + PC_POLY_Y)
    pad_l = ("poly", lx1 - PC_POLY_X, ly1 - PC_POLY_Y, lx1 + PC + PC_POLY_X, ly1 + PC + PC_POLY_Y)
    # rmp body between the pads, centred in both pads' y ranges: its two ends are its terminals
    ry1 = (max(pad_g[2], pad_l[2]) + min(pad_g[4], pad_l[4]) - R_W) // 2
    body = ("rmp", pad_g[3], ry1, pad_l[1], ry1 + R_W)
    assert body[3] - body[1] == R_L and ry1 + R_W <= min(pad_g[4], pad_l[4])
    rail_li = ("locali", gx1 - PC_LI_X, 85, gx1 + PC + PC_LI_X, gy1 + PC)
    out_li = ("locali", lx1 - PC_LI_X, ly1, PIN_X + 85, ly1 + PC)
    return [pad_g, pad_l, body, rail_li, out_li], [("polycont", gx1, gy1, gx1 + PC, gy1 + PC),
                                                   ("polycont", lx1, ly1, lx1 + PC, ly1 + PC)]


def case_tie(tpl):
    """Constant cell: HI = VPWR and LO = VGND, each through one poly resistor, 3 sites (1.38 um).

    Each half holds one horizontal resistor next to its rail (the upper half is the lower half
    mirrored about the row's middle):

        rail li1 | poly contact | rmp  w 0.15 l 0.21 | poly contact | pin li1 -> column at x 1.15

    The rail-side contact's li1 (0.08 past it in x, li.5) runs down/up onto the rail's li1; the
    two poly pads (0.08 past their contacts in x, 0.05 in y) face each other 0.21 apart (poly.2)
    across the rmp body, which lies inside both pads' y ranges, so it meets poly at exactly its
    two ends. The two NPC regions (0.17 apart) are bridged by Magic (cifoutput bridge 0.27).
    Each pin's li1 wraps its contact 0.08 in x (li.5) and leads to a column on the li1 x track
    0.23 + 2 * 0.46; the landing spots sit 0.14 (m1.2) plus the pad clear of the met1 rails.

    LO's column rises to y 1.39 and its label covers it from y 0.415: with the two lower contacts
    (y 0.235-0.425) it leaves no straight horizontal line across the n half free of contacts and
    pin labels (as in every dense case).
    """
    lower, lower_pc = _half(PC_VGND_Y1, PC_LO_Y1)
    upper, upper_pc = [_mirror(s) for s in lower], [_mirror(s) for s in lower_pc]
    lo_top, lo_y1 = 1390, 415        # LO column top; label bottom: its pad keeps m1.2 from the VGND rail
    hi_y2 = 2305                     # HI label top: its pad keeps m1.2 from the VPWR rail
    s = lower + upper + [
        ("locali", PIN_X - 85, PC_LO_Y1 + PC, PIN_X + 85, lo_top),           # LO column
        ("locali", PIN_X - 85, hi_y2 - PC, PIN_X + 85, ROW_H - PC_LO_Y1 - PC),   # HI column
    ]
    interior = s + lower_pc + upper_pc
    lo = pin("LO", 2, "nsew signal output", PIN_X, lo_y1 + 85, 85)
    pins = [pin("HI", 1, "nsew signal output", PIN_X, hi_y2 - 85, 85),
            replace(lo, rect=lo.rect.moved(PIN_X - 85, lo_y1, PIN_X + 85, lo_top))]
    return compose(tpl, "case_tie", SITES * 460, "logic", interior, pins)


if __name__ == "__main__":
    sys.exit(draw.main([case_tie], Path(__file__).resolve().parent, sys.argv[1:]))
