# dorow_inv_1 (hd272)

Inverter, drive strength 1. Static CMOS, nfet_01v8 and pfet_01v8.

Function: Y = !A

| pin | direction | capacitance tt (pF) |
|---|---|---|
| A | input | 0.00249 |
| Y | output | |
| VPWR, VGND | power, ground (met1 rails) | |
| VPB, VNB | n-well, p-substrate | |

## Sign-off

- Magic DRC (full) errors, alone / tapped / array: {'alone': 5, 'tapped': 0, 'array': 0}
- KLayout kit deck items, alone / tapped / array: {'alone': 0, 'tapped': 0, 'array': 0}
- netgen LVS against cells/cdl/dorow_inv_1.cdl: match

## Output levels (function check on the extracted netlist, every valid input state)

| corner | lowest high V | below VDD mV | highest low V | above 0 mV | limit mV | verdict |
|---|---|---|---|---|---|---|
| ss_100C_1v60 | 1.6000 | 0.0 | 0.0000 | 0.0 | 100.0 | pass |
| tt_025C_1v80 | 1.8000 | 0.0 | 0.0000 | 0.0 | 100.0 | pass |

## Beside the kit (Liberty figures, 50 ps input slew)

| | area um2 | worst tpd @5 fF ps | @20 fF ps | internal energy/cycle @5 fF fJ | leakage nW |
|---|---|---|---|---|---|
| dorow_inv_1 tt | 3.754 | 58.9 | 142.3 | 5.52 | 0.2555 |
| dorow_inv_1 ss | 3.754 | 71.9 | 178.5 | 4.80 | 1.4172 |
| kit sky130_fd_sc_hd__inv_1 tt | 3.754 | 63.4 | 148.6 | 5.56 | 0.0053 |

Thresholds: delay 50%-50%, slew 20-80%; internal energy excludes the load's C*V^2.
