# dorow_xor2_1 beside the kit (R5.2)

One ngspice bench per template at tt_025C_1v80 (dorow.bench.kitcompare; plan dorow/bench/bench_plan.yaml), ideal input ramps of 50 ps (20-80 %), every output loaded with the stated load (ours: X and X_N both, the kit cells: their one output). Worst tpd: the largest 50 %-50 % delay over every input edge that switches an output (A and B each toggled with the other input at 0 and at 1; a complementary pair switches together). Energy per cycle: the worst of the four toggle cycles (one input up and down, the other held), VDD x (charge from VPWR + charge each input source delivers from the start of its rising ramp to the start of its falling ramp): what a CMOS driver pays from its supply, so the charge our diffusion inputs B, B_N pass to the load is counted, and so is the gate charge of the kit's inputs; it includes the loads' C x VDD^2. Leakage: the mean over the valid input states of VDD x (current from VPWR + current out of every input held high), at gmin 1e-17 S (ngspice's default 1e-12 S sets a floor of about 2 pA per node); the same at 1e-19 S agrees within 2 %. The kit's SPICE netlists (libs.ref/sky130_fd_sc_hd/spice) carry no parasitics and no drain/source areas, so no junction capacitance: they flatter the kit; the rows 'Magic-extracted kit layout' are the same cells extracted by Magic from libs.ref/sky130_fd_sc_hd/mag as our cells are, the comparable figures. Liberty rows: the kit's tt Liberty at the same slew and loads; energy converted to the bench's definition: internal rise + fall of the worst group + the toggled input pin's own internal power + (C_load + C_pin) x VDD^2 (the hs Liberty's input-pin internal power is large and cannot be checked here: the hs library ships no SPICE). Area: LEF SIZE (ours, kit hd), Liberty (kit hs).

## hd272

| cell (netlist) | area um2 | worst tpd @5 fF ps | @20 fF ps | energy/cycle @5 fF fJ | leakage pW |
|---|---|---|---|---|---|
| dorow_xor2_1 (hd272, extracted) | 7.51 | 124.1 | 318.0 | 65.6 | 4.2 |
| dorow_xor2_1 + 2 x dorow_inv_1 (hd272, extracted) | 15.01 | 176.3 | 405.9 | 79.7 | 508.8 |
| kit sky130_fd_sc_hd__xor2_1 (kit SPICE) | 8.76 | 153.1 | 381.5 | 46.8 | 2.5 |
| kit sky130_fd_sc_hd__xor2_1 (Magic-extracted kit layout) | 8.76 | 183.9 | 412.0 | 59.6 | 2.4 |
| kit sky130_fd_sc_hd__xnor2_1 (kit SPICE) | 8.76 | 153.1 | 381.9 | 45.9 | 3.7 |
| kit sky130_fd_sc_hd__xnor2_1 (Magic-extracted kit layout) | 8.76 | 179.2 | 408.4 | 57.9 | 3.6 |
| kit sky130_fd_sc_hd__xor2_1 (Liberty tt) | 8.76 | 173.5 | 376.2 | 47.3 | 4.3 |
| kit sky130_fd_sc_hd__xnor2_1 (Liberty tt) | 8.76 | 179.7 | 403.9 | 56.9 | 2.1 |
| kit sky130_fd_sc_hs__xor2_1 (Liberty tt) | 12.79 | 138.8 | 296.3 | 97.6 | 76.9 |
| kit sky130_fd_sc_hs__xnor2_1 (Liberty tt) | 11.19 | 127.0 | 278.3 | 79.7 | 70.0 |

Our Liberty against this bench (an independent simulation, R11.2) at 50 ps / 5 fF: 32 of 32 delay tables within 5 % or 2 ps; the largest difference B->X_N positive_unate cell_rise: Liberty 113.5 ps, bench 112.9 ps.

## hs333

| cell (netlist) | area um2 | worst tpd @5 fF ps | @20 fF ps | energy/cycle @5 fF fJ | leakage pW |
|---|---|---|---|---|---|
| dorow_xor2_1 (hs333, extracted) | 9.59 | 125.0 | 319.0 | 66.7 | 4.2 |
| dorow_xor2_1 + 2 x dorow_inv_1 (hs333, extracted) | 19.18 | 178.6 | 408.1 | 81.5 | 508.8 |
| kit sky130_fd_sc_hd__xor2_1 (kit SPICE) | 8.76 | 153.1 | 381.5 | 46.8 | 2.5 |
| kit sky130_fd_sc_hd__xor2_1 (Magic-extracted kit layout) | 8.76 | 183.9 | 412.0 | 59.6 | 2.4 |
| kit sky130_fd_sc_hd__xnor2_1 (kit SPICE) | 8.76 | 153.1 | 381.9 | 45.9 | 3.7 |
| kit sky130_fd_sc_hd__xnor2_1 (Magic-extracted kit layout) | 8.76 | 179.2 | 408.4 | 57.9 | 3.6 |
| kit sky130_fd_sc_hd__xor2_1 (Liberty tt) | 8.76 | 173.5 | 376.2 | 47.3 | 4.3 |
| kit sky130_fd_sc_hd__xnor2_1 (Liberty tt) | 8.76 | 179.7 | 403.9 | 56.9 | 2.1 |
| kit sky130_fd_sc_hs__xor2_1 (Liberty tt) | 12.79 | 138.8 | 296.3 | 97.6 | 76.9 |
| kit sky130_fd_sc_hs__xnor2_1 (Liberty tt) | 11.19 | 127.0 | 278.3 | 79.7 | 70.0 |

Our Liberty against this bench (an independent simulation, R11.2) at 50 ps / 5 fF: 32 of 32 delay tables within 5 % or 2 ps; the largest difference B->X_N positive_unate cell_rise: Liberty 114.3 ps, bench 113.7 ps.

## What it shows

hd272: our cell gives X and X_N in 7.51 um2 against 8.76 um2 for the kit's hd xor2_1 alone; its worst delay is 124 / 318 ps at 5 / 20 fF against 184 / 412 ps for the extracted kit xor2_1 and 179 / 408 ps for xnor2_1, and costs 65.6 fJ per cycle against 59.6 fJ (two loaded outputs against one: the kit needs xor2_1 and xnor2_1, 117.5 fJ and 17.52 um2, for both polarities). Leakage 4.2 pW against 2.4 pW. Where only A and B exist, the two inverters that make A_N and B_N bring it to 15.01 um2, 176 / 406 ps, 79.7 fJ and 509 pW (our inverter's pfet_01v8 leaks; the kit uses pfet_01v8_hvt). hs333: our cell gives X and X_N in 9.59 um2 against 8.76 um2 for the kit's hd xor2_1 alone (12.79 um2 for the kit's hs xor2_1); its worst delay is 125 / 319 ps at 5 / 20 fF against 184 / 412 ps for the extracted kit xor2_1 and 179 / 408 ps for xnor2_1 (the kit's hs Liberty gives its xor2_1 139 / 296 ps), and costs 66.7 fJ per cycle against 59.6 fJ (two loaded outputs against one: the kit needs xor2_1 and xnor2_1, 117.5 fJ and 17.52 um2, for both polarities). Leakage 4.2 pW against 2.4 pW. Where only A and B exist, the two inverters that make A_N and B_N bring it to 19.18 um2, 179 / 408 ps, 81.5 fJ and 509 pW (our inverter's pfet_01v8 leaks; the kit uses pfet_01v8_hvt). The kit's own SPICE netlist of xor2_1 reads 153 ps where its extracted layout reads 184 ps: comparing extracted cells with the raw kit netlists would flatter the kit.

## Path check: OpenSTA on our Liberty against ngspice

Path: S -> U1 dorow_inv_1 -> SN; U2 dorow_xor2_1 with A = 1, A_N = 0 (tied), B = S, B_N = SN (its diffusion pair); U3 dorow_xor2_1 with A = U2.X, A_N = U2.X_N (its gate pair), B = 0, B_N = 1; U4 dorow_inv_1 on U3.X drives OUT = S with 5 fF; U3.X_N open. ngspice: the extracted netlists, an ideal ramp on S (50 ps, 20-80 %). OpenSTA: our Liberty of the corner, the same netlist in Verilog, the tied pins held by set_case_analysis, set_input_transition on S, set_load on OUT; the data arrival time at OUT for OUT rising and falling. Pass: STA within 15 % of ngspice for each edge.

| template | corner | OUT rise STA ps | ngspice ps | error | OUT fall STA ps | ngspice ps | error | verdict |
|---|---|---|---|---|---|---|---|---|
| hd272 | tt_025C_1v80 | 274.3 | 230.2 | +19.1 % | 336.7 | 275.9 | +22.0 % | FAIL |
| hd272 | ss_100C_1v60 | 462.5 | 396.1 | +16.8 % | 583.7 | 481.1 | +21.3 % | FAIL |
| hs333 | tt_025C_1v80 | 279.3 | 236.6 | +18.0 % | 343.9 | 282.5 | +21.8 % | FAIL |
| hs333 | ss_100C_1v60 | 472.3 | 407.7 | +15.9 % | 598.1 | 493.0 | +21.3 % | FAIL |

Diagnosis (no gate): the same path without U1, U2's pair driven by two ideal ramps at the same time (as the Liberty characterizes a pair, no skew between B and B_N):

- hd272 tt_025C_1v80: OUT rise: STA 219.9 ps, ngspice 205.9 ps (+6.8 %); OUT fall: STA 281.1 ps, ngspice 260.7 ps (+7.8 %)
- hs333 tt_025C_1v80: OUT rise: STA 224.3 ps, ngspice 211.4 ps (+6.1 %); OUT fall: STA 287.4 ps, ngspice 266.9 ps (+7.7 %)

Stage by stage along the worst STA path (hd272, tt_025C_1v80): each stage's delay is its output's arrival minus its input's (ps); ngspice takes the edge each net makes when OUT makes that edge; in slew is the 20-80 % time of the stage's input.

| OUT edge | stage (STA arc) | output edge | STA in slew | STA delay | ngspice in slew | ngspice delay | STA - ngspice | STA arrival | ngspice arrival |
|---|---|---|---|---|---|---|---|---|---|
| rise | U1 A->Y | SN fall | 50.0 | 56.3 | 50.0 | 24.2 | +32.1 | 56.3 | 24.2 |
| rise | U2 B_N->X_N | X1N rise | 44.6 | 71.5 | 19.2 | 71.7 | -0.2 | 127.8 | 96.0 |
| rise | U3 A_N->X | X2 fall | 140.1 | 83.3 | 167.2 | 72.4 | +10.8 | 211.1 | 168.4 |
| rise | U4 A->Y | OUT rise | 61.9 | 63.2 | 56.3 | 61.8 | +1.4 | 274.3 | 230.2 |
| fall | U1 A->Y | SN rise | 50.0 | 56.1 | 50.0 | 50.1 | +5.9 | 56.1 | 50.1 |
| fall | U2 B_N->X | X1 rise | 48.7 | 74.2 | 35.4 | 40.1 | +34.1 | 130.2 | 90.2 |
| fall | U3 A->X | X2 rise | 148.2 | 138.9 | 107.3 | 120.5 | +18.3 | 269.1 | 210.8 |
| fall | U4 A->Y | OUT fall | 164.6 | 67.6 | 130.0 | 65.2 | +2.5 | 336.7 | 275.9 |

Each differential stage alone (hd272, tt_025C_1v80; no gate): driven from the path's own waveforms with its downstream cells as in the path, delays (ps) from the 50 % point of the pair's later pin (the pin STA times the output from) to each output: both pins as ideal ramps together at the later pin's real 20-80 % time (what the Liberty tables describe); the later pin's real waveform with an ideal mirror on its partner; both real waveforms (the partner leading as it does in the path).

| S edge | stage | later pin | its slew | partner leads by | output | together | real later pin | real pair |
|---|---|---|---|---|---|---|---|---|
| rise | U2 | SN fall | 19.2 | 24.2 | X1 | 33.2 | 42.2 | 40.6 |
| rise | U2 | SN fall | 19.2 | 24.2 | X1N | 64.3 | 75.8 | 71.9 |
| fall | U2 | SN rise | 35.4 | 50.1 | X1 | 69.3 | 69.5 | 40.1 |
| fall | U2 | SN rise | 35.4 | 50.1 | X1N | 36.9 | 36.9 | -3.4 |
| rise | U3 | X1N rise | 167.2 | 31.3 | X2 | 89.1 | 72.6 | 72.4 |
| rise | U3 | X1N rise | 167.2 | 31.3 | X2N | 130.0 | 111.4 | 110.2 |
| fall | U3 | X1 rise | 107.3 | 43.5 | X2 | 105.2 | 120.6 | 120.5 |
| fall | U3 | X1 rise | 107.3 | 43.5 | X2N | 50.5 | 52.4 | 53.3 |

Stage by stage along the worst STA path (hs333, tt_025C_1v80): each stage's delay is its output's arrival minus its input's (ps); ngspice takes the edge each net makes when OUT makes that edge; in slew is the 20-80 % time of the stage's input.

| OUT edge | stage (STA arc) | output edge | STA in slew | STA delay | ngspice in slew | ngspice delay | STA - ngspice | STA arrival | ngspice arrival |
|---|---|---|---|---|---|---|---|---|---|
| rise | U1 A->Y | SN fall | 50.0 | 56.8 | 50.0 | 24.7 | +32.1 | 56.8 | 24.7 |
| rise | U2 B_N->X_N | X1N rise | 45.1 | 73.1 | 19.3 | 73.6 | -0.6 | 129.8 | 98.3 |
| rise | U3 A_N->X | X2 fall | 143.0 | 85.3 | 172.1 | 75.2 | +10.0 | 215.1 | 173.6 |
| rise | U4 A->Y | OUT rise | 63.4 | 64.2 | 58.6 | 63.1 | +1.1 | 279.3 | 236.6 |
| fall | U1 A->Y | SN rise | 50.0 | 56.7 | 50.0 | 50.9 | +5.7 | 56.7 | 50.9 |
| fall | U2 B_N->X | X1 rise | 49.4 | 76.2 | 36.4 | 41.4 | +34.8 | 132.8 | 92.3 |
| fall | U3 A->X | X2 rise | 151.4 | 142.5 | 110.6 | 123.9 | +18.6 | 275.3 | 216.2 |
| fall | U4 A->Y | OUT fall | 168.1 | 68.6 | 133.8 | 66.2 | +2.4 | 343.9 | 282.5 |

Each differential stage alone (hs333, tt_025C_1v80; no gate): driven from the path's own waveforms with its downstream cells as in the path, delays (ps) from the 50 % point of the pair's later pin (the pin STA times the output from) to each output: both pins as ideal ramps together at the later pin's real 20-80 % time (what the Liberty tables describe); the later pin's real waveform with an ideal mirror on its partner; both real waveforms (the partner leading as it does in the path).

| S edge | stage | later pin | its slew | partner leads by | output | together | real later pin | real pair |
|---|---|---|---|---|---|---|---|---|
| rise | U2 | SN fall | 19.3 | 24.7 | X1 | 33.9 | 43.2 | 41.6 |
| rise | U2 | SN fall | 19.3 | 24.7 | X1N | 66.1 | 77.8 | 73.7 |
| fall | U2 | SN rise | 36.4 | 50.9 | X1 | 71.4 | 71.6 | 41.3 |
| fall | U2 | SN rise | 36.4 | 50.9 | X1N | 38.2 | 38.1 | -3.3 |
| rise | U3 | X1N rise | 172.1 | 32.1 | X2 | 91.7 | 75.4 | 75.3 |
| rise | U3 | X1N rise | 172.1 | 32.1 | X2N | 133.9 | 116.0 | 114.7 |
| fall | U3 | X1 rise | 110.6 | 44.7 | X2 | 108.4 | 124.2 | 123.9 |
| fall | U3 | X1 rise | 110.6 | 44.7 | X2N | 52.2 | 54.2 | 55.0 |

### What the path check shows

The check fails: STA is pessimistic on every edge, worst hd272 tt_025C_1v80 OUT fall +22.0 % (limit 15 %). hd272 OUT rise: STA +44.1 ps in all, the largest part +32.1 ps in U1 A->Y (SN fall). hd272 OUT fall: STA +60.8 ps in all, the largest part +34.1 ps in U2 B_N->X (X1 rise). hd272 U2 with S rise: X1N 64.3 ps with the pair together at the later pin's slew, 75.8 ps with SN's real waveform, 71.9 ps with the partner leading by 24.2 ps. hd272 U2 with S fall: X1 69.3 ps with the pair together at the later pin's slew, 69.5 ps with SN's real waveform, 40.1 ps with the partner leading by 50.1 ps. hd272 U3 with S rise: X2 89.1 ps with the pair together at the later pin's slew, 72.6 ps with X1N's real waveform, 72.4 ps with the partner leading by 31.3 ps. hd272 U3 with S fall: X2 105.2 ps with the pair together at the later pin's slew, 120.6 ps with X1's real waveform, 120.5 ps with the partner leading by 43.5 ps. hs333 OUT rise: STA +42.7 ps in all, the largest part +32.1 ps in U1 A->Y (SN fall). hs333 OUT fall: STA +61.5 ps in all, the largest part +34.8 ps in U2 B_N->X (X1 rise). hs333 U2 with S rise: X1N 66.1 ps with the pair together at the later pin's slew, 77.8 ps with SN's real waveform, 73.7 ps with the partner leading by 24.7 ps. hs333 U2 with S fall: X1 71.4 ps with the pair together at the later pin's slew, 71.6 ps with SN's real waveform, 41.3 ps with the partner leading by 50.9 ps. hs333 U3 with S rise: X2 91.7 ps with the pair together at the later pin's slew, 75.4 ps with X1N's real waveform, 75.3 ps with the partner leading by 32.1 ps. hs333 U3 with S fall: X2 108.4 ps with the pair together at the later pin's slew, 124.2 ps with X1's real waveform, 123.9 ps with the partner leading by 44.7 ps. Why: a rising output of the PTL XOR2 needs both pins of its switching pair (one passes VDD - Vtn, the other pulls the other output down and so turns this output's pull-up on, or releases the device that still ties it to the 0); the Liberty therefore has arcs from both pins (each state under its own when) and STA times the output from the later pin with a table measured with the pair together. That is never optimistic for any skew between a pair, and pessimistic by up to the skew when the partner switches first, as S does against SN (an inverter delay) and U2.X_N against U2.X. The single-rail alternative (each output's function written as the mux of the pins its devices connect, (A&B_N)|(A_N&B)) lets STA drop the partner arcs under constants and is optimistic when the partner lags. Two further effects NLDM cannot carry: a diffusion input's driver sees the load its output drives through the pass device (the pin capacitance assumes the nominal output load), and a rising output's delay grows with the other output's load (the tables load both outputs alike); both make STA pessimistic here (U1 drives U2's diffusion pins while U2's outputs carry only U3's gates; U3.X_N is open) and optimistic where the outputs carry more. A shorter slew for the pass outputs would be optimistic where a pass-1 output drives a gate pair whose own pass device passes a 1 (the tail of the waveform delays it).
