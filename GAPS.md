# GAPS: what is not done

The one list of what is not done, printed by CI at the end of every run. It is empty only when
everything the specification asks for is built and every figure is met; no release is cut
while it holds a row.

## Figures not met

One row per figure the library does not meet yet, kept by hand. A test may be marked as a
known gap only by naming its row here (`@pytest.mark.gap("G1")`); nothing else is skipped.

| row | requirement | figure not met | since |
|---|---|---|---|
| G1 | R3.1, R9: path check inv_1 -> xor2 -> xor2 -> inv_1, OpenSTA on our Liberty within 15 % of ngspice on extracted netlists | STA is pessimistic on every edge: OUT rise / fall +19.1 / +22.0 % (hd272 tt), +16.8 / +21.3 % (hd272 ss), +18.0 / +21.8 % (hs333 tt), +15.9 / +21.3 % (hs333 ss). Causes (lib/reports/dorow_xor2_1_vs_kit.md): the diffusion input's pin capacitance counts the 5 fF load it passes, the inverter driving it sees less (+32 ps on OUT rise); in the path B leads B_N by an inverter delay, so the pull-up is already on when the later pin arrives, which tables measured with the pair switching together cannot see (+34 ps); the pass output's slow tail and unequal output loads (+18 ps). Every constant-capacitance and skew convention tried is optimistic somewhere; no sound NLDM fix found. The planted halved-arc path fault cannot be shown caught while the baseline misses. | 2026-12-16 |

## Not yet built

Written by `python -m dorow gaps` from docs/deliverables.yaml, tests/checks.yaml, the cell
table, the committed views and reports and the collected tests; do not edit. A row leaves
when its evidence is in the project (a test marked as a gap shows nothing done).

| row | SPEC | not yet built | missing |
|---|---|---|---|
| template_407 | R1.5, R10 | 4.07 um rows as a second target template, every cell retargeted and signed off on it | file templates/hs407.yaml; test tests/test_05_target_cells.py::test_lvs_against_hand_cdl for hs407 (not collected, or marked as a gap) |
| xor2_x2 | R4 | PTL xor2 / xnor2 x2, the second drive (dorow_xor2_2) | not started: no cell-table row, drawing, hand CDL, sign-off or view in hd272 or hs333 |
| xor4_tree | R3.2, R4 | 4-input tree XOR of two layers of PTL cells, intermediate nodes reported (dorow_xor4_1) | not started: no cell-table row, drawing, hand CDL, sign-off or view in hd272 or hs333 |
| dff_set_reset_x2 | R4 | DFF with asynchronous set and reset x2 (dorow_dffsr_2) | not started: no cell-table row, drawing, hand CDL, sign-off or view in hd272 or hs333 |
| dff_reset_x1 | R4 | DFF with asynchronous reset x1 (dorow_dffr_1) | not started: no cell-table row, drawing, hand CDL, sign-off or view in hd272 or hs333 |
| dff_reset_x2 | R4 | DFF with asynchronous reset x2 (dorow_dffr_2) | not started: no cell-table row, drawing, hand CDL, sign-off or view in hd272 or hs333 |
| dff_set_x1 | R4 | DFF with asynchronous set x1 (dorow_dffs_1) | not started: no cell-table row, drawing, hand CDL, sign-off or view in hd272 or hs333 |
| dff_set_x2 | R4 | DFF with asynchronous set x2 (dorow_dffs_2) | not started: no cell-table row, drawing, hand CDL, sign-off or view in hd272 or hs333 |
| inv_x2 | R4 | inverter x2 (dorow_inv_2) | not started: no cell-table row, drawing, hand CDL, sign-off or view in hd272 or hs333 |
| inv_x4 | R4 | inverter x4 (dorow_inv_4) | not started: no cell-table row, drawing, hand CDL, sign-off or view in hd272 or hs333 |
| buf_x2 | R4 | buffer x2 (dorow_buf_2) | not started: no cell-table row, drawing, hand CDL, sign-off or view in hd272 or hs333 |
| buf_x4 | R4 | buffer x4 (dorow_buf_4) | not started: no cell-table row, drawing, hand CDL, sign-off or view in hd272 or hs333 |
| buf_x8 | R4 | buffer x8 (dorow_buf_8) | not started: no cell-table row, drawing, hand CDL, sign-off or view in hd272 or hs333 |
| clkbuf_x4 | R4 | clock buffer x4 (dorow_clkbuf_4) | not started: no cell-table row, drawing, hand CDL, sign-off or view in hd272 or hs333 |
| tie_hi | R4 | tie-high cell (dorow_tiehi_1) | not started: no cell-table row, drawing, hand CDL, sign-off or view in hd272 or hs333 |
| tie_lo | R4 | tie-low cell (dorow_tielo_1) | not started: no cell-table row, drawing, hand CDL, sign-off or view in hd272 or hs333 |
| fill_1 | R4 | fill cell, 1 site (dorow_fill_1) | not started: no cell-table row, drawing, hand CDL, sign-off or view in hd272 or hs333 |
| fill_2 | R4 | fill cell, 2 sites (dorow_fill_2) | not started: no cell-table row, drawing, hand CDL, sign-off or view in hd272 or hs333 |
| fill_4 | R4 | fill cell, 4 sites (dorow_fill_4) | not started: no cell-table row, drawing, hand CDL, sign-off or view in hd272 or hs333 |
| fill_8 | R4 | fill cell, 8 sites (dorow_fill_8) | not started: no cell-table row, drawing, hand CDL, sign-off or view in hd272 or hs333 |
| cmos_xor2 | R4 | static CMOS xor2 for comparison (dorow_cmosxor2_1) | not started: no cell-table row, drawing, hand CDL, sign-off or view in hd272 or hs333 |
| xor8_chain_tree | R4 | mixed chain-tree xor8 (dorow_xor8_1) | not started: no cell-table row, drawing, hand CDL, sign-off or view in hd272 or hs333 |
| delay_models | R5.3 | RC and modified-chain delay estimates for log2 n series pass devices beside ngspice (report, no pass mark) | file lib/reports/delay_models.md |
| secded_netlist | R6.1 | the registered (72,64) SEC-DED syndrome generator, Hsiao matrix in tests/cases/, netlist generated from it, PTL trees fed flop Q and Q_N | file tests/cases/secded_72_64.txt; test tests/test_12_secded_block.py::test_matrix_is_hsiao (not collected, or marked as a gap); test tests/test_12_secded_block.py::test_netlist_from_matrix (not collected, or marked as a gap) |
| secded_routed | R6.2 | the SEC-DED block placed and routed on hs333 rows with our SITE, tap, fill and tie cells; merged GDS clean in Magic DRC, the kit's KLayout deck and netgen LVS | test tests/test_12_secded_block.py::test_block_signs_off (not collected, or marked as a gap) |
| secded_timing | R6.3 | the SEC-DED block timed at R6.3's corner-RC pairs from OpenRCX, its SDC and set-up equal to R6.3's table | test tests/test_12_secded_block.py::test_r63_constraints_as_held (not collected, or marked as a gap); test tests/test_12_secded_block.py::test_signoff_slack (not collected, or marked as a gap) |
| secded_vs_kit | R6.4 | the same netlist from the kit's hs cells through the same scripts (minimum period at ss+max, area, energy per cycle) | file lib/reports/secded_vs_kit.md |
| secded_function | R6.5 | gate-level simulation of the routed netlist with every single-bit error, no error and 200 double-bit errors | test tests/test_12_secded_block.py::test_routed_netlist_corrects_errors (not collected, or marked as a gap) |
| corner_ff | R7 | Liberty at ff_n40C_1v95 for every cell in both templates (make corners), checked against its regeneration when that target runs | lib/hd272/dorow_hd272__ff_n40C_1v95.lib; lib/hs333/dorow_hs333__ff_n40C_1v95.lib |
| corner_sf | R7 | Liberty at sf_025C_1v80 for every cell in both templates (make corners), checked against its regeneration when that target runs | lib/hd272/dorow_hd272__sf_025C_1v80.lib; lib/hs333/dorow_hs333__sf_025C_1v80.lib |
| corner_fs | R7 | Liberty at fs_025C_1v80 for every cell in both templates (make corners), checked against its regeneration when that target runs | lib/hd272/dorow_hd272__fs_025C_1v80.lib; lib/hs333/dorow_hs333__fs_025C_1v80.lib |
| fault_xor4_pullup_deleted | R8 | planted fault: one pull-up PMOS deleted in the xor4 tree fails the swing check | test tests/test_06_characterize.py::test_planted_missing_pullup_fails_swing for dorow_xor4_1 (not collected, or marked as a gap) |
| scan_dff_set_reset | R10 | scan DFF with set and reset (dorow_sdffsr_1) | not started: no cell-table row, drawing, hand CDL, sign-off or view in hd272 or hs333 |
| xor16_tree | R10 | xor16 tree (dorow_xor16_1; the xor8 is an R4 cell) | not started: no cell-table row, drawing, hand CDL, sign-off or view in hd272 or hs333 |
| ring_oscillator | R10 | a ring-oscillator delay structure after the thesis's oscillation test (the multiple-input PTL XOR thesis, section IV-5) | file lib/reports/ring_oscillator.md |

Planted-case slots (R11.1) of the checks in docs/checks.md that no test fills:

| row | SPEC | missing |
|---|---|---|
| path_check: halved arc, past | R3.1, R9, R11.1 | no planted case shown caught: its tests are marked as known gap G1 |

Rows: 37 (1 figures not met, 35 deliverables not yet built, 1 planted-case slots empty).
