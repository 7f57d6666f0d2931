# dorow_inv_1 (hs333)

Inverter, drive strength 1. Static CMOS, nfet_01v8 and pfet_01v8.

Function: Y = !A

| pin | direction | capacitance tt (pF) |
|---|---|---|
| A | input | 0.00258 |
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

## Leakage and limits (each corner's Liberty)

- leakage: VPWR power of an operating point per valid state, extrapolated to gmin = 0 from ops at gmin 1e-12 and 1e-13 S (ngspice's gmin across every junction draws a few pW per node at 1.8 V, above a PTL cell's own leakage); the same figure within 1% with both gmin values times 0.01 or 1e-06 (test_06)
- limits: one rule per corner from its own tables (linear between indices), a usable rectangle of input slew and load in which no output transition exceeds T = 1.5 ns (SPEC R6.3): C_fast = the largest load at which no arc into the output exceeds T at the smallest slew index; each input max_transition = the largest slew (at most the largest index) at which none of its arcs exceeds T at load 0.5 x C_fast of its output (a cell keeps that share of the load it drives with sharp inputs and gives up input slew for it: a pass device passes its input ramp); each output max_transition = T and max_capacitance = the largest load at which no arc into it exceeds T at any slew up to its related pin's max_transition (the top load index if none does)

| corner | state | leakage pW |
|---|---|---|
| ss_100C_1v60 | !A | 6.552 |
| ss_100C_1v60 | A | 2822.774 |
| tt_025C_1v80 | !A | 0.205 |
| tt_025C_1v80 | A | 504.409 |

| corner | pin | direction | max_transition ns | max_capacitance fF |
|---|---|---|---|---|
| ss_100C_1v60 | A | input | 1.500 |  |
| ss_100C_1v60 | Y | output | 1.500 | 135.804 |
| tt_025C_1v80 | A | input | 1.500 |  |
| tt_025C_1v80 | Y | output | 1.500 | 176.187 |

## Beside the kit (Liberty figures, 50 ps input slew)

| | area um2 | worst tpd @5 fF ps | @20 fF ps | internal energy/cycle @5 fF fJ | leakage nW |
|---|---|---|---|---|---|
| dorow_inv_1 tt | 4.795 | 59.3 | 142.7 | 5.74 | 0.2523 |
| dorow_inv_1 ss | 4.795 | 72.4 | 179.0 | 4.98 | 1.4147 |
| kit sky130_fd_sc_hs__inv_1 tt | 4.795 | 48.1 | 111.6 | 13.50 | 0.1563 |

Thresholds: delay 50%-50%, slew 20-80%; internal energy excludes the load's C*V^2.
