# dorow_xor2_1 beside the kit (R5.2)

One ngspice bench per template at tt_025C_1v80 (dorow.bench.kitcompare; plan dorow/bench/bench_plan.yaml), ideal input ramps of 50 ps (20-80 %), every output loaded with the stated load (ours: X and X_N both, the kit cells: their one output). Worst tpd: the largest 50 %-50 % delay over every input edge that switches an output (A and B each toggled with the other input at 0 and at 1; a complementary pair switches together). Energy per cycle: the worst of the four toggle cycles (one input up and down, the other held), VDD x (charge from VPWR + charge each input source delivers from the start of its rising ramp to the start of its falling ramp): what a CMOS driver pays from its supply, so the charge our diffusion inputs B, B_N pass to the load is counted, and so is the gate charge of the kit's inputs; it includes the loads' C x VDD^2. Leakage: the mean over the valid input states of VDD x (current from VPWR + current out of every input held high), at gmin 1e-15 S (ngspice's default 1e-12 S sets a floor of about 2 pA per node); the same at 1e-17 S agrees within 2 %. The kit's SPICE netlists (libs.ref/sky130_fd_sc_hd/spice) carry no parasitics and no drain/source areas, so no junction capacitance: they flatter the kit; the rows 'Magic-extracted kit layout' are the same cells extracted by Magic from libs.ref/sky130_fd_sc_hd/mag as our cells are, the comparable figures. Liberty rows: the kit's tt Liberty at the same slew and loads; energy converted to the bench's definition: internal rise + fall of the worst group + the toggled input pin's own internal power + (C_load + C_pin) x VDD^2 (the hs Liberty's input-pin internal power is large and cannot be checked here: the hs library ships no SPICE). Area: LEF SIZE (ours, kit hd), Liberty (kit hs).

## hd272

| cell (netlist) | area um2 | worst tpd @5 fF ps | @20 fF ps | energy/cycle @5 fF fJ | leakage pW |
|---|---|---|---|---|---|
| dorow_xor2_1 (hd272, extracted) | 7.51 | 124.1 | 318.0 | 65.6 | 4.2 |
| dorow_xor2_1 + 2 x dorow_inv_1 (hd272, extracted) | 15.01 | 176.3 | 405.9 | 79.7 | 508.8 |
| kit sky130_fd_sc_hd__xor2_1 (kit SPICE) | 8.76 | 153.1 | 381.5 | 46.8 | 2.5 |
| kit sky130_fd_sc_hd__xor2_1 (Magic-extracted kit layout) | 8.76 | 183.9 | 412.0 | 59.6 | 2.4 |
| kit sky130_fd_sc_hd__xnor2_1 (kit SPICE) | 8.76 | 153.1 | 381.9 | 45.9 | 3.7 |
| kit sky130_fd_sc_hd__xnor2_1 (Magic-extracted kit layout) | 8.76 | 179.2 | 408.4 | 57.9 | 3.7 |
| kit sky130_fd_sc_hd__xor2_1 (Liberty tt) | 8.76 | 173.5 | 376.2 | 47.3 | 4.3 |
| kit sky130_fd_sc_hd__xnor2_1 (Liberty tt) | 8.76 | 179.7 | 403.9 | 56.9 | 2.1 |
| kit sky130_fd_sc_hs__xor2_1 (Liberty tt) | 12.79 | 138.8 | 296.3 | 97.6 | 76.9 |
| kit sky130_fd_sc_hs__xnor2_1 (Liberty tt) | 11.19 | 127.0 | 278.3 | 79.7 | 70.0 |

Our Liberty against this bench (an independent simulation, R11.2) at 50 ps / 5 fF: 32 of 32 delay tables within 5 % or 2 ps; the largest difference B->X_N positive_unate cell_rise: Liberty 113.5 ps, bench 112.9 ps.

## hs333

| cell (netlist) | area um2 | worst tpd @5 fF ps | @20 fF ps | energy/cycle @5 fF fJ | leakage pW |
|---|---|---|---|---|---|
| dorow_xor2_1 (hs333, extracted) | 9.59 | 127.2 | 321.2 | 67.5 | 4.2 |
| dorow_xor2_1 + 2 x dorow_inv_1 (hs333, extracted) | 19.18 | 181.8 | 411.4 | 82.8 | 508.8 |
| kit sky130_fd_sc_hd__xor2_1 (kit SPICE) | 8.76 | 153.1 | 381.5 | 46.8 | 2.5 |
| kit sky130_fd_sc_hd__xor2_1 (Magic-extracted kit layout) | 8.76 | 183.9 | 412.0 | 59.6 | 2.4 |
| kit sky130_fd_sc_hd__xnor2_1 (kit SPICE) | 8.76 | 153.1 | 381.9 | 45.9 | 3.7 |
| kit sky130_fd_sc_hd__xnor2_1 (Magic-extracted kit layout) | 8.76 | 179.2 | 408.4 | 57.9 | 3.7 |
| kit sky130_fd_sc_hd__xor2_1 (Liberty tt) | 8.76 | 173.5 | 376.2 | 47.3 | 4.3 |
| kit sky130_fd_sc_hd__xnor2_1 (Liberty tt) | 8.76 | 179.7 | 403.9 | 56.9 | 2.1 |
| kit sky130_fd_sc_hs__xor2_1 (Liberty tt) | 12.79 | 138.8 | 296.3 | 97.6 | 76.9 |
| kit sky130_fd_sc_hs__xnor2_1 (Liberty tt) | 11.19 | 127.0 | 278.3 | 79.7 | 70.0 |

Our Liberty against this bench (an independent simulation, R11.2) at 50 ps / 5 fF: 32 of 32 delay tables within 5 % or 2 ps; the largest difference B->X_N positive_unate cell_rise: Liberty 116.9 ps, bench 116.3 ps.

## What it shows

hd272: our cell gives X and X_N in 7.51 um2 against 8.76 um2 for the kit's hd xor2_1 alone; its worst delay is 124 / 318 ps at 5 / 20 fF against 184 / 412 ps for the extracted kit xor2_1 and 179 / 408 ps for xnor2_1, and costs 65.6 fJ per cycle against 59.6 fJ (two loaded outputs against one: the kit needs xor2_1 and xnor2_1, 117.5 fJ and 17.52 um2, for both polarities). Leakage 4.2 pW against 2.4 pW. Where only A and B exist, the two inverters that make A_N and B_N bring it to 15.01 um2, 176 / 406 ps, 79.7 fJ and 509 pW (our inverter's pfet_01v8 leaks; the kit uses pfet_01v8_hvt). hs333: our cell gives X and X_N in 9.59 um2 against 8.76 um2 for the kit's hd xor2_1 alone (12.79 um2 for the kit's hs xor2_1); its worst delay is 127 / 321 ps at 5 / 20 fF against 184 / 412 ps for the extracted kit xor2_1 and 179 / 408 ps for xnor2_1 (the kit's hs Liberty gives its xor2_1 139 / 296 ps), and costs 67.5 fJ per cycle against 59.6 fJ (two loaded outputs against one: the kit needs xor2_1 and xnor2_1, 117.5 fJ and 17.52 um2, for both polarities). Leakage 4.2 pW against 2.4 pW. Where only A and B exist, the two inverters that make A_N and B_N bring it to 19.18 um2, 182 / 411 ps, 82.8 fJ and 509 pW (our inverter's pfet_01v8 leaks; the kit uses pfet_01v8_hvt). The kit's own SPICE netlist of xor2_1 reads 153 ps where its extracted layout reads 184 ps: comparing extracted cells with the raw kit netlists would flatter the kit.

## Path check: OpenSTA on our Liberty against ngspice

Path: S -> U1 dorow_inv_1 -> SN; U2 dorow_xor2_1 with A = 1, A_N = 0 (tied), B = S, B_N = SN (its diffusion pair); U3 dorow_xor2_1 with A = U2.X, A_N = U2.X_N (its gate pair), B = 0, B_N = 1; U4 dorow_inv_1 on U3.X drives OUT = S with 5 fF; U3.X_N open. ngspice: the extracted netlists, an ideal ramp on S (50 ps, 20-80 %). OpenSTA: our Liberty of the corner, the same netlist in Verilog, the tied pins held by set_case_analysis, set_input_transition on S, set_load on OUT; the data arrival time at OUT for OUT rising and falling. Pass: STA within 15 % of ngspice for each edge.

| template | corner | OUT rise STA ps | ngspice ps | error | OUT fall STA ps | ngspice ps | error | verdict |
|---|---|---|---|---|---|---|---|---|
| hd272 | tt_025C_1v80 | 275.6 | 230.2 | +19.7 % | 336.7 | 275.9 | +22.0 % | FAIL |
| hd272 | ss_100C_1v60 | 462.5 | 396.1 | +16.8 % | 602.9 | 481.1 | +25.3 % | FAIL |
| hs333 | tt_025C_1v80 | 285.7 | 242.4 | +17.8 % | 352.2 | 288.2 | +22.2 % | FAIL |
| hs333 | ss_100C_1v60 | 483.1 | 420.6 | +14.9 % | 635.8 | 505.4 | +25.8 % | FAIL |

Diagnosis (no gate): the same path without U1, U2's pair driven by two ideal ramps at the same time (as the Liberty characterizes a pair, no skew between B and B_N):

- hd272 tt_025C_1v80: OUT rise: STA 220.0 ps, ngspice 205.9 ps (+6.8 %); OUT fall: STA 281.2 ps, ngspice 260.7 ps (+7.8 %)
- hs333 tt_025C_1v80: OUT rise: STA 228.7 ps, ngspice 217.1 ps (+5.3 %); OUT fall: STA 295.3 ps, ngspice 273.2 ps (+8.1 %)

Arrivals along the worst STA path (hd272, tt_025C_1v80): net edge, STA arrival / slew, ngspice arrival / slew (ps; the ngspice net edge is the one the net makes when OUT makes that edge).

| OUT edge | STA pin | net edge | STA arrival | STA slew | ngspice arrival | ngspice slew |
|---|---|---|---|---|---|---|
| rise | U1/Y | SN rise (ngspice: fall) | 56.1 | 48.7 | 24.2 | 19.2 |
| rise | U2/X_N | X1N rise | 129.1 | 140.1 | 96.0 | 167.2 |
| rise | U3/X | X2 fall | 212.4 | 61.9 | 168.4 | 56.3 |
| rise | U4/Y | OUT rise | 275.6 | 54.7 | 230.2 | 55.9 |
| fall | U1/Y | SN rise | 56.1 | 48.7 | 50.1 | 35.4 |
| fall | U2/X | X1 rise | 130.2 | 148.2 | 90.2 | 107.3 |
| fall | U3/X | X2 rise | 269.1 | 164.6 | 210.8 | 130.0 |
| fall | U4/Y | OUT fall | 336.7 | 52.0 | 275.9 | 49.7 |

Arrivals along the worst STA path (hs333, tt_025C_1v80): net edge, STA arrival / slew, ngspice arrival / slew (ps; the ngspice net edge is the one the net makes when OUT makes that edge).

| OUT edge | STA pin | net edge | STA arrival | STA slew | ngspice arrival | ngspice slew |
|---|---|---|---|---|---|---|
| rise | U1/Y | SN rise (ngspice: fall) | 57.1 | 49.8 | 25.0 | 19.3 |
| rise | U2/X_N | X1N rise | 133.3 | 147.5 | 99.9 | 176.8 |
| rise | U3/X | X2 fall | 220.7 | 64.7 | 178.2 | 61.3 |
| rise | U4/Y | OUT rise | 285.7 | 55.9 | 242.4 | 57.1 |
| fall | U1/Y | SN rise | 57.1 | 49.8 | 51.0 | 36.7 |
| fall | U2/X | X1 rise | 135.5 | 153.4 | 94.1 | 111.0 |
| fall | U3/X | X2 rise | 282.5 | 173.8 | 221.1 | 139.0 |
| fall | U4/Y | OUT fall | 352.2 | 54.0 | 288.2 | 51.5 |
