# dorow_inv_1 (hs333)

Inverter, drive strength 1. Static CMOS, nfet_01v8 and pfet_01v8.

Function: Y = !A

| pin | direction | capacitance tt (pF) |
|---|---|---|
| A | input | 0.00268 |
| Y | output | |
| VPWR, VGND | power, ground (met1 rails) | |
| VPB, VNB | n-well, p-substrate | |

## Sign-off

- Magic DRC (full) errors, alone / tapped / array: {'alone': 5, 'tapped': 0, 'array': 0}
- KLayout kit deck items, alone / tapped / array: {'alone': 0, 'tapped': 0, 'array': 0}
- netgen LVS against cells/cdl/dorow_inv_1.cdl: match
- retargeted from hd272: 3 -> 3 sites (CP-SAT minimum; z3 at one site less: unsat)

## Output levels (function check on the extracted netlist, every valid input state)

| corner | lowest high V | below VDD mV | highest low V | above 0 mV | limit mV | verdict |
|---|---|---|---|---|---|---|
| ss_100C_1v60 | 1.6000 | 0.0 | 0.0000 | 0.0 | 100.0 | pass |
| tt_025C_1v80 | 1.8000 | 0.0 | 0.0000 | 0.0 | 100.0 | pass |

## Beside the kit (Liberty figures, 50 ps input slew)

| | area um2 | worst tpd @5 fF ps | @20 fF ps | internal energy/cycle @5 fF fJ | leakage nW |
|---|---|---|---|---|---|
| dorow_inv_1 tt | 4.795 | 59.7 | 143.1 | 5.89 | 0.2555 |
| dorow_inv_1 ss | 4.795 | 72.9 | 179.6 | 5.12 | 1.4173 |
| kit sky130_fd_sc_hs__inv_1 tt | 4.795 | 48.1 | 111.6 | 13.50 | 0.1563 |

Thresholds: delay 50%-50%, slew 20-80%; internal energy excludes the load's C*V^2.
