# Retarget report: hd272 -> hs333

Forced changes to devices (R2.6): a device keeps W and L unless a rule forces a change.

| cell | device | size | old um | new um | rule |
|---|---|---|---|---|---|
| (none) | | | | | |

Widths (CP-SAT minimum, z3 proof of width - 1 site):

| cell | source sites | target sites | graph lower bound | z3 at width - 1 | z3 at width | grid snaps |
|---|---|---|---|---|---|---|
| dorow_inv_1 | 3 | 3 | 2 | unsat | sat | 0 |
| dorow_xor2_1 | 6 | 6 | 6 | unsat | sat | 0 |
| dorow_tap_1 | 1 | 1 | 1 | unsat | sat | 0 |
| dorow_dffsr_1 | 26 | 25 | 25 | unsat | sat | 0 |
