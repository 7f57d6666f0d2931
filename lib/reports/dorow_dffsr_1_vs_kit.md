# dorow_dffsr_1 beside the kit's dfbbp_1 (R5.2)

One ngspice session per netlist and corner (dorow.bench.kitdff; plan dorow/bench/bench_plan.yaml kit_compare_dff), every netlist on the same stimulus: ideal ramps of 50 ps (20-80 %) on CLK, D, SET_B and RESET_B, Q and Q_N both loaded with 5 fF or 20 fF, delays 50 %-50 %. CLK->Q and CLK->Q_N: a 4 ns clock after a reset, D changing a quarter period before the rising edge. Setup and hold of D (Liberty sense: rise_constraint for D rising), each by bisection with the same criterion for every netlist: a run fails when Q ends off the value the edge must store or CLK->Q is more than 10 % over the run with D 0.8 ns from the edge (the kit Liberty's violation_delay_degrade_pct is 10); the bracket -0.8 .. 0.8 ns, 11 steps, the smallest passing offset reported (resolution 0.78 ps); a negative hold: D may change before the edge. Energy per cycle: 40 cycles of a fixed pseudo-random D stream (seed 7, a toggle with probability 0.1 per cycle), VDD x charge from VPWR per cycle with 5 fF on Q and Q_N (the loads' C x VDD^2 included); apart, VDD x the charge the CLK and D drivers deliver while rising or high (what a CMOS driver pays). Leakage: the mean over every reachable state (SET_B, RESET_B, CLK, D and the stored value; SET_B and RESET_B both low as each cell's priority: ours clears, the kit's dfbbp_1 presets) of VDD x (current from VPWR + current out of every input held high), each state's operating point seeded with the node voltages of a run that reaches it, at gmin 1e-17 S; the same at 1e-19 S agrees within 2 %. The kit's SPICE netlist carries no parasitics and no drain/source areas (it flatters the kit); the Magic-extracted kit layout is extracted as our cells are, the comparable row. Liberty rows: the kit's hd Liberty and its hs Liberty (of the bench's corners, the kit ships the hs Liberty at tt_025C_1v80) at the same slew and loads, setup and hold at (CLK slew, D slew) = (50, 50) ps interpolated in the kit's constraint tables; energy from the internal power tables: CLK's rise + fall each cycle, per toggle (probability 0.1) the mean rise/fall internal power of Q, of Q_N (related CLK, 5 fF) and of D plus C_load x VDD^2, drivers C_CLK x VDD^2 + 0.1 / 2 x C_D x VDD^2 (a model, not a measurement); leakage cell_leakage_power. Area: LEF SIZE (ours, kit hd), Liberty (kit hs). Beside each kit figure, ours against it: percent for delay, energy, leakage and area, ps for setup and hold (which cross zero).

## hd272 tt_025C_1v80

| cell (netlist) | CLK->Q rise @5 fF ps | CLK->Q fall @5 fF ps | CLK->Q_N rise @5 fF ps | CLK->Q_N fall @5 fF ps | CLK->Q rise @20 fF ps | CLK->Q fall @20 fF ps | CLK->Q_N rise @20 fF ps | CLK->Q_N fall @20 fF ps |
|---|---|---|---|---|---|---|---|---|
| dorow_dffsr_1 (hd272, extracted) | 151.8 | 324.1 | 457.6 | 414.7 | 240.7 | 417.1 | 541.4 | 498.3 |
| kit sky130_fd_sc_hd__dfbbp_1 (kit SPICE) | 341.3 (-56 %) | 297.7 (+9 %) | 274.7 (+67 %) | 292.4 (+42 %) | 451.4 (-47 %) | 348.1 (+20 %) | 389.8 (+39 %) | 362.3 (+38 %) |
| kit sky130_fd_sc_hd__dfbbp_1 (Magic-extracted kit layout) | 549.3 (-72 %) | 445.4 (-27 %) | 406.9 (+12 %) | 480.3 (-14 %) | 659.7 (-64 %) | 500.0 (-17 %) | 524.4 (+3 %) | 559.8 (-11 %) |
| kit sky130_fd_sc_hd__dfbbp_1 (Liberty tt_025C_1v80) | 509.8 (-70 %) | 441.1 (-27 %) | 402.7 (+14 %) | 446.9 (-7 %) | 603.0 (-60 %) | 495.9 (-16 %) | 512.0 (+6 %) | 527.5 (-6 %) |
| kit sky130_fd_sc_hs__dfbbp_1 (Liberty tt_025C_1v80) | 353.8 (-57 %) | 282.7 (+15 %) | 258.5 (+77 %) | 302.5 (+37 %) | 417.7 (-42 %) | 327.7 (+27 %) | 335.1 (+62 %) | 367.6 (+36 %) |
| dorow_dffsr_1 (our Liberty tt_025C_1v80) | 151.2 (+0 %) | 324.2 (-0 %) | 458.2 (-0 %) | 413.5 (+0 %) | 240.5 (+0 %) | 415.6 (+0 %) | 542.2 (-0 %) | 495.8 (+1 %) |

| cell (netlist) | setup D rise ps | setup D fall ps | hold D rise ps | hold D fall ps |
|---|---|---|---|---|
| dorow_dffsr_1 (hd272, extracted) | 404.7 | 195.3 | -42.2 | -131.3 |
| kit sky130_fd_sc_hd__dfbbp_1 (kit SPICE) | 56.3 (+348) | 128.1 (+67) | -36.7 (-5) | -81.2 (-50) |
| kit sky130_fd_sc_hd__dfbbp_1 (Magic-extracted kit layout) | 64.8 (+340) | 190.6 (+5) | -51.6 (+9) | -101.6 (-30) |
| kit sky130_fd_sc_hd__dfbbp_1 (Liberty tt_025C_1v80) | 75.1 (+330) | 177.1 (+18) | -50.7 (+9) | -94.3 (-37) |
| kit sky130_fd_sc_hs__dfbbp_1 (Liberty tt_025C_1v80) | 97.9 (+307) | 148.2 (+47) | 8.8 (-51) | -19.3 (-112) |
| dorow_dffsr_1 (our Liberty tt_025C_1v80) | 406.8 (-2) | 211.2 (-16) | -43.6 (+1) | -146.4 (+15) |

| cell (netlist) | area um2 | energy/cycle VPWR @5 fF fJ | CLK + D drivers fJ | leakage pW |
|---|---|---|---|---|
| dorow_dffsr_1 (hd272, extracted) | 32.53 | 29.7 | 20.5 | 594.1 |
| kit sky130_fd_sc_hd__dfbbp_1 (kit SPICE) | 32.53 (+0 %) | 27.6 (+8 %) | 4.6 (+351 %) | 22.4 (+2550 %) |
| kit sky130_fd_sc_hd__dfbbp_1 (Magic-extracted kit layout) | 32.53 (+0 %) | 56.8 (-48 %) | 7.1 (+188 %) | 22.0 (+2596 %) |
| kit sky130_fd_sc_hd__dfbbp_1 (Liberty tt_025C_1v80) | 32.53 (+0 %) | 52.6 (-44 %) | 6.1 (+239 %) | 13.6 (+4282 %) |
| kit sky130_fd_sc_hs__dfbbp_1 (Liberty tt_025C_1v80) | 43.16 (-25 %) | 62.8 (-53 %) | 10.4 (+98 %) | 638.9 (-7 %) |
| dorow_dffsr_1 (our Liberty tt_025C_1v80) | 32.53 (+0 %) | 21.7 (+37 %) | 21.1 (-2 %) | 594.0 (+0 %) |

Energy stream: 40 cycles, 8 toggles of D.

## hd272 ss_100C_1v60

| cell (netlist) | CLK->Q rise @5 fF ps | CLK->Q fall @5 fF ps | CLK->Q_N rise @5 fF ps | CLK->Q_N fall @5 fF ps | CLK->Q rise @20 fF ps | CLK->Q fall @20 fF ps | CLK->Q_N rise @20 fF ps | CLK->Q_N fall @20 fF ps |
|---|---|---|---|---|---|---|---|---|
| dorow_dffsr_1 (hd272, extracted) | 243.5 | 492.9 | 717.9 | 658.5 | 363.2 | 628.2 | 829.6 | 781.4 |
| kit sky130_fd_sc_hd__dfbbp_1 (kit SPICE) | 537.4 (-55 %) | 476.8 (+3 %) | 438.0 (+64 %) | 457.9 (+44 %) | 689.8 (-47 %) | 553.2 (+14 %) | 600.4 (+38 %) | 562.0 (+39 %) |
| kit sky130_fd_sc_hd__dfbbp_1 (Magic-extracted kit layout) | 900.2 (-73 %) | 737.0 (-33 %) | 671.1 (+7 %) | 784.9 (-16 %) | 1052.3 (-65 %) | 818.7 (-23 %) | 838.7 (-1 %) | 902.3 (-13 %) |
| kit sky130_fd_sc_hd__dfbbp_1 (Liberty ss_100C_1v60) | 962.1 (-75 %) | 890.7 (-45 %) | 786.5 (-9 %) | 858.3 (-23 %) | 1110.3 (-67 %) | 992.7 (-37 %) | 960.4 (-14 %) | 997.9 (-22 %) |
| dorow_dffsr_1 (our Liberty ss_100C_1v60) | 242.6 (+0 %) | 491.7 (+0 %) | 717.9 (-0 %) | 657.0 (+0 %) | 362.3 (+0 %) | 625.3 (+0 %) | 830.0 (-0 %) | 778.0 (+0 %) |

| cell (netlist) | setup D rise ps | setup D fall ps | hold D rise ps | hold D fall ps |
|---|---|---|---|---|
| dorow_dffsr_1 (hd272, extracted) | 587.5 | 310.2 | -70.3 | -194.5 |
| kit sky130_fd_sc_hd__dfbbp_1 (kit SPICE) | 97.7 (+490) | 224.2 (+86) | -66.4 (-4) | -138.3 (-56) |
| kit sky130_fd_sc_hd__dfbbp_1 (Magic-extracted kit layout) | 127.3 (+460) | 348.4 (-38) | -102.3 (+32) | -174.2 (-20) |
| kit sky130_fd_sc_hd__dfbbp_1 (Liberty ss_100C_1v60) | 152.4 (+435) | 404.0 (-94) | -109.7 (+39) | -211.3 (+17) |
| dorow_dffsr_1 (our Liberty ss_100C_1v60) | 607.2 (-20) | 329.9 (-20) | -73.4 (+3) | -214.3 (+20) |

| cell (netlist) | area um2 | energy/cycle VPWR @5 fF fJ | CLK + D drivers fJ | leakage pW |
|---|---|---|---|---|
| dorow_dffsr_1 (hd272, extracted) | 32.53 | 23.8 | 15.9 | 3628.4 |
| kit sky130_fd_sc_hd__dfbbp_1 (kit SPICE) | 32.53 (+0 %) | 21.2 (+12 %) | 3.5 (+354 %) | 17.3 (+20898 %) |
| kit sky130_fd_sc_hd__dfbbp_1 (Magic-extracted kit layout) | 32.53 (+0 %) | 45.1 (-47 %) | 5.5 (+187 %) | 41.7 (+8593 %) |
| kit sky130_fd_sc_hd__dfbbp_1 (Liberty ss_100C_1v60) | 32.53 (+0 %) | 38.3 (-38 %) | 4.4 (+257 %) | 21880.9 (-83 %) |
| dorow_dffsr_1 (our Liberty ss_100C_1v60) | 32.53 (+0 %) | 17.6 (+35 %) | 16.3 (-2 %) | 3628.4 (+0 %) |

Energy stream: 40 cycles, 8 toggles of D.

## hs333 tt_025C_1v80

| cell (netlist) | CLK->Q rise @5 fF ps | CLK->Q fall @5 fF ps | CLK->Q_N rise @5 fF ps | CLK->Q_N fall @5 fF ps | CLK->Q rise @20 fF ps | CLK->Q fall @20 fF ps | CLK->Q_N rise @20 fF ps | CLK->Q_N fall @20 fF ps |
|---|---|---|---|---|---|---|---|---|
| dorow_dffsr_1 (hs333, extracted) | 156.9 | 336.8 | 475.3 | 426.1 | 246.2 | 431.8 | 558.6 | 510.3 |
| kit sky130_fd_sc_hd__dfbbp_1 (kit SPICE) | 341.3 (-54 %) | 297.7 (+13 %) | 274.7 (+73 %) | 292.4 (+46 %) | 451.4 (-45 %) | 348.1 (+24 %) | 389.8 (+43 %) | 362.3 (+41 %) |
| kit sky130_fd_sc_hd__dfbbp_1 (Magic-extracted kit layout) | 549.3 (-71 %) | 445.4 (-24 %) | 406.9 (+17 %) | 480.3 (-11 %) | 659.7 (-63 %) | 500.0 (-14 %) | 524.4 (+7 %) | 559.8 (-9 %) |
| kit sky130_fd_sc_hd__dfbbp_1 (Liberty tt_025C_1v80) | 509.8 (-69 %) | 441.1 (-24 %) | 402.7 (+18 %) | 446.9 (-5 %) | 603.0 (-59 %) | 495.9 (-13 %) | 512.0 (+9 %) | 527.5 (-3 %) |
| kit sky130_fd_sc_hs__dfbbp_1 (Liberty tt_025C_1v80) | 353.8 (-56 %) | 282.7 (+19 %) | 258.5 (+84 %) | 302.5 (+41 %) | 417.7 (-41 %) | 327.7 (+32 %) | 335.1 (+67 %) | 367.6 (+39 %) |
| dorow_dffsr_1 (our Liberty tt_025C_1v80) | 156.2 (+0 %) | 336.7 (+0 %) | 475.8 (-0 %) | 425.0 (+0 %) | 245.9 (+0 %) | 430.1 (+0 %) | 559.5 (-0 %) | 507.8 (+1 %) |

| cell (netlist) | setup D rise ps | setup D fall ps | hold D rise ps | hold D fall ps |
|---|---|---|---|---|
| dorow_dffsr_1 (hs333, extracted) | 425.0 | 204.7 | -43.8 | -137.5 |
| kit sky130_fd_sc_hd__dfbbp_1 (kit SPICE) | 56.3 (+369) | 128.1 (+77) | -36.7 (-7) | -81.2 (-56) |
| kit sky130_fd_sc_hd__dfbbp_1 (Magic-extracted kit layout) | 64.8 (+360) | 190.6 (+14) | -51.6 (+8) | -101.6 (-36) |
| kit sky130_fd_sc_hd__dfbbp_1 (Liberty tt_025C_1v80) | 75.1 (+350) | 177.1 (+28) | -50.7 (+7) | -94.3 (-43) |
| kit sky130_fd_sc_hs__dfbbp_1 (Liberty tt_025C_1v80) | 97.9 (+327) | 148.2 (+56) | 8.8 (-53) | -19.3 (-118) |
| dorow_dffsr_1 (our Liberty tt_025C_1v80) | 428.7 (-4) | 221.0 (-16) | -45.6 (+2) | -153.5 (+16) |

| cell (netlist) | area um2 | energy/cycle VPWR @5 fF fJ | CLK + D drivers fJ | leakage pW |
|---|---|---|---|---|
| dorow_dffsr_1 (hs333, extracted) | 39.96 | 31.1 | 21.7 | 594.1 |
| kit sky130_fd_sc_hd__dfbbp_1 (kit SPICE) | 32.53 (+23 %) | 27.6 (+13 %) | 4.6 (+376 %) | 22.4 (+2550 %) |
| kit sky130_fd_sc_hd__dfbbp_1 (Magic-extracted kit layout) | 32.53 (+23 %) | 56.8 (-45 %) | 7.1 (+204 %) | 22.0 (+2596 %) |
| kit sky130_fd_sc_hd__dfbbp_1 (Liberty tt_025C_1v80) | 32.53 (+23 %) | 52.6 (-41 %) | 6.1 (+257 %) | 13.6 (+4282 %) |
| kit sky130_fd_sc_hs__dfbbp_1 (Liberty tt_025C_1v80) | 43.16 (-7 %) | 62.8 (-50 %) | 10.4 (+108 %) | 638.9 (-7 %) |
| dorow_dffsr_1 (our Liberty tt_025C_1v80) | 39.96 (+0 %) | 22.8 (+37 %) | 22.2 (-2 %) | 594.0 (+0 %) |

Energy stream: 40 cycles, 8 toggles of D.

## hs333 ss_100C_1v60

| cell (netlist) | CLK->Q rise @5 fF ps | CLK->Q fall @5 fF ps | CLK->Q_N rise @5 fF ps | CLK->Q_N fall @5 fF ps | CLK->Q rise @20 fF ps | CLK->Q fall @20 fF ps | CLK->Q_N rise @20 fF ps | CLK->Q_N fall @20 fF ps |
|---|---|---|---|---|---|---|---|---|
| dorow_dffsr_1 (hs333, extracted) | 252.4 | 512.1 | 744.9 | 676.4 | 373.1 | 650.3 | 856.0 | 799.7 |
| kit sky130_fd_sc_hd__dfbbp_1 (kit SPICE) | 537.4 (-53 %) | 476.8 (+7 %) | 438.0 (+70 %) | 457.9 (+48 %) | 689.8 (-46 %) | 553.2 (+18 %) | 600.4 (+43 %) | 562.0 (+42 %) |
| kit sky130_fd_sc_hd__dfbbp_1 (Magic-extracted kit layout) | 900.2 (-72 %) | 737.0 (-31 %) | 671.1 (+11 %) | 784.9 (-14 %) | 1052.3 (-65 %) | 818.7 (-21 %) | 838.7 (+2 %) | 902.3 (-11 %) |
| kit sky130_fd_sc_hd__dfbbp_1 (Liberty ss_100C_1v60) | 962.1 (-74 %) | 890.7 (-42 %) | 786.5 (-5 %) | 858.3 (-21 %) | 1110.3 (-66 %) | 992.7 (-34 %) | 960.4 (-11 %) | 997.9 (-20 %) |
| dorow_dffsr_1 (our Liberty ss_100C_1v60) | 250.9 (+1 %) | 510.9 (+0 %) | 744.9 (+0 %) | 674.3 (+0 %) | 371.6 (+0 %) | 647.2 (+0 %) | 856.4 (-0 %) | 795.7 (+1 %) |

| cell (netlist) | setup D rise ps | setup D fall ps | hold D rise ps | hold D fall ps |
|---|---|---|---|---|
| dorow_dffsr_1 (hs333, extracted) | 606.2 | 326.6 | -72.7 | -206.3 |
| kit sky130_fd_sc_hd__dfbbp_1 (kit SPICE) | 97.7 (+509) | 224.2 (+102) | -66.4 (-6) | -138.3 (-68) |
| kit sky130_fd_sc_hd__dfbbp_1 (Magic-extracted kit layout) | 127.3 (+479) | 348.4 (-22) | -102.3 (+30) | -174.2 (-32) |
| kit sky130_fd_sc_hd__dfbbp_1 (Liberty ss_100C_1v60) | 152.4 (+454) | 404.0 (-77) | -109.7 (+37) | -211.3 (+5) |
| dorow_dffsr_1 (our Liberty ss_100C_1v60) | 635.0 (-29) | 347.1 (-21) | -76.3 (+4) | -225.1 (+19) |

| cell (netlist) | area um2 | energy/cycle VPWR @5 fF fJ | CLK + D drivers fJ | leakage pW |
|---|---|---|---|---|
| dorow_dffsr_1 (hs333, extracted) | 39.96 | 25.0 | 16.7 | 3628.1 |
| kit sky130_fd_sc_hd__dfbbp_1 (kit SPICE) | 32.53 (+23 %) | 21.2 (+18 %) | 3.5 (+379 %) | 17.3 (+20897 %) |
| kit sky130_fd_sc_hd__dfbbp_1 (Magic-extracted kit layout) | 32.53 (+23 %) | 45.1 (-45 %) | 5.5 (+203 %) | 41.7 (+8592 %) |
| kit sky130_fd_sc_hd__dfbbp_1 (Liberty ss_100C_1v60) | 32.53 (+23 %) | 38.3 (-35 %) | 4.4 (+277 %) | 21880.9 (-83 %) |
| dorow_dffsr_1 (our Liberty ss_100C_1v60) | 39.96 (+0 %) | 18.5 (+35 %) | 17.1 (-2 %) | 3628.0 (+0 %) |

Energy stream: 40 cycles, 8 toggles of D.

## What it shows

hd272 tt_025C_1v80: area 32.53 um2 against 32.53 um2 (larger). Worst CLK->Q/Q_N against the extracted kit dfbbp_1: 458 against 549 ps at 5 fF (faster), 541 against 660 ps at 20 fF (faster); the kit's own SPICE netlist reads 341 ps at 5 fF. Worst setup 405 ps against 191 ps; setup + hold window 363 (D rise) / 64 (D fall) ps against 13 / 89 ps. Energy per cycle from VPWR 29.7 fJ against 56.8 fJ (less), the CLK and D drivers 20.5 fJ against 7.1 fJ (more). Leakage 594 pW against 22 pW. The kit's tt_025C_1v80 Liberty gives the cell 14 pW of leakage, 0.62 times what its extracted layout leaks here. hd272 ss_100C_1v60: area 32.53 um2 against 32.53 um2 (larger). Worst CLK->Q/Q_N against the extracted kit dfbbp_1: 718 against 900 ps at 5 fF (faster), 830 against 1052 ps at 20 fF (faster); the kit's own SPICE netlist reads 537 ps at 5 fF. Worst setup 588 ps against 348 ps; setup + hold window 517 (D rise) / 116 (D fall) ps against 25 / 174 ps. Energy per cycle from VPWR 23.8 fJ against 45.1 fJ (less), the CLK and D drivers 15.9 fJ against 5.5 fJ (more). Leakage 3628 pW against 42 pW. The kit's ss_100C_1v60 Liberty gives the cell 21881 pW of leakage, 5.2e+02 times what its extracted layout leaks here. hs333 tt_025C_1v80: area 39.96 um2 against 32.53 um2 (larger). Worst CLK->Q/Q_N against the extracted kit dfbbp_1: 475 against 549 ps at 5 fF (faster), 559 against 660 ps at 20 fF (faster); the kit's own SPICE netlist reads 341 ps at 5 fF. Worst setup 425 ps against 191 ps; setup + hold window 381 (D rise) / 67 (D fall) ps against 13 / 89 ps. Energy per cycle from VPWR 31.1 fJ against 56.8 fJ (less), the CLK and D drivers 21.7 fJ against 7.1 fJ (more). Leakage 594 pW against 22 pW. The kit's tt_025C_1v80 Liberty gives the cell 14 pW of leakage, 0.62 times what its extracted layout leaks here. hs333 ss_100C_1v60: area 39.96 um2 against 32.53 um2 (larger). Worst CLK->Q/Q_N against the extracted kit dfbbp_1: 745 against 900 ps at 5 fF (faster), 856 against 1052 ps at 20 fF (faster); the kit's own SPICE netlist reads 537 ps at 5 fF. Worst setup 606 ps against 348 ps; setup + hold window 534 (D rise) / 120 (D fall) ps against 25 / 174 ps. Energy per cycle from VPWR 25.0 fJ against 45.1 fJ (less), the CLK and D drivers 16.7 fJ against 5.5 fJ (more). Leakage 3628 pW against 42 pW. The kit's ss_100C_1v60 Liberty gives the cell 21881 pW of leakage, 5.2e+02 times what its extracted layout leaks here. Why: every device of ours is a standard-threshold nfet_01v8 / pfet_01v8, where the kit's pull-ups are pfet_01v8_hvt: ours leaks more and its pull-ups are stronger. Our Q and Q_N are each one inverter from a storage node (s1 and the slave AOI's output); the kit's Q is two inverters and its Q_N one behind its slave storage node. Our CLK pin drives the two-finger clock inverter and four clocked devices (eight gates) where the kit's drives one inverter: our clock driver pays more. Our master stores on an AOI21 whose pull-up is two 0.42 um pfets in series, on the path D rising crosses before the edge. The kit's own SPICE netlist has no parasitics and no junction areas and reads faster than its extracted layout: only the extracted rows compare like with like.
