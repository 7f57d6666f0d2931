# Dense test cells of the retargeter (SPEC R2): latches and flip-flops drawn by the
# project as tightly as a library designer draws them (draw_<stem>.py writes <name>.mag), each
# with a hand-written CDL (<name>.cdl). Kit cells are never inputs of any test.
# max_sites: the widest a library designer would draw the cell on hd272; on hs333 the
# retargeted cell may take at most one site more than on hd272.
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
