# dorow_dffsr_1: every Liberty entry type against our own bench (R11.2)

Bench: dorow.bench.seqcheck (plan dorow/bench/bench_plan.yaml `sequential_entries`), ngspice on the Magic-extracted netlist, no code shared with the characterizer. Delay and energy tables read at the geometric midpoint of input-slew indices 1-2 and load indices 3-4, constraint tables with both pins at 0.25 of constraint indices 0-1 on a log scale. Delays and transitions: the worst over a group's states; energy: the mean; pin capacitance: the worst over the walk's edges; leakage per reachable state from VPWR and VPB, gmin-independent. Constraints: 9 bisection steps; failure = clock-to-output delay pushed out by more than 10 % or the wrong value stored (removal: the output leaves its forced value); the worst of a table's cases.

## hd272 tt_025C_1v80

Point 35.00 ps, 15.558 fF; constraints at 26.59 ps (both pins); 99 walk steps, 28 measured input-power toggles, 20 states, 9 ngspice rounds.

| entry | where | Liberty | bench | tolerance | verdict |
|---|---|---|---|---|---|
| cell_rise | CLK->Q rising_edge non_unate | 0.2104 ns | 0.2115 ns | 5 % or 0.002 ns | ok |
| cell_fall | CLK->Q rising_edge non_unate | 0.38662 ns | 0.39067 ns | 5 % or 0.002 ns | ok |
| rise_transition | CLK->Q rising_edge non_unate | 0.1464 ns | 0.14541 ns | 5 % or 0.002 ns | ok |
| fall_transition | CLK->Q rising_edge non_unate | 0.12995 ns | 0.13236 ns | 5 % or 0.002 ns | ok |
| cell_rise | RESET_B->Q clear positive_unate | 0.55953 ns | 0.56573 ns | 5 % or 0.002 ns | ok |
| cell_fall | RESET_B->Q clear positive_unate | 0.60891 ns | 0.62564 ns | 5 % or 0.002 ns | ok |
| rise_transition | RESET_B->Q clear positive_unate | 0.15166 ns | 0.15058 ns | 5 % or 0.002 ns | ok |
| fall_transition | RESET_B->Q clear positive_unate | 0.12874 ns | 0.13036 ns | 5 % or 0.002 ns | ok |
| cell_rise | SET_B->Q preset negative_unate | 0.48328 ns | 0.48279 ns | 5 % or 0.002 ns | ok |
| rise_transition | SET_B->Q preset negative_unate | 0.15166 ns | 0.15051 ns | 5 % or 0.002 ns | ok |
| cell_rise | CLK->Q_N rising_edge non_unate | 0.51295 ns | 0.51395 ns | 5 % or 0.002 ns | ok |
| cell_fall | CLK->Q_N rising_edge non_unate | 0.46974 ns | 0.47378 ns | 5 % or 0.002 ns | ok |
| rise_transition | CLK->Q_N rising_edge non_unate | 0.14934 ns | 0.14822 ns | 5 % or 0.002 ns | ok |
| fall_transition | CLK->Q_N rising_edge non_unate | 0.12158 ns | 0.12283 ns | 5 % or 0.002 ns | ok |
| cell_rise | RESET_B->Q_N preset negative_unate | 0.32655 ns | 0.32694 ns | 5 % or 0.002 ns | ok |
| cell_fall | RESET_B->Q_N preset negative_unate | 0.4142 ns | 0.42261 ns | 5 % or 0.002 ns | ok |
| rise_transition | RESET_B->Q_N preset negative_unate | 0.14441 ns | 0.14359 ns | 5 % or 0.002 ns | ok |
| fall_transition | RESET_B->Q_N preset negative_unate | 0.13009 ns | 0.1321 ns | 5 % or 0.002 ns | ok |
| cell_fall | SET_B->Q_N clear positive_unate | 0.33801 ns | 0.34087 ns | 5 % or 0.002 ns | ok |
| fall_transition | SET_B->Q_N clear positive_unate | 0.13008 ns | 0.13202 ns | 5 % or 0.002 ns | ok |
| rise_power | pin CLK | -0.0013723 pJ | -0.0012991 pJ | 5 % or 0.0002 pJ | ok |
| fall_power | pin CLK | 0.018006 pJ | 0.017991 pJ | 5 % or 0.0002 pJ | ok |
| rise_power | pin D | 0.0061048 pJ | 0.0061247 pJ | 5 % or 0.0002 pJ | ok |
| fall_power | pin D | 0.0099486 pJ | 0.0099367 pJ | 5 % or 0.0002 pJ | ok |
| rise_power | pin RESET_B | 0.0069533 pJ | 0.0069802 pJ | 5 % or 0.0002 pJ | ok |
| fall_power | pin RESET_B | 0.019936 pJ | 0.01995 pJ | 5 % or 0.0002 pJ | ok |
| rise_power | pin SET_B | -0.0037188 pJ | -0.0036971 pJ | 5 % or 0.0002 pJ | ok |
| fall_power | pin SET_B | 0.0082653 pJ | 0.0082771 pJ | 5 % or 0.0002 pJ | ok |
| rise_power | CLK->Q | 0.015313 pJ | 0.015469 pJ | 5 % or 0.0002 pJ | ok |
| fall_power | CLK->Q | 0.014494 pJ | 0.014554 pJ | 5 % or 0.0002 pJ | ok |
| rise_power | RESET_B->Q | 0.024991 pJ | 0.025119 pJ | 5 % or 0.0002 pJ | ok |
| fall_power | RESET_B->Q | 0.032107 pJ | 0.032241 pJ | 5 % or 0.0002 pJ | ok |
| rise_power | SET_B->Q | 0.023651 pJ | 0.023672 pJ | 5 % or 0.0002 pJ | ok |
| rise_power | CLK->Q_N | 0.014494 pJ | 0.014554 pJ | 5 % or 0.0002 pJ | ok |
| fall_power | CLK->Q_N | 0.015313 pJ | 0.015469 pJ | 5 % or 0.0002 pJ | ok |
| rise_power | RESET_B->Q_N | 0.032107 pJ | 0.032241 pJ | 5 % or 0.0002 pJ | ok |
| fall_power | RESET_B->Q_N | 0.024991 pJ | 0.025119 pJ | 5 % or 0.0002 pJ | ok |
| fall_power | SET_B->Q_N | 0.023651 pJ | 0.023672 pJ | 5 % or 0.0002 pJ | ok |
| rise_capacitance | pin CLK | 0.0066018 pF | 0.0066004 pF | 5 % or 5e-05 pF | ok: worst over the walk's edges |
| fall_capacitance | pin CLK | 0.006242 pF | 0.0064384 pF | 5 % or 5e-05 pF | ok: worst over the walk's edges |
| capacitance | pin CLK | 0.0064219 pF | 0.0065194 pF | 5 % or 5e-05 pF | ok: worst over the walk's edges |
| rise_capacitance | pin D | 0.0015292 pF | 0.0015489 pF | 5 % or 5e-05 pF | ok: worst over the walk's edges |
| fall_capacitance | pin D | 0.0015309 pF | 0.0015492 pF | 5 % or 5e-05 pF | ok: worst over the walk's edges |
| capacitance | pin D | 0.00153 pF | 0.0015491 pF | 5 % or 5e-05 pF | ok: worst over the walk's edges |
| rise_capacitance | pin RESET_B | 0.0017685 pF | 0.0017707 pF | 5 % or 5e-05 pF | ok: worst over the walk's edges |
| fall_capacitance | pin RESET_B | 0.0017709 pF | 0.0017705 pF | 5 % or 5e-05 pF | ok: worst over the walk's edges |
| capacitance | pin RESET_B | 0.0017697 pF | 0.0017706 pF | 5 % or 5e-05 pF | ok: worst over the walk's edges |
| rise_capacitance | pin SET_B | 0.0046252 pF | 0.0046509 pF | 5 % or 5e-05 pF | ok: worst over the walk's edges |
| fall_capacitance | pin SET_B | 0.0049544 pF | 0.0049523 pF | 5 % or 5e-05 pF | ok: worst over the walk's edges |
| capacitance | pin SET_B | 0.0047898 pF | 0.0048016 pF | 5 % or 5e-05 pF | ok: worst over the walk's edges |
| leakage_power | when !CLK&!D&!RESET_B&!SET_B&!Q&Q_N | 0.54138 nW | 0.54134 nW | 5 % or 1e-05 nW | ok: VPWR and VPB; at gmin 1e-19 541.3 pW |
| leakage_power | when !CLK&!D&!RESET_B&SET_B&!Q&Q_N | 0.51907 nW | 0.51896 nW | 5 % or 1e-05 nW | ok: VPWR and VPB; at gmin 1e-19 519 pW |
| leakage_power | when !CLK&!D&RESET_B&!SET_B&Q&!Q_N | 0.54571 nW | 0.54844 nW | 5 % or 1e-05 nW | ok: VPWR and VPB; at gmin 1e-19 548.4 pW |
| leakage_power | when !CLK&!D&RESET_B&SET_B&!Q&Q_N | 0.61849 nW | 0.61844 nW | 5 % or 1e-05 nW | ok: VPWR and VPB; at gmin 1e-19 618.4 pW |
| leakage_power | when !CLK&!D&RESET_B&SET_B&Q&!Q_N | 0.60515 nW | 0.60489 nW | 5 % or 1e-05 nW | ok: VPWR and VPB; at gmin 1e-19 604.9 pW |
| leakage_power | when !CLK&D&!RESET_B&!SET_B&!Q&Q_N | 0.58486 nW | 0.58484 nW | 5 % or 1e-05 nW | ok: VPWR and VPB; at gmin 1e-19 584.8 pW |
| leakage_power | when !CLK&D&!RESET_B&SET_B&!Q&Q_N | 0.57561 nW | 0.57553 nW | 5 % or 1e-05 nW | ok: VPWR and VPB; at gmin 1e-19 575.5 pW |
| leakage_power | when !CLK&D&RESET_B&!SET_B&Q&!Q_N | 0.57579 nW | 0.5758 nW | 5 % or 1e-05 nW | ok: VPWR and VPB; at gmin 1e-19 575.8 pW |
| leakage_power | when !CLK&D&RESET_B&SET_B&!Q&Q_N | 0.60076 nW | 0.60059 nW | 5 % or 1e-05 nW | ok: VPWR and VPB; at gmin 1e-19 600.6 pW |
| leakage_power | when !CLK&D&RESET_B&SET_B&Q&!Q_N | 0.57605 nW | 0.57587 nW | 5 % or 1e-05 nW | ok: VPWR and VPB; at gmin 1e-19 575.9 pW |
| leakage_power | when CLK&!D&!RESET_B&!SET_B&!Q&Q_N | 0.58671 nW | 0.58667 nW | 5 % or 1e-05 nW | ok: VPWR and VPB; at gmin 1e-19 586.7 pW |
| leakage_power | when CLK&!D&!RESET_B&SET_B&!Q&Q_N | 0.5644 nW | 0.56429 nW | 5 % or 1e-05 nW | ok: VPWR and VPB; at gmin 1e-19 564.3 pW |
| leakage_power | when CLK&!D&RESET_B&!SET_B&Q&!Q_N | 0.63225 nW | 0.63226 nW | 5 % or 1e-05 nW | ok: VPWR and VPB; at gmin 1e-19 632.3 pW |
| leakage_power | when CLK&!D&RESET_B&SET_B&!Q&Q_N | 0.66383 nW | 0.66377 nW | 5 % or 1e-05 nW | ok: VPWR and VPB; at gmin 1e-19 663.8 pW |
| leakage_power | when CLK&!D&RESET_B&SET_B&Q&!Q_N | 0.63251 nW | 0.63233 nW | 5 % or 1e-05 nW | ok: VPWR and VPB; at gmin 1e-19 632.3 pW |
| leakage_power | when CLK&D&!RESET_B&!SET_B&!Q&Q_N | 0.58676 nW | 0.58671 nW | 5 % or 1e-05 nW | ok: VPWR and VPB; at gmin 1e-19 586.7 pW |
| leakage_power | when CLK&D&!RESET_B&SET_B&!Q&Q_N | 0.56445 nW | 0.56433 nW | 5 % or 1e-05 nW | ok: VPWR and VPB; at gmin 1e-19 564.3 pW |
| leakage_power | when CLK&D&RESET_B&!SET_B&Q&!Q_N | 0.62112 nW | 0.62113 nW | 5 % or 1e-05 nW | ok: VPWR and VPB; at gmin 1e-19 621.1 pW |
| leakage_power | when CLK&D&RESET_B&SET_B&!Q&Q_N | 0.66389 nW | 0.66381 nW | 5 % or 1e-05 nW | ok: VPWR and VPB; at gmin 1e-19 663.8 pW |
| leakage_power | when CLK&D&RESET_B&SET_B&Q&!Q_N | 0.62139 nW | 0.6212 nW | 5 % or 1e-05 nW | ok: VPWR and VPB; at gmin 1e-19 621.2 pW |
| cell_leakage_power | mean over the reachable states | 0.59401 nW | 0.59406 nW | 5 % or 1e-05 nW | ok |
| min_pulse_width | CLK min_pulse_width rise_constraint related CLK | 0.30237 ns | 0.28324 ns | 10 % or 0.005 ns | ok |
| min_pulse_width | CLK min_pulse_width fall_constraint related CLK | 0.48163 ns | 0.4643 ns | 10 % or 0.005 ns | ok |
| setup | D setup_rising rise_constraint related CLK | 0.40932 ns | 0.40391 ns | 10 % or 0.005 ns | ok |
| setup | D setup_rising fall_constraint related CLK | 0.19909 ns | 0.19063 ns | 10 % or 0.005 ns | ok |
| hold | D hold_rising rise_constraint related CLK | -0.040388 ns | -0.039062 ns | 10 % or 0.005 ns | ok |
| hold | D hold_rising fall_constraint related CLK | -0.1328 ns | -0.12344 ns | 10 % or 0.005 ns | ok |
| recovery | RESET_B recovery_rising rise_constraint related CLK | 0.43254 ns | 0.42734 ns | 10 % or 0.005 ns | ok |
| removal | RESET_B removal_rising rise_constraint related CLK | -0.12116 ns | -0.11875 ns | 10 % or 0.005 ns | ok |
| min_pulse_width | RESET_B min_pulse_width fall_constraint related RESET_B | 0.24434 ns | 0.22724 ns | 10 % or 0.005 ns | ok |
| recovery | SET_B recovery_rising rise_constraint related CLK | 0.033481 ns | 0.033594 ns | 10 % or 0.005 ns | ok |
| removal | SET_B removal_rising rise_constraint related CLK | -0.01036 ns | -0.010937 ns | 10 % or 0.005 ns | ok |
| min_pulse_width | SET_B min_pulse_width fall_constraint related SET_B | 0.3184 ns | 0.30377 ns | 10 % or 0.005 ns | ok |
| max_transition | output Q | 1.5 ns | 1.5 ns | 5 % | ok: rule: dorow/charz_plan.yaml limits.output_max_transition_ns |
| max_capacitance | output Q | 0.18128 pF | 1.4961 ns (worst transition) | 5 % | ok: worst output transition at it (must not exceed 1.5 ns); top load index 0.181284 pF |
| max_transition | output Q_N | 1.5 ns | 1.5 ns | 5 % | ok: rule: dorow/charz_plan.yaml limits.output_max_transition_ns |
| max_capacitance | output Q_N | 0.18128 pF | 1.4963 ns (worst transition) | 5 % | ok: worst output transition at it (must not exceed 1.5 ns); top load index 0.181284 pF |
| max_transition | input CLK | 1.5 ns | 1.4961 ns (worst transition) | 5 % | ok: worst output transition of its arcs at it (must not exceed 1.5 ns) |
| max_transition | input D | 1.5 ns | 1.5 ns | 5 % | ok: no arc from this input: the rule gives the top slew index |
| max_transition | input RESET_B | 1.5 ns | 1.4963 ns (worst transition) | 5 % | ok: worst output transition of its arcs at it (must not exceed 1.5 ns) |
| max_transition | input SET_B | 1.5 ns | 1.4937 ns (worst transition) | 5 % | ok: worst output transition of its arcs at it (must not exceed 1.5 ns) |

## hd272 ss_100C_1v60

Point 35.00 ps, 15.558 fF; constraints at 26.59 ps (both pins); 99 walk steps, 28 measured input-power toggles, 20 states, 9 ngspice rounds.

| entry | where | Liberty | bench | tolerance | verdict |
|---|---|---|---|---|---|
| cell_rise | CLK->Q rising_edge non_unate | 0.32246 ns | 0.32477 ns | 5 % or 0.002 ns | ok |
| cell_fall | CLK->Q rising_edge non_unate | 0.58359 ns | 0.58919 ns | 5 % or 0.002 ns | ok |
| rise_transition | CLK->Q rising_edge non_unate | 0.19506 ns | 0.19378 ns | 5 % or 0.002 ns | ok |
| fall_transition | CLK->Q rising_edge non_unate | 0.19119 ns | 0.1938 ns | 5 % or 0.002 ns | ok |
| cell_rise | RESET_B->Q clear positive_unate | 0.874 ns | 0.88628 ns | 5 % or 0.002 ns | ok |
| cell_fall | RESET_B->Q clear positive_unate | 0.93106 ns | 0.95743 ns | 5 % or 0.002 ns | ok |
| rise_transition | RESET_B->Q clear positive_unate | 0.20509 ns | 0.20404 ns | 5 % or 0.002 ns | ok |
| fall_transition | RESET_B->Q clear positive_unate | 0.19071 ns | 0.19273 ns | 5 % or 0.002 ns | ok |
| cell_rise | SET_B->Q preset negative_unate | 0.74907 ns | 0.74855 ns | 5 % or 0.002 ns | ok |
| rise_transition | SET_B->Q preset negative_unate | 0.20531 ns | 0.20394 ns | 5 % or 0.002 ns | ok |
| cell_rise | CLK->Q_N rising_edge non_unate | 0.79156 ns | 0.79368 ns | 5 % or 0.002 ns | ok |
| cell_fall | CLK->Q_N rising_edge non_unate | 0.73994 ns | 0.74556 ns | 5 % or 0.002 ns | ok |
| rise_transition | CLK->Q_N rising_edge non_unate | 0.1996 ns | 0.19803 ns | 5 % or 0.002 ns | ok |
| fall_transition | CLK->Q_N rising_edge non_unate | 0.18091 ns | 0.18241 ns | 5 % or 0.002 ns | ok |
| cell_rise | RESET_B->Q_N preset negative_unate | 0.47959 ns | 0.4808 ns | 5 % or 0.002 ns | ok |
| cell_fall | RESET_B->Q_N preset negative_unate | 0.63555 ns | 0.64795 ns | 5 % or 0.002 ns | ok |
| rise_transition | RESET_B->Q_N preset negative_unate | 0.18959 ns | 0.18822 ns | 5 % or 0.002 ns | ok |
| fall_transition | RESET_B->Q_N preset negative_unate | 0.19282 ns | 0.19578 ns | 5 % or 0.002 ns | ok |
| cell_fall | SET_B->Q_N clear positive_unate | 0.50893 ns | 0.51332 ns | 5 % or 0.002 ns | ok |
| fall_transition | SET_B->Q_N clear positive_unate | 0.19283 ns | 0.19442 ns | 5 % or 0.002 ns | ok |
| rise_power | pin CLK | -0.0008262 pJ | -0.00079086 pJ | 5 % or 0.0002 pJ | ok |
| fall_power | pin CLK | 0.014482 pJ | 0.014478 pJ | 5 % or 0.0002 pJ | ok |
| rise_power | pin D | 0.0049194 pJ | 0.0049429 pJ | 5 % or 0.0002 pJ | ok |
| fall_power | pin D | 0.0079066 pJ | 0.0079054 pJ | 5 % or 0.0002 pJ | ok |
| rise_power | pin RESET_B | 0.0055786 pJ | 0.0056059 pJ | 5 % or 0.0002 pJ | ok |
| fall_power | pin RESET_B | 0.015823 pJ | 0.015848 pJ | 5 % or 0.0002 pJ | ok |
| rise_power | pin SET_B | -0.0028541 pJ | -0.0028319 pJ | 5 % or 0.0002 pJ | ok |
| fall_power | pin SET_B | 0.0065099 pJ | 0.0065257 pJ | 5 % or 0.0002 pJ | ok |
| rise_power | CLK->Q | 0.012404 pJ | 0.012521 pJ | 5 % or 0.0002 pJ | ok |
| fall_power | CLK->Q | 0.011717 pJ | 0.011777 pJ | 5 % or 0.0002 pJ | ok |
| rise_power | RESET_B->Q | 0.019978 pJ | 0.020117 pJ | 5 % or 0.0002 pJ | ok |
| fall_power | RESET_B->Q | 0.025648 pJ | 0.025844 pJ | 5 % or 0.0002 pJ | ok |
| rise_power | SET_B->Q | 0.01891 pJ | 0.018962 pJ | 5 % or 0.0002 pJ | ok |
| rise_power | CLK->Q_N | 0.011717 pJ | 0.011777 pJ | 5 % or 0.0002 pJ | ok |
| fall_power | CLK->Q_N | 0.012404 pJ | 0.012521 pJ | 5 % or 0.0002 pJ | ok |
| rise_power | RESET_B->Q_N | 0.025648 pJ | 0.025844 pJ | 5 % or 0.0002 pJ | ok |
| fall_power | RESET_B->Q_N | 0.019978 pJ | 0.020117 pJ | 5 % or 0.0002 pJ | ok |
| fall_power | SET_B->Q_N | 0.01891 pJ | 0.018962 pJ | 5 % or 0.0002 pJ | ok |
| rise_capacitance | pin CLK | 0.0064505 pF | 0.0064529 pF | 5 % or 5e-05 pF | ok: worst over the walk's edges |
| fall_capacitance | pin CLK | 0.0061069 pF | 0.0062921 pF | 5 % or 5e-05 pF | ok: worst over the walk's edges |
| capacitance | pin CLK | 0.0062787 pF | 0.0063725 pF | 5 % or 5e-05 pF | ok: worst over the walk's edges |
| rise_capacitance | pin D | 0.0014918 pF | 0.0015118 pF | 5 % or 5e-05 pF | ok: worst over the walk's edges |
| fall_capacitance | pin D | 0.0014946 pF | 0.001512 pF | 5 % or 5e-05 pF | ok: worst over the walk's edges |
| capacitance | pin D | 0.0014932 pF | 0.0015119 pF | 5 % or 5e-05 pF | ok: worst over the walk's edges |
| rise_capacitance | pin RESET_B | 0.0017327 pF | 0.0017335 pF | 5 % or 5e-05 pF | ok: worst over the walk's edges |
| fall_capacitance | pin RESET_B | 0.0017345 pF | 0.0017335 pF | 5 % or 5e-05 pF | ok: worst over the walk's edges |
| capacitance | pin RESET_B | 0.0017336 pF | 0.0017335 pF | 5 % or 5e-05 pF | ok: worst over the walk's edges |
| rise_capacitance | pin SET_B | 0.0045791 pF | 0.0046058 pF | 5 % or 5e-05 pF | ok: worst over the walk's edges |
| fall_capacitance | pin SET_B | 0.0048759 pF | 0.0048789 pF | 5 % or 5e-05 pF | ok: worst over the walk's edges |
| capacitance | pin SET_B | 0.0047275 pF | 0.0047423 pF | 5 % or 5e-05 pF | ok: worst over the walk's edges |
| leakage_power | when !CLK&!D&!RESET_B&!SET_B&!Q&Q_N | 3.1735 nW | 3.1735 nW | 5 % or 1e-05 nW | ok: VPWR and VPB; at gmin 1e-19 3174 pW |
| leakage_power | when !CLK&!D&!RESET_B&SET_B&!Q&Q_N | 2.9729 nW | 2.9729 nW | 5 % or 1e-05 nW | ok: VPWR and VPB; at gmin 1e-19 2973 pW |
| leakage_power | when !CLK&!D&RESET_B&!SET_B&Q&!Q_N | 3.2524 nW | 3.2525 nW | 5 % or 1e-05 nW | ok: VPWR and VPB; at gmin 1e-19 3252 pW |
| leakage_power | when !CLK&!D&RESET_B&SET_B&!Q&Q_N | 3.7995 nW | 3.7995 nW | 5 % or 1e-05 nW | ok: VPWR and VPB; at gmin 1e-19 3799 pW |
| leakage_power | when !CLK&!D&RESET_B&SET_B&Q&!Q_N | 3.7439 nW | 3.7439 nW | 5 % or 1e-05 nW | ok: VPWR and VPB; at gmin 1e-19 3744 pW |
| leakage_power | when !CLK&D&!RESET_B&!SET_B&!Q&Q_N | 3.5581 nW | 3.5582 nW | 5 % or 1e-05 nW | ok: VPWR and VPB; at gmin 1e-19 3558 pW |
| leakage_power | when !CLK&D&!RESET_B&SET_B&!Q&Q_N | 3.4558 nW | 3.4559 nW | 5 % or 1e-05 nW | ok: VPWR and VPB; at gmin 1e-19 3456 pW |
| leakage_power | when !CLK&D&RESET_B&!SET_B&Q&!Q_N | 3.4993 nW | 3.4996 nW | 5 % or 1e-05 nW | ok: VPWR and VPB; at gmin 1e-19 3500 pW |
| leakage_power | when !CLK&D&RESET_B&SET_B&!Q&Q_N | 3.6667 nW | 3.6666 nW | 5 % or 1e-05 nW | ok: VPWR and VPB; at gmin 1e-19 3667 pW |
| leakage_power | when !CLK&D&RESET_B&SET_B&Q&!Q_N | 3.5026 nW | 3.5026 nW | 5 % or 1e-05 nW | ok: VPWR and VPB; at gmin 1e-19 3503 pW |
| leakage_power | when CLK&!D&!RESET_B&!SET_B&!Q&Q_N | 3.5564 nW | 3.5563 nW | 5 % or 1e-05 nW | ok: VPWR and VPB; at gmin 1e-19 3556 pW |
| leakage_power | when CLK&!D&!RESET_B&SET_B&!Q&Q_N | 3.3557 nW | 3.3557 nW | 5 % or 1e-05 nW | ok: VPWR and VPB; at gmin 1e-19 3356 pW |
| leakage_power | when CLK&!D&RESET_B&!SET_B&Q&!Q_N | 3.9893 nW | 3.9895 nW | 5 % or 1e-05 nW | ok: VPWR and VPB; at gmin 1e-19 3990 pW |
| leakage_power | when CLK&!D&RESET_B&SET_B&!Q&Q_N | 4.1823 nW | 4.1823 nW | 5 % or 1e-05 nW | ok: VPWR and VPB; at gmin 1e-19 4182 pW |
| leakage_power | when CLK&!D&RESET_B&SET_B&Q&!Q_N | 3.9926 nW | 3.9926 nW | 5 % or 1e-05 nW | ok: VPWR and VPB; at gmin 1e-19 3993 pW |
| leakage_power | when CLK&D&!RESET_B&!SET_B&!Q&Q_N | 3.5577 nW | 3.5577 nW | 5 % or 1e-05 nW | ok: VPWR and VPB; at gmin 1e-19 3558 pW |
| leakage_power | when CLK&D&!RESET_B&SET_B&!Q&Q_N | 3.3571 nW | 3.3571 nW | 5 % or 1e-05 nW | ok: VPWR and VPB; at gmin 1e-19 3357 pW |
| leakage_power | when CLK&D&RESET_B&!SET_B&Q&!Q_N | 3.8822 nW | 3.8824 nW | 5 % or 1e-05 nW | ok: VPWR and VPB; at gmin 1e-19 3882 pW |
| leakage_power | when CLK&D&RESET_B&SET_B&!Q&Q_N | 4.1837 nW | 4.1836 nW | 5 % or 1e-05 nW | ok: VPWR and VPB; at gmin 1e-19 4184 pW |
| leakage_power | when CLK&D&RESET_B&SET_B&Q&!Q_N | 3.8855 nW | 3.8855 nW | 5 % or 1e-05 nW | ok: VPWR and VPB; at gmin 1e-19 3885 pW |
| cell_leakage_power | mean over the reachable states | 3.6284 nW | 3.6284 nW | 5 % or 1e-05 nW | ok |
| min_pulse_width | CLK min_pulse_width rise_constraint related CLK | 0.45663 ns | 0.44563 ns | 10 % or 0.005 ns | ok |
| min_pulse_width | CLK min_pulse_width fall_constraint related CLK | 0.70571 ns | 0.70695 ns | 10 % or 0.005 ns | ok |
| setup | D setup_rising rise_constraint related CLK | 0.61075 ns | 0.61719 ns | 10 % or 0.005 ns | ok |
| setup | D setup_rising fall_constraint related CLK | 0.31917 ns | 0.3125 ns | 10 % or 0.005 ns | ok |
| hold | D hold_rising rise_constraint related CLK | -0.069889 ns | -0.064844 ns | 10 % or 0.005 ns | ok |
| hold | D hold_rising fall_constraint related CLK | -0.20038 ns | -0.18906 ns | 10 % or 0.005 ns | ok |
| recovery | RESET_B recovery_rising rise_constraint related CLK | 0.63684 ns | 0.64297 ns | 10 % or 0.005 ns | ok |
| removal | RESET_B removal_rising rise_constraint related CLK | -0.18659 ns | -0.17969 ns | 10 % or 0.005 ns | ok |
| min_pulse_width | RESET_B min_pulse_width fall_constraint related RESET_B | 0.36794 ns | 0.35417 ns | 10 % or 0.005 ns | ok |
| recovery | SET_B recovery_rising rise_constraint related CLK | 0.072215 ns | 0.071094 ns | 10 % or 0.005 ns | ok |
| removal | SET_B removal_rising rise_constraint related CLK | -0.01622 ns | -0.015625 ns | 10 % or 0.005 ns | ok |
| min_pulse_width | SET_B min_pulse_width fall_constraint related SET_B | 0.48021 ns | 0.47176 ns | 10 % or 0.005 ns | ok |
| max_transition | output Q | 1.5 ns | 1.5 ns | 5 % | ok: rule: dorow/charz_plan.yaml limits.output_max_transition_ns |
| max_capacitance | output Q | 0.14171 pF | 1.4996 ns (worst transition) | 5 % | ok: worst output transition at it (below the top load index: must reach 1.5 ns); top load index 0.181284 pF |
| max_transition | output Q_N | 1.5 ns | 1.5 ns | 5 % | ok: rule: dorow/charz_plan.yaml limits.output_max_transition_ns |
| max_capacitance | output Q_N | 0.14189 pF | 1.5002 ns (worst transition) | 5 % | ok: worst output transition at it (below the top load index: must reach 1.5 ns); top load index 0.181284 pF |
| max_transition | input CLK | 1.5 ns | 1.4996 ns (worst transition) | 5 % | ok: worst output transition of its arcs at it (must not exceed 1.5 ns) |
| max_transition | input D | 1.5 ns | 1.5 ns | 5 % | ok: no arc from this input: the rule gives the top slew index |
| max_transition | input RESET_B | 1.5 ns | 1.5002 ns (worst transition) | 5 % | ok: worst output transition of its arcs at it (must not exceed 1.5 ns) |
| max_transition | input SET_B | 1.5 ns | 1.4939 ns (worst transition) | 5 % | ok: worst output transition of its arcs at it (must not exceed 1.5 ns) |

## hs333 tt_025C_1v80

Point 35.00 ps, 15.558 fF; constraints at 26.59 ps (both pins); 99 walk steps, 28 measured input-power toggles, 20 states, 9 ngspice rounds.

| entry | where | Liberty | bench | tolerance | verdict |
|---|---|---|---|---|---|
| cell_rise | CLK->Q rising_edge non_unate | 0.21569 ns | 0.21685 ns | 5 % or 0.002 ns | ok |
| cell_fall | CLK->Q rising_edge non_unate | 0.40049 ns | 0.40475 ns | 5 % or 0.002 ns | ok |
| rise_transition | CLK->Q rising_edge non_unate | 0.1481 ns | 0.14718 ns | 5 % or 0.002 ns | ok |
| fall_transition | CLK->Q rising_edge non_unate | 0.13427 ns | 0.13689 ns | 5 % or 0.002 ns | ok |
| cell_rise | RESET_B->Q clear positive_unate | 0.57303 ns | 0.57931 ns | 5 % or 0.002 ns | ok |
| cell_fall | RESET_B->Q clear positive_unate | 0.62942 ns | 0.64633 ns | 5 % or 0.002 ns | ok |
| rise_transition | RESET_B->Q clear positive_unate | 0.15355 ns | 0.15253 ns | 5 % or 0.002 ns | ok |
| fall_transition | RESET_B->Q clear positive_unate | 0.13238 ns | 0.13395 ns | 5 % or 0.002 ns | ok |
| cell_rise | SET_B->Q preset negative_unate | 0.49764 ns | 0.49684 ns | 5 % or 0.002 ns | ok |
| rise_transition | SET_B->Q preset negative_unate | 0.15364 ns | 0.15259 ns | 5 % or 0.002 ns | ok |
| cell_rise | CLK->Q_N rising_edge non_unate | 0.53018 ns | 0.53128 ns | 5 % or 0.002 ns | ok |
| cell_fall | CLK->Q_N rising_edge non_unate | 0.48151 ns | 0.48558 ns | 5 % or 0.002 ns | ok |
| rise_transition | CLK->Q_N rising_edge non_unate | 0.15079 ns | 0.14957 ns | 5 % or 0.002 ns | ok |
| fall_transition | CLK->Q_N rising_edge non_unate | 0.12355 ns | 0.12473 ns | 5 % or 0.002 ns | ok |
| cell_rise | RESET_B->Q_N preset negative_unate | 0.32864 ns | 0.32901 ns | 5 % or 0.002 ns | ok |
| cell_fall | RESET_B->Q_N preset negative_unate | 0.41859 ns | 0.42666 ns | 5 % or 0.002 ns | ok |
| rise_transition | RESET_B->Q_N preset negative_unate | 0.14529 ns | 0.14451 ns | 5 % or 0.002 ns | ok |
| fall_transition | RESET_B->Q_N preset negative_unate | 0.13204 ns | 0.13429 ns | 5 % or 0.002 ns | ok |
| cell_fall | SET_B->Q_N clear positive_unate | 0.34383 ns | 0.34666 ns | 5 % or 0.002 ns | ok |
| fall_transition | SET_B->Q_N clear positive_unate | 0.13214 ns | 0.13407 ns | 5 % or 0.002 ns | ok |
| rise_power | pin CLK | -0.0014441 pJ | -0.0013762 pJ | 5 % or 0.0002 pJ | ok |
| fall_power | pin CLK | 0.019069 pJ | 0.019052 pJ | 5 % or 0.0002 pJ | ok |
| rise_power | pin D | 0.0063957 pJ | 0.0064183 pJ | 5 % or 0.0002 pJ | ok |
| fall_power | pin D | 0.010476 pJ | 0.010466 pJ | 5 % or 0.0002 pJ | ok |
| rise_power | pin RESET_B | 0.0071739 pJ | 0.0072027 pJ | 5 % or 0.0002 pJ | ok |
| fall_power | pin RESET_B | 0.019905 pJ | 0.01992 pJ | 5 % or 0.0002 pJ | ok |
| rise_power | pin SET_B | -0.0037363 pJ | -0.0037147 pJ | 5 % or 0.0002 pJ | ok |
| fall_power | pin SET_B | 0.0085162 pJ | 0.0085285 pJ | 5 % or 0.0002 pJ | ok |
| rise_power | CLK->Q | 0.015729 pJ | 0.015892 pJ | 5 % or 0.0002 pJ | ok |
| fall_power | CLK->Q | 0.015364 pJ | 0.015425 pJ | 5 % or 0.0002 pJ | ok |
| rise_power | RESET_B->Q | 0.026016 pJ | 0.026154 pJ | 5 % or 0.0002 pJ | ok |
| fall_power | RESET_B->Q | 0.033226 pJ | 0.033362 pJ | 5 % or 0.0002 pJ | ok |
| rise_power | SET_B->Q | 0.024614 pJ | 0.024642 pJ | 5 % or 0.0002 pJ | ok |
| rise_power | CLK->Q_N | 0.015364 pJ | 0.015425 pJ | 5 % or 0.0002 pJ | ok |
| fall_power | CLK->Q_N | 0.015729 pJ | 0.015892 pJ | 5 % or 0.0002 pJ | ok |
| rise_power | RESET_B->Q_N | 0.033226 pJ | 0.033362 pJ | 5 % or 0.0002 pJ | ok |
| fall_power | RESET_B->Q_N | 0.026016 pJ | 0.026154 pJ | 5 % or 0.0002 pJ | ok |
| fall_power | SET_B->Q_N | 0.024614 pJ | 0.024642 pJ | 5 % or 0.0002 pJ | ok |
| rise_capacitance | pin CLK | 0.0069433 pF | 0.0069437 pF | 5 % or 5e-05 pF | ok: worst over the walk's edges |
| fall_capacitance | pin CLK | 0.0065831 pF | 0.0067737 pF | 5 % or 5e-05 pF | ok: worst over the walk's edges |
| capacitance | pin CLK | 0.0067632 pF | 0.0068587 pF | 5 % or 5e-05 pF | ok: worst over the walk's edges |
| rise_capacitance | pin D | 0.0016345 pF | 0.0016552 pF | 5 % or 5e-05 pF | ok: worst over the walk's edges |
| fall_capacitance | pin D | 0.0016365 pF | 0.0016556 pF | 5 % or 5e-05 pF | ok: worst over the walk's edges |
| capacitance | pin D | 0.0016355 pF | 0.0016554 pF | 5 % or 5e-05 pF | ok: worst over the walk's edges |
| rise_capacitance | pin RESET_B | 0.001878 pF | 0.00188 pF | 5 % or 5e-05 pF | ok: worst over the walk's edges |
| fall_capacitance | pin RESET_B | 0.0018802 pF | 0.0018797 pF | 5 % or 5e-05 pF | ok: worst over the walk's edges |
| capacitance | pin RESET_B | 0.0018791 pF | 0.0018798 pF | 5 % or 5e-05 pF | ok: worst over the walk's edges |
| rise_capacitance | pin SET_B | 0.0045136 pF | 0.0045394 pF | 5 % or 5e-05 pF | ok: worst over the walk's edges |
| fall_capacitance | pin SET_B | 0.0047849 pF | 0.0047828 pF | 5 % or 5e-05 pF | ok: worst over the walk's edges |
| capacitance | pin SET_B | 0.0046492 pF | 0.0046611 pF | 5 % or 5e-05 pF | ok: worst over the walk's edges |
| leakage_power | when !CLK&!D&!RESET_B&!SET_B&!Q&Q_N | 0.54138 nW | 0.54134 nW | 5 % or 1e-05 nW | ok: VPWR and VPB; at gmin 1e-19 541.3 pW |
| leakage_power | when !CLK&!D&!RESET_B&SET_B&!Q&Q_N | 0.51906 nW | 0.51896 nW | 5 % or 1e-05 nW | ok: VPWR and VPB; at gmin 1e-19 519 pW |
| leakage_power | when !CLK&!D&RESET_B&!SET_B&Q&!Q_N | 0.5457 nW | 0.54844 nW | 5 % or 1e-05 nW | ok: VPWR and VPB; at gmin 1e-19 548.4 pW |
| leakage_power | when !CLK&!D&RESET_B&SET_B&!Q&Q_N | 0.6185 nW | 0.61844 nW | 5 % or 1e-05 nW | ok: VPWR and VPB; at gmin 1e-19 618.4 pW |
| leakage_power | when !CLK&!D&RESET_B&SET_B&Q&!Q_N | 0.6051 nW | 0.60489 nW | 5 % or 1e-05 nW | ok: VPWR and VPB; at gmin 1e-19 604.9 pW |
| leakage_power | when !CLK&D&!RESET_B&!SET_B&!Q&Q_N | 0.58485 nW | 0.58484 nW | 5 % or 1e-05 nW | ok: VPWR and VPB; at gmin 1e-19 584.8 pW |
| leakage_power | when !CLK&D&!RESET_B&SET_B&!Q&Q_N | 0.57559 nW | 0.57553 nW | 5 % or 1e-05 nW | ok: VPWR and VPB; at gmin 1e-19 575.5 pW |
| leakage_power | when !CLK&D&RESET_B&!SET_B&Q&!Q_N | 0.57579 nW | 0.57579 nW | 5 % or 1e-05 nW | ok: VPWR and VPB; at gmin 1e-19 575.8 pW |
| leakage_power | when !CLK&D&RESET_B&SET_B&!Q&Q_N | 0.60077 nW | 0.60059 nW | 5 % or 1e-05 nW | ok: VPWR and VPB; at gmin 1e-19 600.6 pW |
| leakage_power | when !CLK&D&RESET_B&SET_B&Q&!Q_N | 0.57605 nW | 0.57587 nW | 5 % or 1e-05 nW | ok: VPWR and VPB; at gmin 1e-19 575.9 pW |
| leakage_power | when CLK&!D&!RESET_B&!SET_B&!Q&Q_N | 0.58671 nW | 0.58667 nW | 5 % or 1e-05 nW | ok: VPWR and VPB; at gmin 1e-19 586.7 pW |
| leakage_power | when CLK&!D&!RESET_B&SET_B&!Q&Q_N | 0.56439 nW | 0.56429 nW | 5 % or 1e-05 nW | ok: VPWR and VPB; at gmin 1e-19 564.3 pW |
| leakage_power | when CLK&!D&RESET_B&!SET_B&Q&!Q_N | 0.63225 nW | 0.63226 nW | 5 % or 1e-05 nW | ok: VPWR and VPB; at gmin 1e-19 632.3 pW |
| leakage_power | when CLK&!D&RESET_B&SET_B&!Q&Q_N | 0.66383 nW | 0.66377 nW | 5 % or 1e-05 nW | ok: VPWR and VPB; at gmin 1e-19 663.8 pW |
| leakage_power | when CLK&!D&RESET_B&SET_B&Q&!Q_N | 0.63251 nW | 0.63233 nW | 5 % or 1e-05 nW | ok: VPWR and VPB; at gmin 1e-19 632.3 pW |
| leakage_power | when CLK&D&!RESET_B&!SET_B&!Q&Q_N | 0.58676 nW | 0.58671 nW | 5 % or 1e-05 nW | ok: VPWR and VPB; at gmin 1e-19 586.7 pW |
| leakage_power | when CLK&D&!RESET_B&SET_B&!Q&Q_N | 0.56444 nW | 0.56433 nW | 5 % or 1e-05 nW | ok: VPWR and VPB; at gmin 1e-19 564.3 pW |
| leakage_power | when CLK&D&RESET_B&!SET_B&Q&!Q_N | 0.62112 nW | 0.62113 nW | 5 % or 1e-05 nW | ok: VPWR and VPB; at gmin 1e-19 621.1 pW |
| leakage_power | when CLK&D&RESET_B&SET_B&!Q&Q_N | 0.66389 nW | 0.66381 nW | 5 % or 1e-05 nW | ok: VPWR and VPB; at gmin 1e-19 663.8 pW |
| leakage_power | when CLK&D&RESET_B&SET_B&Q&!Q_N | 0.62138 nW | 0.6212 nW | 5 % or 1e-05 nW | ok: VPWR and VPB; at gmin 1e-19 621.2 pW |
| cell_leakage_power | mean over the reachable states | 0.594 nW | 0.59406 nW | 5 % or 1e-05 nW | ok |
| min_pulse_width | CLK min_pulse_width rise_constraint related CLK | 0.31557 ns | 0.29631 ns | 10 % or 0.005 ns | ok |
| min_pulse_width | CLK min_pulse_width fall_constraint related CLK | 0.50475 ns | 0.48669 ns | 10 % or 0.005 ns | ok |
| setup | D setup_rising rise_constraint related CLK | 0.43158 ns | 0.42734 ns | 10 % or 0.005 ns | ok |
| setup | D setup_rising fall_constraint related CLK | 0.20886 ns | 0.2 ns | 10 % or 0.005 ns | ok |
| hold | D hold_rising rise_constraint related CLK | -0.042343 ns | -0.041406 ns | 10 % or 0.005 ns | ok |
| hold | D hold_rising fall_constraint related CLK | -0.1397 ns | -0.13047 ns | 10 % or 0.005 ns | ok |
| recovery | RESET_B recovery_rising rise_constraint related CLK | 0.45288 ns | 0.44609 ns | 10 % or 0.005 ns | ok |
| removal | RESET_B removal_rising rise_constraint related CLK | -0.12405 ns | -0.12109 ns | 10 % or 0.005 ns | ok |
| min_pulse_width | RESET_B min_pulse_width fall_constraint related RESET_B | 0.25 ns | 0.23284 ns | 10 % or 0.005 ns | ok |
| recovery | SET_B recovery_rising rise_constraint related CLK | 0.035401 ns | 0.035937 ns | 10 % or 0.005 ns | ok |
| removal | SET_B removal_rising rise_constraint related CLK | -0.010393 ns | -0.010937 ns | 10 % or 0.005 ns | ok |
| min_pulse_width | SET_B min_pulse_width fall_constraint related SET_B | 0.32973 ns | 0.31684 ns | 10 % or 0.005 ns | ok |
| max_transition | output Q | 1.5 ns | 1.5 ns | 5 % | ok: rule: dorow/charz_plan.yaml limits.output_max_transition_ns |
| max_capacitance | output Q | 0.18128 pF | 1.4976 ns (worst transition) | 5 % | ok: worst output transition at it (must not exceed 1.5 ns); top load index 0.181284 pF |
| max_transition | output Q_N | 1.5 ns | 1.5 ns | 5 % | ok: rule: dorow/charz_plan.yaml limits.output_max_transition_ns |
| max_capacitance | output Q_N | 0.18128 pF | 1.4976 ns (worst transition) | 5 % | ok: worst output transition at it (must not exceed 1.5 ns); top load index 0.181284 pF |
| max_transition | input CLK | 1.5 ns | 1.4976 ns (worst transition) | 5 % | ok: worst output transition of its arcs at it (must not exceed 1.5 ns) |
| max_transition | input D | 1.5 ns | 1.5 ns | 5 % | ok: no arc from this input: the rule gives the top slew index |
| max_transition | input RESET_B | 1.5 ns | 1.4976 ns (worst transition) | 5 % | ok: worst output transition of its arcs at it (must not exceed 1.5 ns) |
| max_transition | input SET_B | 1.5 ns | 1.495 ns (worst transition) | 5 % | ok: worst output transition of its arcs at it (must not exceed 1.5 ns) |

## hs333 ss_100C_1v60

Point 35.00 ps, 15.558 fF; constraints at 26.59 ps (both pins); 99 walk steps, 28 measured input-power toggles, 20 states, 9 ngspice rounds.

| entry | where | Liberty | bench | tolerance | verdict |
|---|---|---|---|---|---|
| cell_rise | CLK->Q rising_edge non_unate | 0.33144 ns | 0.33388 ns | 5 % or 0.002 ns | ok |
| cell_fall | CLK->Q rising_edge non_unate | 0.60473 ns | 0.61046 ns | 5 % or 0.002 ns | ok |
| rise_transition | CLK->Q rising_edge non_unate | 0.19787 ns | 0.1966 ns | 5 % or 0.002 ns | ok |
| fall_transition | CLK->Q rising_edge non_unate | 0.19731 ns | 0.20007 ns | 5 % or 0.002 ns | ok |
| cell_rise | RESET_B->Q clear positive_unate | 0.89467 ns | 0.90706 ns | 5 % or 0.002 ns | ok |
| cell_fall | RESET_B->Q clear positive_unate | 0.96258 ns | 0.98922 ns | 5 % or 0.002 ns | ok |
| rise_transition | RESET_B->Q clear positive_unate | 0.20817 ns | 0.20725 ns | 5 % or 0.002 ns | ok |
| fall_transition | RESET_B->Q clear positive_unate | 0.19593 ns | 0.19804 ns | 5 % or 0.002 ns | ok |
| cell_rise | SET_B->Q preset negative_unate | 0.77131 ns | 0.7701 ns | 5 % or 0.002 ns | ok |
| rise_transition | SET_B->Q preset negative_unate | 0.20849 ns | 0.20709 ns | 5 % or 0.002 ns | ok |
| cell_rise | CLK->Q_N rising_edge non_unate | 0.81805 ns | 0.82013 ns | 5 % or 0.002 ns | ok |
| cell_fall | CLK->Q_N rising_edge non_unate | 0.75746 ns | 0.76311 ns | 5 % or 0.002 ns | ok |
| rise_transition | CLK->Q_N rising_edge non_unate | 0.20171 ns | 0.2002 ns | 5 % or 0.002 ns | ok |
| fall_transition | CLK->Q_N rising_edge non_unate | 0.18357 ns | 0.18497 ns | 5 % or 0.002 ns | ok |
| cell_rise | RESET_B->Q_N preset negative_unate | 0.48227 ns | 0.48344 ns | 5 % or 0.002 ns | ok |
| cell_fall | RESET_B->Q_N preset negative_unate | 0.64015 ns | 0.65207 ns | 5 % or 0.002 ns | ok |
| rise_transition | RESET_B->Q_N preset negative_unate | 0.19069 ns | 0.18947 ns | 5 % or 0.002 ns | ok |
| fall_transition | RESET_B->Q_N preset negative_unate | 0.1951 ns | 0.19798 ns | 5 % or 0.002 ns | ok |
| cell_fall | SET_B->Q_N clear positive_unate | 0.51599 ns | 0.52035 ns | 5 % or 0.002 ns | ok |
| fall_transition | SET_B->Q_N clear positive_unate | 0.19532 ns | 0.19658 ns | 5 % or 0.002 ns | ok |
| rise_power | pin CLK | -0.00088478 pJ | -0.00084809 pJ | 5 % or 0.0002 pJ | ok |
| fall_power | pin CLK | 0.015338 pJ | 0.015335 pJ | 5 % or 0.0002 pJ | ok |
| rise_power | pin D | 0.0051491 pJ | 0.0051736 pJ | 5 % or 0.0002 pJ | ok |
| fall_power | pin D | 0.0083224 pJ | 0.008322 pJ | 5 % or 0.0002 pJ | ok |
| rise_power | pin RESET_B | 0.0057549 pJ | 0.0057846 pJ | 5 % or 0.0002 pJ | ok |
| fall_power | pin RESET_B | 0.015813 pJ | 0.01584 pJ | 5 % or 0.0002 pJ | ok |
| rise_power | pin SET_B | -0.0028693 pJ | -0.0028461 pJ | 5 % or 0.0002 pJ | ok |
| fall_power | pin SET_B | 0.0067064 pJ | 0.0067228 pJ | 5 % or 0.0002 pJ | ok |
| rise_power | CLK->Q | 0.012698 pJ | 0.012816 pJ | 5 % or 0.0002 pJ | ok |
| fall_power | CLK->Q | 0.012397 pJ | 0.012462 pJ | 5 % or 0.0002 pJ | ok |
| rise_power | RESET_B->Q | 0.020747 pJ | 0.020903 pJ | 5 % or 0.0002 pJ | ok |
| fall_power | RESET_B->Q | 0.026509 pJ | 0.026733 pJ | 5 % or 0.0002 pJ | ok |
| rise_power | SET_B->Q | 0.019629 pJ | 0.019689 pJ | 5 % or 0.0002 pJ | ok |
| rise_power | CLK->Q_N | 0.012397 pJ | 0.012462 pJ | 5 % or 0.0002 pJ | ok |
| fall_power | CLK->Q_N | 0.012698 pJ | 0.012816 pJ | 5 % or 0.0002 pJ | ok |
| rise_power | RESET_B->Q_N | 0.026509 pJ | 0.026733 pJ | 5 % or 0.0002 pJ | ok |
| fall_power | RESET_B->Q_N | 0.020747 pJ | 0.020903 pJ | 5 % or 0.0002 pJ | ok |
| fall_power | SET_B->Q_N | 0.019629 pJ | 0.019689 pJ | 5 % or 0.0002 pJ | ok |
| rise_capacitance | pin CLK | 0.0067901 pF | 0.0067956 pF | 5 % or 5e-05 pF | ok: worst over the walk's edges |
| fall_capacitance | pin CLK | 0.0064447 pF | 0.0066277 pF | 5 % or 5e-05 pF | ok: worst over the walk's edges |
| capacitance | pin CLK | 0.0066174 pF | 0.0067116 pF | 5 % or 5e-05 pF | ok: worst over the walk's edges |
| rise_capacitance | pin D | 0.0015975 pF | 0.001618 pF | 5 % or 5e-05 pF | ok: worst over the walk's edges |
| fall_capacitance | pin D | 0.0016001 pF | 0.0016183 pF | 5 % or 5e-05 pF | ok: worst over the walk's edges |
| capacitance | pin D | 0.0015988 pF | 0.0016182 pF | 5 % or 5e-05 pF | ok: worst over the walk's edges |
| rise_capacitance | pin RESET_B | 0.0018422 pF | 0.0018427 pF | 5 % or 5e-05 pF | ok: worst over the walk's edges |
| fall_capacitance | pin RESET_B | 0.0018437 pF | 0.0018427 pF | 5 % or 5e-05 pF | ok: worst over the walk's edges |
| capacitance | pin RESET_B | 0.001843 pF | 0.0018427 pF | 5 % or 5e-05 pF | ok: worst over the walk's edges |
| rise_capacitance | pin SET_B | 0.004468 pF | 0.0044942 pF | 5 % or 5e-05 pF | ok: worst over the walk's edges |
| fall_capacitance | pin SET_B | 0.0047051 pF | 0.0047094 pF | 5 % or 5e-05 pF | ok: worst over the walk's edges |
| capacitance | pin SET_B | 0.0045865 pF | 0.0046018 pF | 5 % or 5e-05 pF | ok: worst over the walk's edges |
| leakage_power | when !CLK&!D&!RESET_B&!SET_B&!Q&Q_N | 3.1735 nW | 3.1735 nW | 5 % or 1e-05 nW | ok: VPWR and VPB; at gmin 1e-19 3174 pW |
| leakage_power | when !CLK&!D&!RESET_B&SET_B&!Q&Q_N | 2.9732 nW | 2.9732 nW | 5 % or 1e-05 nW | ok: VPWR and VPB; at gmin 1e-19 2973 pW |
| leakage_power | when !CLK&!D&RESET_B&!SET_B&Q&!Q_N | 3.2518 nW | 3.2519 nW | 5 % or 1e-05 nW | ok: VPWR and VPB; at gmin 1e-19 3252 pW |
| leakage_power | when !CLK&!D&RESET_B&SET_B&!Q&Q_N | 3.8003 nW | 3.8003 nW | 5 % or 1e-05 nW | ok: VPWR and VPB; at gmin 1e-19 3800 pW |
| leakage_power | when !CLK&!D&RESET_B&SET_B&Q&!Q_N | 3.7433 nW | 3.7433 nW | 5 % or 1e-05 nW | ok: VPWR and VPB; at gmin 1e-19 3743 pW |
| leakage_power | when !CLK&D&!RESET_B&!SET_B&!Q&Q_N | 3.5581 nW | 3.5582 nW | 5 % or 1e-05 nW | ok: VPWR and VPB; at gmin 1e-19 3558 pW |
| leakage_power | when !CLK&D&!RESET_B&SET_B&!Q&Q_N | 3.4561 nW | 3.4562 nW | 5 % or 1e-05 nW | ok: VPWR and VPB; at gmin 1e-19 3456 pW |
| leakage_power | when !CLK&D&RESET_B&!SET_B&Q&!Q_N | 3.4987 nW | 3.499 nW | 5 % or 1e-05 nW | ok: VPWR and VPB; at gmin 1e-19 3499 pW |
| leakage_power | when !CLK&D&RESET_B&SET_B&!Q&Q_N | 3.6675 nW | 3.6675 nW | 5 % or 1e-05 nW | ok: VPWR and VPB; at gmin 1e-19 3667 pW |
| leakage_power | when !CLK&D&RESET_B&SET_B&Q&!Q_N | 3.502 nW | 3.502 nW | 5 % or 1e-05 nW | ok: VPWR and VPB; at gmin 1e-19 3502 pW |
| leakage_power | when CLK&!D&!RESET_B&!SET_B&!Q&Q_N | 3.5556 nW | 3.5555 nW | 5 % or 1e-05 nW | ok: VPWR and VPB; at gmin 1e-19 3556 pW |
| leakage_power | when CLK&!D&!RESET_B&SET_B&!Q&Q_N | 3.3552 nW | 3.3552 nW | 5 % or 1e-05 nW | ok: VPWR and VPB; at gmin 1e-19 3355 pW |
| leakage_power | when CLK&!D&RESET_B&!SET_B&Q&!Q_N | 3.9884 nW | 3.9886 nW | 5 % or 1e-05 nW | ok: VPWR and VPB; at gmin 1e-19 3989 pW |
| leakage_power | when CLK&!D&RESET_B&SET_B&!Q&Q_N | 4.1823 nW | 4.1823 nW | 5 % or 1e-05 nW | ok: VPWR and VPB; at gmin 1e-19 4182 pW |
| leakage_power | when CLK&!D&RESET_B&SET_B&Q&!Q_N | 3.9917 nW | 3.9917 nW | 5 % or 1e-05 nW | ok: VPWR and VPB; at gmin 1e-19 3992 pW |
| leakage_power | when CLK&D&!RESET_B&!SET_B&!Q&Q_N | 3.5569 nW | 3.5569 nW | 5 % or 1e-05 nW | ok: VPWR and VPB; at gmin 1e-19 3557 pW |
| leakage_power | when CLK&D&!RESET_B&SET_B&!Q&Q_N | 3.3566 nW | 3.3565 nW | 5 % or 1e-05 nW | ok: VPWR and VPB; at gmin 1e-19 3357 pW |
| leakage_power | when CLK&D&RESET_B&!SET_B&Q&!Q_N | 3.8812 nW | 3.8815 nW | 5 % or 1e-05 nW | ok: VPWR and VPB; at gmin 1e-19 3881 pW |
| leakage_power | when CLK&D&RESET_B&SET_B&!Q&Q_N | 4.1837 nW | 4.1836 nW | 5 % or 1e-05 nW | ok: VPWR and VPB; at gmin 1e-19 4184 pW |
| leakage_power | when CLK&D&RESET_B&SET_B&Q&!Q_N | 3.8846 nW | 3.8845 nW | 5 % or 1e-05 nW | ok: VPWR and VPB; at gmin 1e-19 3885 pW |
| cell_leakage_power | mean over the reachable states | 3.628 nW | 3.6281 nW | 5 % or 1e-05 nW | ok |
| min_pulse_width | CLK min_pulse_width rise_constraint related CLK | 0.47691 ns | 0.46616 ns | 10 % or 0.005 ns | ok |
| min_pulse_width | CLK min_pulse_width fall_constraint related CLK | 0.73354 ns | 0.74055 ns | 10 % or 0.005 ns | ok |
| setup | D setup_rising rise_constraint related CLK | 0.63884 ns | 0.65 ns | 10 % or 0.005 ns | ok |
| setup | D setup_rising fall_constraint related CLK | 0.33659 ns | 0.32891 ns | 10 % or 0.005 ns | ok |
| hold | D hold_rising rise_constraint related CLK | -0.072788 ns | -0.067187 ns | 10 % or 0.005 ns | ok |
| hold | D hold_rising fall_constraint related CLK | -0.21113 ns | -0.19844 ns | 10 % or 0.005 ns | ok |
| recovery | RESET_B recovery_rising rise_constraint related CLK | 0.66188 ns | 0.66875 ns | 10 % or 0.005 ns | ok |
| removal | RESET_B removal_rising rise_constraint related CLK | -0.1914 ns | -0.18437 ns | 10 % or 0.005 ns | ok |
| min_pulse_width | RESET_B min_pulse_width fall_constraint related RESET_B | 0.37643 ns | 0.36164 ns | 10 % or 0.005 ns | ok |
| recovery | SET_B recovery_rising rise_constraint related CLK | 0.076023 ns | 0.075781 ns | 10 % or 0.005 ns | ok |
| removal | SET_B removal_rising rise_constraint related CLK | -0.016253 ns | -0.015625 ns | 10 % or 0.005 ns | ok |
| min_pulse_width | SET_B min_pulse_width fall_constraint related SET_B | 0.4972 ns | 0.48856 ns | 10 % or 0.005 ns | ok |
| max_transition | output Q | 1.5 ns | 1.5 ns | 5 % | ok: rule: dorow/charz_plan.yaml limits.output_max_transition_ns |
| max_capacitance | output Q | 0.14149 pF | 1.4995 ns (worst transition) | 5 % | ok: worst output transition at it (below the top load index: must reach 1.5 ns); top load index 0.181284 pF |
| max_transition | output Q_N | 1.5 ns | 1.5 ns | 5 % | ok: rule: dorow/charz_plan.yaml limits.output_max_transition_ns |
| max_capacitance | output Q_N | 0.14173 pF | 1.5003 ns (worst transition) | 5 % | ok: worst output transition at it (below the top load index: must reach 1.5 ns); top load index 0.181284 pF |
| max_transition | input CLK | 1.5 ns | 1.4995 ns (worst transition) | 5 % | ok: worst output transition of its arcs at it (must not exceed 1.5 ns) |
| max_transition | input D | 1.5 ns | 1.5 ns | 5 % | ok: no arc from this input: the rule gives the top slew index |
| max_transition | input RESET_B | 1.5 ns | 1.5003 ns (worst transition) | 5 % | ok: worst output transition of its arcs at it (must not exceed 1.5 ns) |
| max_transition | input SET_B | 1.5 ns | 1.4935 ns (worst transition) | 5 % | ok: worst output transition of its arcs at it (must not exceed 1.5 ns) |
