# dorow_inv_1: every Liberty entry type against our own bench (R11.2)

Bench: dorow.bench.libcheck (plan dorow/bench/bench_plan.yaml `liberty_entries`), ngspice on the Magic-extracted netlist, no code shared with the characterizer. Tables read at the geometric midpoint of input-slew indices 1-2 and load indices 3-4 (worst over a group's states for delays and transitions, mean for energy); pin capacitance where dorow/charz_plan.yaml defines it; leakage from VPWR per state, gmin-independent; limits simulated at (each input at its own max_transition, each output at its max_capacitance): the worst output transition against the output max_transition, reaching it where a limit binds. Tolerances: delay and transition 5 % or 2 ps, energy 5 % or 0.2 fJ, capacitance 5 % or 0.05 fF, leakage 5 %, limits 5 %.

Point between indices: 35.0 ps, 15.558 fF. Each cell: entries that agree / entries, and the largest relative difference Liberty - bench (max_capacitance and input max_transition: the worst transition at the limits against the output max_transition).

| entry type | hd272 tt_025C_1v80 | hd272 ss_100C_1v60 | hs333 tt_025C_1v80 | hs333 ss_100C_1v60 |
|---|---|---|---|---|
| cell_rise | 1 / 1, 0.1 % | 1 / 1, 0.1 % | 1 / 1, 0.1 % | 1 / 1, 0.1 % |
| cell_fall | 1 / 1, 0.0 % | 1 / 1, 0.1 % | 1 / 1, 0.0 % | 1 / 1, 0.1 % |
| rise_transition | 1 / 1, 0.0 % | 1 / 1, 0.0 % | 1 / 1, 0.0 % | 1 / 1, 0.0 % |
| fall_transition | 1 / 1, 0.3 % | 1 / 1, 0.0 % | 1 / 1, 0.3 % | 1 / 1, 0.0 % |
| rise_power | 1 / 1, 0.1 % | 1 / 1, 0.1 % | 1 / 1, 0.1 % | 1 / 1, 0.1 % |
| fall_power | 1 / 1, 0.1 % | 1 / 1, 0.1 % | 1 / 1, 0.1 % | 1 / 1, 0.1 % |
| rise_capacitance | 1 / 1, 0.1 % | 1 / 1, 0.0 % | 1 / 1, 0.1 % | 1 / 1, 0.1 % |
| fall_capacitance | 1 / 1, 0.0 % | 1 / 1, 0.0 % | 1 / 1, 0.0 % | 1 / 1, 0.0 % |
| capacitance | 1 / 1, 0.0 % | 1 / 1, 0.0 % | 1 / 1, 0.0 % | 1 / 1, 0.0 % |
| leakage_power | 2 / 2, 0.0 % | 2 / 2, 0.0 % | 2 / 2, 0.0 % | 2 / 2, 0.0 % |
| cell_leakage_power | 1 / 1, 0.0 % | 1 / 1, 0.0 % | 1 / 1, 0.0 % | 1 / 1, 0.0 % |
| max_transition | 2 / 2, 0.2 % | 2 / 2, 2.0 % | 2 / 2, 0.2 % | 2 / 2, 2.0 % |
| max_capacitance | 1 / 1, 0.2 % | 1 / 1, 2.0 % | 1 / 1, 0.2 % | 1 / 1, 2.0 % |
