# dorow_tap_1 (hs333)

Well tap. Ties VPB (n-well) to VPWR and VNB (p-substrate) to VGND; no logic.

| pin | direction | capacitance tt (pF) |
|---|---|---|
| VPWR, VGND | power, ground (met1 rails) | |
| VPB, VNB | n-well, p-substrate | |

## Sign-off

- Magic DRC (full) errors, alone / tapped / array: {'alone': 0, 'tapped': 0, 'array': 0}
- KLayout kit deck items, alone / tapped / array: {'alone': 0, 'tapped': 0, 'array': 0}
- netgen LVS against cells/cdl/dorow_tap_1.cdl: match
- retargeted from hd272: 1 -> 1 sites (CP-SAT minimum; z3 at one site less: unsat)

## Beside the kit

| | area um2 |
|---|---|
| dorow_tap_1 | 1.598 |
| kit sky130_fd_sc_hs__tapvpwrvgnd_1 (LEF) | 1.598 |
