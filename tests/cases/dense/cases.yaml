# Dense test cells of the retargeter (SPEC R2): latches and flip-flops drawn by the
# project as tightly as a library designer draws them (draw_<stem>.py writes <name>.mag), each
# with a hand-written CDL (<name>.cdl). Kit cells are never inputs of any test.
# max_sites: the widest a library designer would draw the cell on hd272; on hs333 the
# retargeted cell may take at most one site more than on hd272.
# free_line: why the cell's n half may keep a straight horizontal line free of fixed-height
# shapes (every other case has none there, so its row can only stretch along a staircase).
# Pins are drawn the way other designers draw them: labels as wide as their li1, several labels
# on one pin, widths of an odd number of 5 nm units (R2.5: a router lands on a pin's li1 shape).
cases:
  - name: case_latch
    draw: draw_latch.py
    description: positive-level D latch (transparent while GATE = 1), static CMOS
    max_sites: 12
  - name: case_dff
    draw: draw_dff.py
    description: positive-edge master-slave D flip-flop, static CMOS
    max_sites: 16
  - name: case_dffr
    draw: draw_dffr.py
    description: positive-edge D flip-flop with asynchronous active-low reset, static CMOS
    max_sites: 20
  - name: case_tie
    draw: draw_tie.py
    description: constant cell, HI tied to VPWR and LO to VGND each through a poly resistor (rmp)
    max_sites: 3
    free_line: two resistors and two pins, no device; nothing fills its n half
  - name: case_dffsr
    draw: draw_dffsr.py
    description: positive-edge D flip-flop with asynchronous active-low set and reset (reset wins), outputs Q and Q_N, static CMOS
    max_sites: 26
  - name: case_fa
    draw: draw_fa.py
    description: one-bit full adder (SUM, COUT of A, B, CIN), static CMOS mirror adder, 28 devices
    max_sites: 16
  - name: case_sdff
    draw: draw_sdff.py
    description: positive-edge scan D flip-flop (at the rising CLK edge Q takes D while SCE = 0, SCD while SCE = 1), outputs Q and Q_N, static CMOS, 38 devices
    max_sites: 24
