# dorow_xor2_1 (hs333)

Differential pass-transistor XOR2/XNOR2 with cross-coupled level-restoring pull-ups (the multiple-input PTL XOR thesis, sections 2-4-5 and III-3, Figures 2.14 and 3.6a). A and A_N drive the gates of four nfet_01v8 pass devices; B and B_N drive their diffusions; two small pfet_01v8_hvt pull-ups, each gated by the other output, restore the outputs to full swing. Every input pair must be complementary.

Function: X = (A&!A_N&B_N&!B)|(!A&A_N&B&!B_N), X_N = (A&!A_N&B&!B_N)|(!A&A_N&B_N&!B)

| pin | direction | capacitance tt (pF) |
|---|---|---|
| A | input | 0.00187 |
| A_N | input | 0.00165 |
| B | input | 0.00678 |
| B_N | input | 0.00684 |
| X | output | |
| X_N | output | |
| VPWR, VGND | power, ground (met1 rails) | |
| VPB, VNB | n-well, p-substrate | |

## Sign-off

- Magic DRC (full) errors, alone / tapped / array: {'alone': 10, 'tapped': 0, 'array': 0}
- KLayout kit deck items, alone / tapped / array: {'alone': 0, 'tapped': 0, 'array': 0}
- netgen LVS against cells/cdl/dorow_xor2_1.cdl: match
- retargeted from hd272: 6 -> 6 sites (CP-SAT minimum; z3 at one site less: unsat)

## How the inputs were driven

- A_N is always the inverse of A: the two switch together, same slew, opposite ways; only states in which every pair is complementary are applied
- B_N is always the inverse of B: the two switch together, same slew, opposite ways; only states in which every pair is complementary are applied
- B, B_N drive pass-device diffusions: their capacitance is what a driver delivers, including the load it charges through the pass device
- inputs: ideal voltage sources with linear ramps (no driving cell); input slew = 20-80 % time of the ramp
- complementary pairs (X_N = !X inputs) switch together: the partner the opposite way, same slew, same time; the other inputs held in a sensitizing state; every state applied has each pair complementary
- timing: arcs from the output functions over the cell's pins (a pin reaches an output if flipping it with its partner held changes the output); one group per related pin, output, sense and state of the other inputs (when/sdf_cond), no when where the arc holds in every state; every arc measured with its pair switching together
- PTL XOR2: a rising output needs both pins of its switching pair (one passes VDD - Vtn, the other turns its pull-up on through the other output, or releases the device still connecting it to the 0), so both pins reach both outputs and STA times an output from the later pin of a pair: never optimistic for any skew between the pair, pessimistic when the partner switches first; a falling output follows one pin, a late partner slows it (its pull-up still on), which the later-pin rule covers
- not modelled by NLDM (the tables assume): each diffusion input's driver sees the load its output drives through the pass device (pin capacitance taken with 0.005 pF on every output: pessimistic below, optimistic above); a rising output waits for the other output to fall, so its delay grows with the other output's load (both outputs carry the table load)
- pin capacitance: |charge the input source delivers over its edge| / VDD, outputs loaded; gate inputs at the grid point nearest 0.05 ns, 0.005 pF; diffusion inputs at exactly that slew and load, including the charge they deliver through the pass device
- internal_power: VPWR energy of the event shared by the outputs switching in it, minus 1/2 C V^2 of each output load; may be negative for pass arcs, whose load is charged by the input's driver, not VPWR
- internal_power: one group per timing group (related pin, output, when), the output's share of its event's energy; both pins of a complementary pair carry it, so a tool toggling both counts an event twice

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
| ss_100C_1v60 | !A&A_N&!B&B_N | 4.239 |
| ss_100C_1v60 | !A&A_N&B&!B_N | 7.145 |
| ss_100C_1v60 | A&!A_N&!B&B_N | 7.145 |
| ss_100C_1v60 | A&!A_N&B&!B_N | 4.240 |
| tt_025C_1v80 | !A&A_N&!B&B_N | 4.108 |
| tt_025C_1v80 | !A&A_N&B&!B_N | 4.109 |
| tt_025C_1v80 | A&!A_N&!B&B_N | 4.109 |
| tt_025C_1v80 | A&!A_N&B&!B_N | 4.108 |

| corner | pin | direction | max_transition ns | max_capacitance fF |
|---|---|---|---|---|
| ss_100C_1v60 | A | input | 1.500 |  |
| ss_100C_1v60 | A_N | input | 1.500 |  |
| ss_100C_1v60 | B | input | 0.778 |  |
| ss_100C_1v60 | B_N | input | 0.778 |  |
| ss_100C_1v60 | X | output | 1.500 | 16.270 |
| ss_100C_1v60 | X_N | output | 1.500 | 16.380 |
| tt_025C_1v80 | A | input | 1.500 |  |
| tt_025C_1v80 | A_N | input | 1.500 |  |
| tt_025C_1v80 | B | input | 0.854 |  |
| tt_025C_1v80 | B_N | input | 0.854 |  |
| tt_025C_1v80 | X | output | 1.500 | 28.970 |
| tt_025C_1v80 | X_N | output | 1.500 | 29.088 |

## Beside the kit (Liberty figures, 50 ps input slew)

| | area um2 | worst tpd @5 fF ps | @20 fF ps | internal energy/cycle @5 fF fJ | leakage nW |
|---|---|---|---|---|---|
| dorow_xor2_1 tt | 9.590 | 125.1 | 319.1 | 0.50 | 0.0041 |
| dorow_xor2_1 ss | 9.590 | 223.2 | 597.1 | 1.15 | 0.0057 |
| kit sky130_fd_sc_hs__xor2_1 tt | 12.787 | 138.8 | 296.3 | 37.79 | 0.0769 |

Thresholds: delay 50%-50%, slew 20-80%; internal energy excludes the load's C*V^2.

## Beside the kit (ngspice bench, tt_025C_1v80, 50 ps input ramps)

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

Energy per cycle: VDD x (charge from VPWR + charge each input's driver delivers while rising or high), so what the diffusion inputs draw from their drivers is counted; loads' C x VDD^2 included. Leakage: mean over the valid input states. Kit SPICE rows carry no parasitics and no junction areas; the Magic-extracted kit rows are comparable with ours. Details: lib/reports/dorow_xor2_1_vs_kit.md.

Our Liberty against this bench (an independent simulation, R11.2) at 50 ps / 5 fF: 32 of 32 delay tables within 5 % or 2 ps; the largest difference B->X_N positive_unate cell_rise: Liberty 114.3 ps, bench 113.7 ps.