# dorow_dffsr_1 (hs333)

Positive-edge D flip-flop with asynchronous active-low set and reset, outputs Q and Q_N, drive 1 (SPEC R3.3). Static CMOS, nfet_01v8 and pfet_01v8: a master-slave pair of clocked inverters and AOI21 storage gates, the outputs buffered from the storage nodes. RESET_B = 0 clears (Q = 0), SET_B = 0 presets (Q = 1); both low: reset wins (Q = 0, Q_N = 1).

Function: RESET_B low (clear) forces Q = 0, Q_N = 1; SET_B low (preset) forces Q = 1, Q_N = 0 while clear is inactive; both active: Q = 0, Q_N = 1 (clear wins); when one lets go while the other is active, the other takes effect at once; otherwise Q takes D at the rising edge of CLK.

| pin | direction | capacitance tt (pF) |
|---|---|---|
| CLK | input | 0.00676 |
| D | input | 0.00164 |
| RESET_B | input | 0.00188 |
| SET_B | input | 0.00465 |
| Q | output | |
| Q_N | output | |
| VPWR, VGND | power, ground (met1 rails) | |
| VPB, VNB | n-well, p-substrate | |

## Sign-off

- Magic DRC (full) errors, alone / tapped / array: {'alone': 47, 'tapped': 0, 'array': 0}
- KLayout kit deck items, alone / tapped / array: {'alone': 0, 'tapped': 0, 'array': 0}
- netgen LVS against cells/cdl/dorow_dffsr_1.cdl: match
- retargeted from hd272: 26 -> 25 sites (CP-SAT minimum; z3 at one site less: unsat)

## Sequential figures (each corner's Liberty; delays at 50 ps input transition and 5 fF, timing checks at 50 ps on both pins)

| figure | ss_100C_1v60 | tt_025C_1v80 |
|---|---|---|
| CLK -> Q (rising_edge), rise / fall ps | 250.9 / 510.9 | 156.2 / 336.7 |
| RESET_B -> Q (clear), rise / fall ps | 814.7 / 869.1 | 515.6 / 567.5 |
| SET_B -> Q (preset), rise ps | 689.3 | 438.8 |
| CLK -> Q_N (rising_edge), rise / fall ps | 744.9 / 674.3 | 475.8 / 425.0 |
| RESET_B -> Q_N (preset), rise / fall ps | 408.2 / 550.7 | 273.5 / 358.4 |
| SET_B -> Q_N (clear), fall ps | 424.3 | 282.2 |
| min pulse CLK, high / low ps | 494.5 / 738.5 | 341.2 / 521.0 |
| setup D to CLK, D rise / fall ps | 635.0 / 347.1 | 428.7 / 221.0 |
| hold D to CLK, D rise / fall ps | -76.3 / -225.1 | -45.6 / -153.5 |
| recovery RESET_B to CLK, RESET_B rise ps | 658.9 | 451.1 |
| removal RESET_B to CLK, RESET_B rise ps | -194.1 | -126.9 |
| min pulse RESET_B, low ps | 399.0 | 278.8 |
| recovery SET_B to CLK, SET_B rise ps | 78.5 | 38.4 |
| removal SET_B to CLK, SET_B rise ps | -17.1 | -11.3 |
| min pulse SET_B, low ps | 513.8 | 354.6 |
| capacitance CLK, D, RESET_B, SET_B fF | 6.6 / 1.6 / 1.8 / 4.6 | 6.8 / 1.6 / 1.9 / 4.6 |
| leakage over the states, mean / min / max pW | 3628.0 / 2973.2 / 4183.7 | 594.0 / 519.1 / 663.9 |

- sequence check ss_100C_1v60: 62 steps on the extracted netlist against the Verilog model, pass
- sequence check tt_025C_1v80: 62 steps on the extracted netlist against the Verilog model, pass
- its near-edge steps sit at the Liberty's setup, hold, recovery or removal + margin from the clock edge, its pulses at min_pulse_width + margin; each must do its work

## Output levels (function check on the extracted netlist, every step of the sequence)

| corner | lowest high V | below VDD mV | highest low V | above 0 mV | limit mV | verdict |
|---|---|---|---|---|---|---|
| ss_100C_1v60 | 1.5999 | 0.1 | 0.0001 | 0.1 | 100.0 | pass |
| tt_025C_1v80 | 1.8000 | 0.0 | 0.0000 | 0.0 | 100.0 | pass |

## Beside the kit

| | area um2 |
|---|---|
| dorow_dffsr_1 | 39.960 |
| kit sky130_fd_sc_hs__dfbbp_1 (LEF) | 43.157 |

## Beside the kit (ngspice bench, 50 ps input ramps)

| corner | cell (netlist) | worst CLK->Q/Q_N @5 fF ps | @20 fF ps | setup rise / fall ps | hold rise / fall ps | energy/cycle fJ | leakage pW |
|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | dorow_dffsr_1 (hs333, extracted) | 475.3 | 558.6 | 425.0 / 204.7 | -43.8 / -137.5 | 31.1 | 594.1 |
| tt_025C_1v80 | kit sky130_fd_sc_hd__dfbbp_1 (Magic-extracted kit layout) | 549.3 | 659.7 | 64.8 / 190.6 | -51.6 / -101.6 | 56.8 | 22.0 |
| tt_025C_1v80 | kit sky130_fd_sc_hd__dfbbp_1 (Liberty tt_025C_1v80) | 509.8 | 603.0 | 75.1 / 177.1 | -50.7 / -94.3 | 52.6 | 13.6 |
| ss_100C_1v60 | dorow_dffsr_1 (hs333, extracted) | 744.9 | 856.0 | 606.2 / 326.6 | -72.7 / -206.3 | 25.0 | 3628.1 |
| ss_100C_1v60 | kit sky130_fd_sc_hd__dfbbp_1 (Magic-extracted kit layout) | 900.2 | 1052.3 | 127.3 / 348.4 | -102.3 / -174.2 | 45.1 | 41.7 |
| ss_100C_1v60 | kit sky130_fd_sc_hd__dfbbp_1 (Liberty ss_100C_1v60) | 962.1 | 1110.3 | 152.4 / 404.0 | -109.7 / -211.3 | 38.3 | 21880.9 |

Energy per cycle from VPWR at 10 % data activity, loads' C x VDD^2 included; leakage: mean over the reachable states. Details: lib/reports/dorow_dffsr_1_vs_kit.md.
