# Checks and their planted cases (SPEC R11.1)

Written by `python -m dorow gaps` from tests/checks.yaml and the collected tests; do not edit.
Each check applies one verdict to many items; each slot (a term of its verdict, a side of its
limit) lists the planted tests in which one item alone is past the limit (must fail) or just
inside it (must pass). A slot without a test is a row of GAPS.md.

## drc

cell DRC at zero, Magic full style and the kit's KLayout deck (R9). SPEC R9, R11.1. Over: templates, cells, contexts (tapped, array, alone), dense cases.

Applied by: `tests/test_03_source_cells.py::test_magic_drc`, `tests/test_03_source_cells.py::test_klayout_drc`, `tests/test_05_target_cells.py::test_magic_drc`, `tests/test_05_target_cells.py::test_klayout_drc`, `tests/test_05b_dense_cases.py::test_drc_and_lvs_clean`

| term | side | planted tests |
|---|---|---|
| Magic | past | `tests/test_03_source_cells.py::test_drc_gate_li1_spacing` [dorow_inv_1-5nm-under, dorow_xor2_1-5nm-under]<br>`tests/test_03_source_cells.py::test_magic_drc_message_without_a_rule_id_counts`<br>`tests/test_05_target_cells.py::test_drc_gate_li1_spacing` [dorow_inv_1-5nm-under, dorow_xor2_1-5nm-under]<br>`tests/test_05_target_cells.py::test_planted_spacing_below_deck_fails_drc`<br>`tests/test_05b_dense_cases.py::test_planted_tap_row_too_long_fails_latchup` |
| Magic | inside | `tests/test_03_source_cells.py::test_drc_gate_li1_spacing` [dorow_inv_1-at-rule, dorow_xor2_1-at-rule]<br>`tests/test_03_source_cells.py::test_magic_drc_message_without_a_rule_id_counts`<br>`tests/test_05_target_cells.py::test_drc_gate_li1_spacing` [dorow_inv_1-at-rule, dorow_xor2_1-at-rule]<br>`tests/test_05_target_cells.py::test_planted_spacing_below_deck_fails_drc` |
| KLayout | past | `tests/test_03_source_cells.py::test_drc_gate_li1_spacing` [dorow_inv_1-5nm-under, dorow_xor2_1-5nm-under]<br>`tests/test_03_source_cells.py::test_planted_hvtp4_gate_inside_the_half_space` [175-True]<br>`tests/test_05_target_cells.py::test_drc_gate_li1_spacing` [dorow_inv_1-5nm-under, dorow_xor2_1-5nm-under]<br>`tests/test_05_target_cells.py::test_planted_spacing_below_deck_fails_drc` |
| KLayout | inside | `tests/test_03_source_cells.py::test_drc_gate_li1_spacing` [dorow_inv_1-at-rule, dorow_xor2_1-at-rule]<br>`tests/test_03_source_cells.py::test_planted_hvtp4_gate_inside_the_half_space` [180-False]<br>`tests/test_05_target_cells.py::test_drc_gate_li1_spacing` [dorow_inv_1-at-rule, dorow_xor2_1-at-rule]<br>`tests/test_05_target_cells.py::test_planted_spacing_below_deck_fails_drc` |

## lvs

netgen LVS of the Magic extraction against the hand CDL (R8, R9). SPEC R8, R9, R11.1. Over: templates, cells, dense cases, the block.

Applied by: `tests/test_03_source_cells.py::test_lvs_against_hand_cdl`, `tests/test_05_target_cells.py::test_lvs_against_hand_cdl`, `tests/test_08_block.py::test_lvs_match`

| term | side | planted tests |
|---|---|---|
| match | past | `tests/test_03_source_cells.py::test_planted_lvs_fault_polycont_removed`<br>`tests/test_03_source_cells.py::test_planted_lvs_fault_xor_pins_a_b_swapped`<br>`tests/test_03_source_cells.py::test_planted_lvs_fault_xor_cdl_gate_moved`<br>`tests/test_03_source_cells.py::test_lvs_verdict_reads_every_final_result` [one-subcell-fails, no-final-result]<br>`tests/test_03_source_cells.py::test_planted_master_slave_cut_fails_lvs` [dorow_dffsr_1-hd272, dorow_dffsr_1-hs333]<br>`tests/test_03_source_cells.py::test_planted_inner_node_cut_fails_lvs` [dorow_dffsr_1-hd272, dorow_dffsr_1-hs333]<br>`tests/test_05_target_cells.py::test_planted_lvs_fault_xor_pins_a_b_swapped`<br>`tests/test_05_target_cells.py::test_xor_cdl_fault_fails_on_hs333_too`<br>`tests/test_08_block.py::test_planted_open_fails_lvs` |
| match | inside | `tests/test_03_source_cells.py::test_lvs_verdict_reads_every_final_result` [unique] |
| no property errors | past | `tests/test_03_source_cells.py::test_lvs_gate_device_width` [dorow_inv_1-wider, dorow_inv_1-narrower, dorow_xor2_1-wider, dorow_xor2_1-narrower, dorow_dffsr_1-wider, dorow_dffsr_1-narrower]<br>`tests/test_03_source_cells.py::test_lvs_verdict_reads_every_final_result` [property-errors]<br>`tests/test_05_target_cells.py::test_lvs_gate_device_width` [dorow_inv_1-wider, dorow_inv_1-narrower, dorow_xor2_1-wider, dorow_xor2_1-narrower, dorow_dffsr_1-wider, dorow_dffsr_1-narrower] |
| no property errors | inside | `tests/test_03_source_cells.py::test_lvs_gate_device_width` [dorow_inv_1-wider, dorow_inv_1-narrower, dorow_xor2_1-wider, dorow_xor2_1-narrower, dorow_dffsr_1-wider, dorow_dffsr_1-narrower]<br>`tests/test_03_source_cells.py::test_lvs_verdict_reads_every_final_result` [unique]<br>`tests/test_05_target_cells.py::test_lvs_gate_device_width` [dorow_inv_1-wider, dorow_inv_1-narrower, dorow_xor2_1-wider, dorow_xor2_1-narrower, dorow_dffsr_1-wider, dorow_dffsr_1-narrower] |

## liberty_regeneration

each committed Liberty equals the regenerated one, figures within 1 % or the kind's floor (R9). SPEC R9, R11.1. Over: templates, corners, cells, pins, arcs, entries.

Applied by: `tests/test_07_views.py::test_committed_liberty_within_1_percent`

| term | side | planted tests |
|---|---|---|
| delay | past above | `tests/test_07_views.py::test_liberty_differences_gate` [delay cell_rise table] |
| delay | past below | `tests/test_07_views.py::test_liberty_differences_gate` [delay cell_rise table] |
| delay | inside | `tests/test_07_views.py::test_liberty_differences_gate` [delay cell_rise table] |
| transition | past above | `tests/test_07_views.py::test_liberty_differences_gate` [transition fall_transition table] |
| transition | past below | `tests/test_07_views.py::test_liberty_differences_gate` [transition fall_transition table] |
| transition | inside | `tests/test_07_views.py::test_liberty_differences_gate` [transition fall_transition table] |
| internal power | past above | `tests/test_07_views.py::test_liberty_differences_gate` [internal power rise_power table] |
| internal power | past below | `tests/test_07_views.py::test_liberty_differences_gate` [internal power rise_power table] |
| internal power | inside | `tests/test_07_views.py::test_liberty_differences_gate` [internal power rise_power table] |
| capacitance | past above | `tests/test_07_views.py::test_liberty_differences_gate` [pin rise_capacitance, output max_capacitance] |
| capacitance | past below | `tests/test_07_views.py::test_liberty_differences_gate` [pin rise_capacitance, output max_capacitance] |
| capacitance | inside | `tests/test_07_views.py::test_liberty_differences_gate` [pin rise_capacitance, output max_capacitance] |
| leakage | past above | `tests/test_07_views.py::test_liberty_differences_gate` [leakage of one when-state, cell_leakage_power] |
| leakage | past below | `tests/test_07_views.py::test_liberty_differences_gate` [leakage of one when-state, cell_leakage_power] |
| leakage | inside | `tests/test_07_views.py::test_liberty_differences_gate` [leakage of one when-state, cell_leakage_power] |
| exact entry | past | `tests/test_07_views.py::test_liberty_comparison_reads_every_entry` [hd272-tt_025C_1v80, hd272-ss_100C_1v60, hs333-tt_025C_1v80, hs333-ss_100C_1v60]<br>`tests/test_07_views.py::test_planted_liberty_entry_is_caught` [46 cases] |
| exact entry | inside | `tests/test_07_views.py::test_planted_liberty_entry_is_caught` [46 cases] |

## verilog_regeneration

the committed Verilog equals the regenerated file, each specify delay the committed Liberty's as the writer rounds it (R9). SPEC R4, R9, R11.1. Over: templates, cells, specify paths.

Applied by: `tests/test_07_views.py::test_committed_verilog_matches`, `tests/test_06b_sequential_function.py::test_verilog_specify_from_liberty`

| term | side | planted tests |
|---|---|---|
| text | past | `tests/test_07_views.py::test_planted_verilog_specify_delay_is_caught` [hd272, hs333] |
| text | inside | `tests/test_07_views.py::test_planted_verilog_specify_delay_is_caught` [hd272, hs333] |
| specify delay | past above | `tests/test_06b_sequential_function.py::test_planted_liberty_figure_off_verilog` [hd272-dorow_dffsr_1-specify-delay, hs333-dorow_dffsr_1-specify-delay]<br>`tests/test_07_views.py::test_planted_verilog_specify_delay_is_caught` [hd272, hs333] |
| specify delay | past below | `tests/test_06b_sequential_function.py::test_planted_liberty_figure_off_verilog` [hd272-dorow_dffsr_1-specify-delay, hs333-dorow_dffsr_1-specify-delay]<br>`tests/test_07_views.py::test_planted_verilog_specify_delay_is_caught` [hd272, hs333] |
| specify delay | inside | `tests/test_06b_sequential_function.py::test_planted_liberty_figure_off_verilog` [hd272-dorow_dffsr_1-specify-delay, hs333-dorow_dffsr_1-specify-delay]<br>`tests/test_07_views.py::test_planted_verilog_specify_delay_is_caught` [hd272, hs333] |
| timing check | past above | `tests/test_06b_sequential_function.py::test_planted_liberty_figure_off_verilog` [hd272-dorow_dffsr_1-timing-check, hs333-dorow_dffsr_1-timing-check] |
| timing check | past below | `tests/test_06b_sequential_function.py::test_planted_liberty_figure_off_verilog` [hd272-dorow_dffsr_1-timing-check, hs333-dorow_dffsr_1-timing-check] |
| timing check | inside | `tests/test_06b_sequential_function.py::test_planted_liberty_figure_off_verilog` [hd272-dorow_dffsr_1-timing-check, hs333-dorow_dffsr_1-timing-check] |

## datasheet_regeneration

each committed datasheet equals the regenerated one, figures within 1 % or 0.5 of their unit (R4). SPEC R4, R11.1. Over: templates, cells, figures.

Applied by: `tests/test_07_views.py::test_committed_datasheet_matches`

| term | side | planted tests |
|---|---|---|
| figure | past above | `tests/test_07_views.py::test_planted_datasheet_figure_and_word` [8 cases] |
| figure | past below | `tests/test_07_views.py::test_planted_datasheet_figure_and_word` [8 cases] |
| figure | inside | `tests/test_07_views.py::test_planted_datasheet_figure_and_word` [8 cases] |
| text | past | `tests/test_07_views.py::test_planted_datasheet_figure_and_word` [8 cases] |
| text | inside | `tests/test_07_views.py::test_planted_datasheet_figure_and_word` [8 cases] |

## lef_regeneration

the committed LEF equals the regenerated one (R9). SPEC R9, R11.1. Over: templates, cells, pins, shapes.

Applied by: `tests/test_07_views.py::test_committed_lef_equals_regenerated`

| term | side | planted tests |
|---|---|---|
| text | past | `tests/test_07_views.py::test_planted_lef_coordinate_is_caught` [8 cases] |
| text | inside | `tests/test_07_views.py::test_planted_lef_coordinate_is_caught` [8 cases] |

## lef_pins

every LEF pin shape lies on its cell's li1 shape (R2.5, R8). SPEC R2.5, R8, R11.1. Over: templates, cells, pins.

Applied by: `tests/test_07_views.py::test_lef_pins_on_li1_shapes`

| term | side | planted tests |
|---|---|---|
| pin on its shape | past | `tests/test_07_views.py::test_planted_lef_pin_moved_off_its_shape` [hd272-dorow_inv_1, hd272-dorow_xor2_1, hd272-dorow_dffsr_1, hs333-dorow_inv_1, hs333-dorow_xor2_1, hs333-dorow_dffsr_1] |
| pin on its shape | inside | `tests/test_07_views.py::test_planted_lef_pin_moved_off_its_shape` [hd272-dorow_inv_1, hd272-dorow_xor2_1, hd272-dorow_dffsr_1, hs333-dorow_inv_1, hs333-dorow_xor2_1, hs333-dorow_dffsr_1] |

## swing

every restored output within 0.1 V of its rail in every valid state (R8). SPEC R8, R11.1. Over: templates, cells, corners, outputs, states.

Applied by: `tests/test_06_characterize.py::test_output_swing_within_limit`

| term | side | planted tests |
|---|---|---|
| high level | past | `tests/test_06_characterize.py::test_swing_gate_limits` [1.8-high, 1.6-high]<br>`tests/test_06_characterize.py::test_planted_missing_pullup_fails_swing` [hd272-dorow_xor2_1-tt_025C_1v80, hd272-dorow_xor2_1-ss_100C_1v60, hs333-dorow_xor2_1-tt_025C_1v80, hs333-dorow_xor2_1-ss_100C_1v60]<br>`tests/test_06_characterize.py::test_planted_one_sample_fails_swing` [12 cases] |
| high level | inside | `tests/test_06_characterize.py::test_swing_gate_limits` [1.8-high, 1.6-high]<br>`tests/test_06_characterize.py::test_planted_one_sample_fails_swing` [12 cases] |
| low level | past | `tests/test_06_characterize.py::test_swing_gate_limits` [1.8-low, 1.6-low]<br>`tests/test_06_characterize.py::test_planted_one_sample_fails_swing` [12 cases] |
| low level | inside | `tests/test_06_characterize.py::test_swing_gate_limits` [1.8-low, 1.6-low]<br>`tests/test_06_characterize.py::test_planted_one_sample_fails_swing` [12 cases] |

## function

ngspice logic levels on the extracted netlist equal the Verilog model in every valid state (R8, R9). SPEC R8, R9, R11.1. Over: templates, cells, corners, outputs, states.

Applied by: `tests/test_06_characterize.py::test_function_matches_verilog`, `tests/test_06b_sequential_function.py::test_function_matches_verilog`

| term | side | planted tests |
|---|---|---|
| logic 1 | past | `tests/test_06_characterize.py::test_planted_one_sample_fails_function` [12 cases]<br>`tests/test_06b_sequential_function.py::test_planted_set_reset_swapped_fails_function` [hd272-dorow_dffsr_1-tt_025C_1v80, hd272-dorow_dffsr_1-ss_100C_1v60, hs333-dorow_dffsr_1-tt_025C_1v80, hs333-dorow_dffsr_1-ss_100C_1v60]<br>`tests/test_06b_sequential_function.py::test_planted_master_slave_cut_fails_function` [hd272-dorow_dffsr_1-tt_025C_1v80, hd272-dorow_dffsr_1-ss_100C_1v60, hs333-dorow_dffsr_1-tt_025C_1v80, hs333-dorow_dffsr_1-ss_100C_1v60] |
| logic 1 | inside | `tests/test_06_characterize.py::test_planted_one_sample_fails_function` [12 cases] |
| logic 0 | past | `tests/test_06_characterize.py::test_planted_one_sample_fails_function` [12 cases]<br>`tests/test_06b_sequential_function.py::test_planted_set_reset_swapped_fails_function` [hd272-dorow_dffsr_1-tt_025C_1v80, hd272-dorow_dffsr_1-ss_100C_1v60, hs333-dorow_dffsr_1-tt_025C_1v80, hs333-dorow_dffsr_1-ss_100C_1v60] |
| logic 0 | inside | `tests/test_06_characterize.py::test_planted_one_sample_fails_function` [12 cases] |

## tap_dc

the tap holds VPB and VNB at their rails under the plan's bias current (R9). SPEC R9, R11.1. Over: templates, corners, wells.

Applied by: `tests/test_06_characterize.py::test_tap_dc`

| term | side | planted tests |
|---|---|---|
| VPB | past | `tests/test_06_characterize.py::test_planted_tap_dc_term` [hd272-dorow_tap_1-tt_025C_1v80-VPB, hd272-dorow_tap_1-ss_100C_1v60-VPB, hs333-dorow_tap_1-tt_025C_1v80-VPB, hs333-dorow_tap_1-ss_100C_1v60-VPB]<br>`tests/test_06_characterize.py::test_planted_untied_well_fails_tap_dc` [hd272-dorow_tap_1-tt_025C_1v80-VPB, hd272-dorow_tap_1-ss_100C_1v60-VPB, hs333-dorow_tap_1-tt_025C_1v80-VPB, hs333-dorow_tap_1-ss_100C_1v60-VPB] |
| VPB | inside | `tests/test_06_characterize.py::test_planted_tap_dc_term` [hd272-dorow_tap_1-tt_025C_1v80-VPB, hd272-dorow_tap_1-ss_100C_1v60-VPB, hs333-dorow_tap_1-tt_025C_1v80-VPB, hs333-dorow_tap_1-ss_100C_1v60-VPB] |
| VNB | past | `tests/test_06_characterize.py::test_planted_tap_dc_term` [hd272-dorow_tap_1-tt_025C_1v80-VNB, hd272-dorow_tap_1-ss_100C_1v60-VNB, hs333-dorow_tap_1-tt_025C_1v80-VNB, hs333-dorow_tap_1-ss_100C_1v60-VNB]<br>`tests/test_06_characterize.py::test_planted_untied_well_fails_tap_dc` [hd272-dorow_tap_1-tt_025C_1v80-VNB, hd272-dorow_tap_1-ss_100C_1v60-VNB, hs333-dorow_tap_1-tt_025C_1v80-VNB, hs333-dorow_tap_1-ss_100C_1v60-VNB] |
| VNB | inside | `tests/test_06_characterize.py::test_planted_tap_dc_term` [hd272-dorow_tap_1-tt_025C_1v80-VNB, hd272-dorow_tap_1-ss_100C_1v60-VNB, hs333-dorow_tap_1-tt_025C_1v80-VNB, hs333-dorow_tap_1-ss_100C_1v60-VNB] |
| supply current | past | `tests/test_06_characterize.py::test_planted_tap_dc_term` [hd272-dorow_tap_1-tt_025C_1v80-supply current, hd272-dorow_tap_1-ss_100C_1v60-supply current, hs333-dorow_tap_1-tt_025C_1v80-supply current, hs333-dorow_tap_1-ss_100C_1v60-supply current] |
| supply current | inside | `tests/test_06_characterize.py::test_planted_tap_dc_term` [hd272-dorow_tap_1-tt_025C_1v80-supply current, hd272-dorow_tap_1-ss_100C_1v60-supply current, hs333-dorow_tap_1-tt_025C_1v80-supply current, hs333-dorow_tap_1-ss_100C_1v60-supply current] |

## resim

arcs re-simulated between table points agree with the table within 5 % or 2 ps (R9). SPEC R9, R11.1. Over: templates, cells, corners, arcs.

Applied by: `tests/test_06_characterize.py::test_resimulated_arc_within_tolerance`

| term | side | planted tests |
|---|---|---|
| 5 % part | past above | `tests/test_06_characterize.py::test_resimulated_arc_within_tolerance` [12 cases]<br>`tests/test_06_characterize.py::test_resim_gate_both_parts` |
| 5 % part | past below | `tests/test_06_characterize.py::test_resimulated_arc_within_tolerance` [12 cases]<br>`tests/test_06_characterize.py::test_resim_gate_both_parts`<br>`tests/test_06_characterize.py::test_planted_halved_delay_is_caught` [12 cases] |
| 5 % part | inside | `tests/test_06_characterize.py::test_resimulated_arc_within_tolerance` [12 cases]<br>`tests/test_06_characterize.py::test_resim_gate_both_parts` |
| 2 ps part | past above | `tests/test_06_characterize.py::test_resim_gate_both_parts` |
| 2 ps part | past below | `tests/test_06_characterize.py::test_resim_gate_both_parts` |
| 2 ps part | inside | `tests/test_06_characterize.py::test_resim_gate_both_parts` |

## leakage_gmin

leakage per state is the gmin-free figure and does not move when gmin is lowered (R11.2). SPEC R11.1, R11.2. Over: templates, cells, corners, states.

Applied by: `tests/test_06_characterize.py::test_leakage_does_not_move_with_gmin`

| term | side | planted tests |
|---|---|---|
| relative | past above | `tests/test_06_characterize.py::test_leakage_gate_limits` |
| relative | past below | `tests/test_06_characterize.py::test_leakage_does_not_move_with_gmin` [8 cases]<br>`tests/test_06_characterize.py::test_leakage_gate_limits` |
| relative | inside | `tests/test_06_characterize.py::test_leakage_does_not_move_with_gmin` [8 cases]<br>`tests/test_06_characterize.py::test_leakage_gate_limits` |

## timing_checks

each timing check of a sequential cell (setup, hold, recovery, removal, minimum pulse width) by bisection in its bracket with the characterization plan's criterion, clock-to-output delay pushed out past degrade_pct or Q off its rail at the end, a removal's Q off its forced rail past glitch_fraction x VDD; a bracket that does not hold the boundary stops the run (R7). SPEC R7, R11.1. Over: templates, cells, corners, timing checks.

Applied by: `tests/test_06_characterize.py::test_measured_figures`

| term | side | planted tests |
|---|---|---|
| push-out | past | `tests/test_06_characterize.py::test_sequential_check_criterion_limits` |
| push-out | inside | `tests/test_06_characterize.py::test_sequential_check_criterion_limits` |
| end level | past | `tests/test_06_characterize.py::test_sequential_check_criterion_limits` |
| end level | inside | `tests/test_06_characterize.py::test_sequential_check_criterion_limits` |
| glitch | past | `tests/test_06_characterize.py::test_sequential_check_criterion_limits` |
| glitch | inside | `tests/test_06_characterize.py::test_sequential_check_criterion_limits` |
| bracket | past | `tests/test_06_characterize.py::test_sequential_bisection_resolution_and_bracket` |
| bracket | inside | `tests/test_06_characterize.py::test_sequential_bisection_resolution_and_bracket` |

## pin_limits

each pin's max_transition and max_capacitance follow the plan's rule from its corner's own tables (R11.2). SPEC R11.1, R11.2. Over: templates, cells, corners, pins.

Applied by: `tests/test_06_characterize.py::test_limits_from_own_tables`

| term | side | planted tests |
|---|---|---|
| max_transition | past | `tests/test_06_characterize.py::test_planted_limits_are_caught` [12 cases] |
| max_transition | inside | `tests/test_06_characterize.py::test_planted_limits_are_caught` [12 cases] |
| max_capacitance | past | `tests/test_06_characterize.py::test_planted_limits_are_caught` [12 cases] |
| max_capacitance | inside | `tests/test_06_characterize.py::test_planted_limits_are_caught` [12 cases] |

## sta_when

OpenSTA keeps every state-dependent arc and drops those a constant makes false (R9). SPEC R9, R11.1. Over: cells, complement pairs, timing groups.

Applied by: `tests/test_06_characterize.py::test_sta_when_arcs_under_case_analysis`

| term | side | planted tests |
|---|---|---|
| when | past | `tests/test_06_characterize.py::test_planted_sta_when_faults` [hd272-dorow_xor2_1-when of one group swapped, hs333-dorow_xor2_1-when of one group swapped] |
| function | past | `tests/test_06_characterize.py::test_planted_sta_when_faults` [hd272-dorow_xor2_1-mux function (partner arcs not named), hs333-dorow_xor2_1-mux function (partner arcs not named)] |

## r63

the block's SDC, derates, limits and corner-RC pairs as the STA holds them equal SPEC R6.3 (R11.3). SPEC R6.3, R11.1, R11.3. Over: the rows of R6.3's table, STA runs (corner-RC pairs).

Applied by: `tests/test_08_block.py::test_r63_constraints_as_held`

| term | side | planted tests |
|---|---|---|
| clock | past | `tests/test_08_block.py::test_planted_r63_row` [7 cases] |
| clock | inside | `tests/test_08_block.py::test_planted_r63_row` [clock-period-inside, clock-transition_rise_max-inside, clock-uncertainty_hold-inside, clock-uncertainty_split-inside] |
| input delay | past | `tests/test_08_block.py::test_planted_r63_row` [input_delay-one_input_max_rise-past_above, input_delay-one_input_max_rise-past_below, input_delay-one_input_left_out-past] |
| input delay | inside | `tests/test_08_block.py::test_planted_r63_row` [input_delay-one_input_max_rise-inside, input_delay-inputs_by_name-inside] |
| output delay | past | `tests/test_08_block.py::test_planted_r63_row` [output_delay-one_output_min_fall-past_above, output_delay-one_output_min_fall-past_below] |
| output delay | inside | `tests/test_08_block.py::test_planted_r63_row` [output_delay-one_output_min_fall-inside] |
| input transition | past | `tests/test_08_block.py::test_planted_r63_row` [input_transition-one_input_min-past_above, input_transition-one_input_min-past_below] |
| input transition | inside | `tests/test_08_block.py::test_planted_r63_row` [input_transition-one_input_min-inside] |
| output load | past | `tests/test_08_block.py::test_planted_r63_row` [output_load-one_output_max-past_above, output_load-one_output_max-past_below, output_load-one_output_left_out-past] |
| output load | inside | `tests/test_08_block.py::test_planted_r63_row` [output_load-one_output_max-inside, output_load-outputs_by_name-inside] |
| derates | past | `tests/test_08_block.py::test_planted_r63_row` [derates-early_cell_clock_rise-past_above, derates-early_cell_clock_rise-past_below, derates-late_net_data_fall-past_above, derates-late_net_data_fall-past_below, derates-cell_check_derate-past] |
| derates | inside | `tests/test_08_block.py::test_planted_r63_row` [derates-early_cell_clock_rise-inside, derates-late_net_data_fall-inside, derates-two_statements-inside] |
| limits | past | `tests/test_08_block.py::test_planted_r63_row` [limits-max_transition-past_above, limits-max_transition-past_below, limits-max_fanout-past_above, limits-max_fanout-past_below, limits-max_capacitance_in_sdc-past, limits-liberty_without_pin_caps-past] |
| limits | inside | `tests/test_08_block.py::test_planted_r63_row` [limits-max_transition-inside, limits-max_fanout-inside] |
| corner-RC pairs | past | `tests/test_08_block.py::test_planted_r63_row` [corner-RC_pairs-run_with_another_deck-past, corner-RC_pairs-run_with_another_liberty-past, corner-RC_pairs-plan_deck_swapped-past] |
| corner-RC pairs | inside | `tests/test_08_block.py::test_planted_r63_row` [corner-RC_pairs-plan_reordered-inside, corner-RC_pairs-plan_folder_slash-inside] |
| sign-off | past | `tests/test_08_block.py::test_planted_r63_row` [sign-off-plan_hold_dropped-past, sign-off-plan_always_pair_optional-past, sign-off-optional_liberty_built_not_timed-past] |
| sign-off | inside | `tests/test_08_block.py::test_planted_r63_row` [sign-off-optional_liberty_absent_not_timed-inside] |
| statements | past | `tests/test_08_block.py::test_planted_r63_row` [statements-false_path_added-past] |

## block_slack

the block's sign-off slack is at least 0 at each check and corner-RC pair (R6.3). SPEC R6.3, R11.1. Over: checks (setup, hold), corner-RC pairs.

Applied by: `tests/test_08_block.py::test_signoff_slack`

| term | side | planted tests |
|---|---|---|
| setup | past | `tests/test_08_block.py::test_planted_slack_just_past_is_caught` |
| setup | inside | `tests/test_08_block.py::test_planted_slack_just_past_is_caught` |
| hold | past | `tests/test_08_block.py::test_planted_slack_just_past_is_caught` |
| hold | inside | `tests/test_08_block.py::test_planted_slack_just_past_is_caught` |

## block_limits

no design limit violated in the block at any corner-RC pair (R6.3). SPEC R6.3, R11.1. Over: limits, corner-RC pairs, pins.

Applied by: `tests/test_08_block.py::test_design_limits`

| term | side | planted tests |
|---|---|---|
| max_slew | past | `tests/test_08_block.py::test_planted_limits_just_past_are_caught` |
| max_slew | inside | `tests/test_08_block.py::test_planted_limits_just_past_are_caught` |
| max_capacitance | past | `tests/test_08_block.py::test_planted_limits_just_past_are_caught` |
| max_capacitance | inside | `tests/test_08_block.py::test_planted_limits_just_past_are_caught` |
| max_fanout | past | `tests/test_08_block.py::test_planted_limits_just_past_are_caught` |
| max_fanout | inside | `tests/test_08_block.py::test_planted_limits_just_past_are_caught` |

## block_wire_rc

the block's wire RC comes from the OpenRCX extraction at every pair (R6.3). SPEC R6.3, R11.1. Over: corner-RC pairs, nets.

Applied by: `tests/test_08_block.py::test_wire_rc_from_extraction`

| term | side | planted tests |
|---|---|---|
| extraction read | past | `tests/test_08_block.py::test_planted_sta_without_extraction_is_caught` |

## block_complements

each differential cell in the block gets a net and its inverse on every complement pair (R3.1). SPEC R3.1, R6.1, R11.1. Over: instances, complement pairs.

Applied by: `tests/test_08_block.py::test_complementary_inputs_driven`

| term | side | planted tests |
|---|---|---|
| pair | past | `tests/test_08_block.py::test_planted_uncomplemented_pair_is_caught` |

## user_session

a user's OpenROAD session reads our tech LEF, cell LEF and Liberty as they are (R4). SPEC R4, R11.1. Over: templates.

Applied by: `tests/test_08_block.py::test_user_reads_tech_and_cell_lef`

| term | side | planted tests |
|---|---|---|
| library names | past | `tests/test_08_block.py::test_planted_tech_lef_same_stem_is_caught` |

## lef_antennas

the LEF's antenna areas equal Magic's own lef write to the digits written (R2.5). SPEC R2.5, R11.1. Over: templates, cells, pins, antenna keys.

Applied by: `tests/test_08_block.py::test_lef_antennas_match_magic`

| term | side | planted tests |
|---|---|---|
| area | past above | `tests/test_08_block.py::test_planted_antenna_values_are_caught` |
| area | past below | `tests/test_08_block.py::test_planted_antenna_values_are_caught` |
| area | inside | `tests/test_08_block.py::test_planted_antenna_values_are_caught` |
| missing | past | `tests/test_08_block.py::test_planted_antenna_values_are_caught` |

## block_antenna

the router's antenna check on the routed block (R6.2). SPEC R6.2, R11.1. Over: nets, pins.

Applied by: `tests/test_08_block.py::test_block_antenna_check`

| term | side | planted tests |
|---|---|---|
| ratio | past | `tests/test_08_block.py::test_planted_antenna_ratio_is_caught` |
| ratio | inside | `tests/test_08_block.py::test_planted_antenna_ratio_is_caught` |

## pin_tracks

every signal pin of a retargeted cell lands on an li1 track (R2.5). SPEC R2.5, R11.1. Over: cells, pins.

Applied by: `tests/test_04_retarget.py::test_pins_on_li1_tracks`

| term | side | planted tests |
|---|---|---|
| on a track | past | `tests/test_04_retarget.py::test_planted_pin_off_track_is_caught` [dorow_inv_1, dorow_xor2_1, dorow_dffsr_1] |
| on a track | inside | `tests/test_04_retarget.py::test_planted_pin_off_track_is_caught` [dorow_inv_1, dorow_xor2_1, dorow_dffsr_1] |

## pin_landing

every signal pin keeps a spot where a router's via lands clear of the cell's met1 (R2.5). SPEC R2.5, R11.1. Over: templates, cells, pins.

Applied by: `tests/test_03_source_cells.py::test_pin_landing_spots_clear_of_met1`, `tests/test_05_target_cells.py::test_pin_landing_spots_clear_of_met1`

| term | side | planted tests |
|---|---|---|
| met1 clearance | past | `tests/test_02_magfile.py::test_pin_without_landing_spot_is_refused` [96-True]<br>`tests/test_03_source_cells.py::test_planted_met1_over_a_pin_landing_spot` [5-True] |
| met1 clearance | inside | `tests/test_02_magfile.py::test_pin_without_landing_spot_is_refused` [97-False]<br>`tests/test_03_source_cells.py::test_planted_met1_over_a_pin_landing_spot` [0-False] |

## retarget_equality

a drawing stored as other tiles retargets to the very same cell (R2.1). SPEC R2.1, R11.1. Over: cells, dense cases, contact layers.

Applied by: `tests/test_04_retarget.py::test_same_answer_every_run`

| term | side | planted tests |
|---|---|---|
| same cell | past | `tests/test_04_retarget.py::test_split_contact_gives_the_same_cell` [dorow_inv_1, dorow_xor2_1]<br>`tests/test_05b_dense_cases.py::test_split_contact_gives_the_same_cell` [7 cases] |
| same cell | inside | `tests/test_04_retarget.py::test_split_contact_gives_the_same_cell` [dorow_inv_1, dorow_xor2_1]<br>`tests/test_05b_dense_cases.py::test_split_contact_gives_the_same_cell` [7 cases] |

## no_neck

tiles of one polygon never neck in compaction (R2.2). SPEC R2.2, R11.1. Over: polygons of a cell.

Applied by: `tests/test_04_retarget.py::test_polygon_tiles_do_not_neck`

| term | side | planted tests |
|---|---|---|
| li.1 width | past | `tests/test_04_retarget.py::test_polygon_tiles_do_not_neck` |
| li.1 width | inside | `tests/test_04_retarget.py::test_polygon_tiles_do_not_neck` |

## z3_limit

each of z3's two checks (width - 1 unsat, CP-SAT's placement sat) ends definite within the count limit (R2.4). SPEC R2.4, R11.1. Over: cells, checks.

Applied by: `tests/test_04_retarget.py::test_minimum_width_proved`

| term | side | planted tests |
|---|---|---|
| rlimit count | past | `tests/test_04_retarget.py::test_z3_count_limit_is_a_gate` [dorow_inv_1-width-1, dorow_inv_1-width, dorow_xor2_1-width-1, dorow_xor2_1-width] |
| rlimit count | inside | `tests/test_04_retarget.py::test_z3_count_limit_is_a_gate` [dorow_inv_1-width-1, dorow_inv_1-width, dorow_xor2_1-width-1, dorow_xor2_1-width] |

## z3_projection

the projected constraints z3 proves width - 1 on give the whole graph's verdict (R2.4). SPEC R2.4, R11.1. Over: cells, widths.

Applied by: `tests/test_04_retarget.py::test_projection_gives_the_whole_graphs_verdict`

| term | side | planted tests |
|---|---|---|
| same verdict | past | `tests/test_04_retarget.py::test_planted_weakened_projection_is_caught` [dorow_inv_1, dorow_xor2_1] |
| same verdict | inside | `tests/test_04_retarget.py::test_planted_weakened_projection_is_caught` [dorow_inv_1, dorow_xor2_1] |

## dense_signoff

a dense cell retargets and signs off where no straight free line crosses its n half (R2). SPEC R2, R11.1. Over: dense cases, templates.

Applied by: `tests/test_05b_dense_cases.py::test_drc_and_lvs_clean`

| term | side | planted tests |
|---|---|---|
| free line removed | inside | `tests/test_05b_dense_cases.py::test_planted_free_line_removed_still_retargets` |

## templates_deck

every rule table value at or above the kit deck's (R1.3). SPEC R1.3, R11.1. Over: templates, rules.

Applied by: `tests/test_01_templates.py::test_template_loads_and_meets_the_deck`

| term | side | planted tests |
|---|---|---|
| rule value | past | `tests/test_01_templates.py::test_value_below_deck_is_refused_with_its_line`<br>`tests/test_01_templates.py::test_hvtp4_half_space_just_below_the_deck_is_refused` [pgate_hvt: {rule: hvtp.4, half_space: 0.18}-pgate_hvt-hd272, pgate_hvt: {rule: hvtp.4, half_space: 0.18}-pgate_hvt-hs333, pgate:     {rule: hvtp.4, half_space: 0.18}-pgate-hd272, pgate:     {rule: hvtp.4, half_space: 0.18}-pgate-hs333]<br>`tests/test_01_templates.py::test_hvtp4_rule_just_below_the_deck_is_refused` [hd272, hs333]<br>`tests/test_01_templates.py::test_hvtp_band_against_hvtp1` [0.375-True-hd272, 0.375-True-hs333]<br>`tests/test_01_templates.py::test_site_against_hvtp2` [0.375-True] |
| rule value | inside | `tests/test_01_templates.py::test_hvtp_band_against_hvtp1` [0.38-False-hd272, 0.38-False-hs333]<br>`tests/test_01_templates.py::test_site_against_hvtp2` [0.38-False] |

## kit_xor

no cell equals a kit cell (some layer's similarity below the plan's limit; R9). SPEC R9, R11.1. Over: templates, cells, kit cells, layers, orientations.

Applied by: `tests/test_09_kit_xor.py::test_no_kit_cell_equal`

| term | side | planted tests |
|---|---|---|
| similarity | past | `tests/test_09_kit_xor.py::test_planted_kit_inv_1_variant_is_found` [shifted 5 nm in x and y, boundary and all, shapes shifted 5 nm in x inside the kit's boundary, shapes shifted 50 nm in y inside the kit's boundary, mirrored (MY), mirrored (MY) and shifted 5 nm, one li1 edge moved 50 nm]<br>`tests/test_09_kit_xor.py::test_planted_kit_cell_is_found`<br>`tests/test_09_kit_xor.py::test_limit_gate_li1_edge_moved` |
| similarity | inside | `tests/test_09_kit_xor.py::test_limit_gate_li1_edge_moved` |

## bench_liberty

every Liberty entry type against our own bench at a point between table indices (R11.2). SPEC R11.1, R11.2. Over: templates, corners, cells, entry types.

Applied by: `tests/test_10_ptl_benches.py::test_liberty_entries`, `tests/test_10_ptl_benches.py::test_bench_matches_liberty`

| term | side | planted tests |
|---|---|---|
| entry | past above | `tests/test_10_ptl_benches.py::test_gate_liberty_entries_tolerances`<br>`tests/test_10_ptl_benches.py::test_gate_liberty_check_tolerance` |
| entry | past below | `tests/test_10_ptl_benches.py::test_gate_liberty_entries_tolerances`<br>`tests/test_10_ptl_benches.py::test_gate_liberty_check_tolerance` |
| entry | inside | `tests/test_10_ptl_benches.py::test_gate_liberty_entries_tolerances`<br>`tests/test_10_ptl_benches.py::test_gate_liberty_check_tolerance` |
| limits | past | `tests/test_10_ptl_benches.py::test_gate_liberty_entries_tolerances` |
| limits | inside | `tests/test_10_ptl_benches.py::test_gate_liberty_entries_tolerances` |
| fault kind | past | `tests/test_10_ptl_benches.py::test_planted_liberty_fault_caught_by_bench` [halved, swapped edge, swapped sense]<br>`tests/test_10_ptl_benches.py::test_planted_liberty_entry_faults` [26 cases] |

## bench_gates

the benches' own gates (gmin independence, settling, static levels) (R5.1, R5.2, R8). SPEC R5.1, R5.2, R8, R11.1. Over: cells, templates, corners.

Applied by: `tests/test_10_ptl_benches.py::test_sizing_levels`, `tests/test_10_ptl_benches.py::test_leakage_is_not_gmin`

| term | side | planted tests |
|---|---|---|
| gmin | past above | `tests/test_10_ptl_benches.py::test_gate_gmin` |
| gmin | past below | `tests/test_10_ptl_benches.py::test_gate_gmin` |
| gmin | inside | `tests/test_10_ptl_benches.py::test_gate_gmin` |
| settled | past | `tests/test_10_ptl_benches.py::test_gate_settled` |
| settled | inside | `tests/test_10_ptl_benches.py::test_gate_settled` |
| level | past | `tests/test_10_ptl_benches.py::test_gate_level` |
| level | inside | `tests/test_10_ptl_benches.py::test_gate_level` |

## bench_sequential

every Liberty entry type of every sequential cell against our own bench at a point between table indices, and the bench's own constraint criterion (push-out, removal glitch) (R11.2). SPEC R11.1, R11.2. Over: templates, corners, cells, entry types, constraint probes.

Applied by: `tests/test_10b_sequential_entries.py::test_sequential_entries`

| term | side | planted tests |
|---|---|---|
| entry | past above | `tests/test_10b_sequential_entries.py::test_gate_sequential_tolerances` |
| entry | past below | `tests/test_10b_sequential_entries.py::test_gate_sequential_tolerances` |
| entry | inside | `tests/test_10b_sequential_entries.py::test_gate_sequential_tolerances` |
| limits | past | `tests/test_10b_sequential_entries.py::test_gate_sequential_tolerances` |
| limits | inside | `tests/test_10b_sequential_entries.py::test_gate_sequential_tolerances` |
| fault kind | past | `tests/test_10b_sequential_entries.py::test_planted_sequential_entry_faults` [18 cases] |
| push-out | past | `tests/test_10b_sequential_entries.py::test_gate_constraint_criterion` |
| push-out | inside | `tests/test_10b_sequential_entries.py::test_gate_constraint_criterion` |
| glitch | past | `tests/test_10b_sequential_entries.py::test_gate_constraint_criterion` |
| glitch | inside | `tests/test_10b_sequential_entries.py::test_gate_constraint_criterion` |

## path_check

OpenSTA on our Liberty within 15 % of ngspice on the path inv_1 -> xor2 -> xor2 -> inv_1 (R9). SPEC R3.1, R9, R11.1. Over: templates, corners, edges.

Applied by: `tests/test_10_ptl_benches.py::test_path_check`

| term | side | planted tests |
|---|---|---|
| tolerance | past above | `tests/test_10_ptl_benches.py::test_gate_path_tolerance` |
| tolerance | past below | `tests/test_10_ptl_benches.py::test_gate_path_tolerance` |
| tolerance | inside | `tests/test_10_ptl_benches.py::test_gate_path_tolerance` |
| halved arc | past | `tests/test_10_ptl_benches.py::test_planted_halved_xor_arc_fails_path_check` [hd272, hs333] |

## report_equality

each committed report equals the regenerated one, numbers within 1 % (R5). SPEC R5.1, R5.2, R11.1. Over: reports, figures.

Applied by: `tests/test_10_ptl_benches.py::test_committed_report_matches`

| term | side | planted tests |
|---|---|---|
| number | past above | `tests/test_10_ptl_benches.py::test_gate_report_equality` |
| number | past below | `tests/test_10_ptl_benches.py::test_gate_report_equality` |
| number | inside | `tests/test_10_ptl_benches.py::test_gate_report_equality` |
| text | past | `tests/test_10_ptl_benches.py::test_gate_report_equality` |

## goals

the central cell's width and delay beside the kit's hs cell (R3.1, R5.2). SPEC R3.1, R5.2, R11.1. Over: goals.

Applied by: `tests/test_10_ptl_benches.py::test_width_goal`, `tests/test_10_ptl_benches.py::test_tpd_goal_beside_kit_hs`

| term | side | planted tests |
|---|---|---|
| width | past | `tests/test_10_ptl_benches.py::test_gate_goals` |
| width | inside | `tests/test_10_ptl_benches.py::test_gate_goals` |
| delay | past | `tests/test_10_ptl_benches.py::test_gate_goals` |
| delay | inside | `tests/test_10_ptl_benches.py::test_gate_goals` |

## gaps

the committed GAPS.md equals what the generator writes from the project's state (SPEC list). SPEC R11.1. Over: deliverables, checks, cells, templates.

Applied by: `tests/test_00_gaps.py::test_committed_gaps_equals_generated`

| term | side | planted tests |
|---|---|---|
| cell row removed | past | `tests/test_00_gaps.py::test_planted_built_cell_row_removed` |
| generated row deleted | past | `tests/test_00_gaps.py::test_planted_generated_row_deleted_by_hand` |
| evidence test missing | past | `tests/test_00_gaps.py::test_planted_evidence_names_a_missing_test` |
| one template only | past | `tests/test_00_gaps.py::test_planted_cell_in_one_template_only` |
| slot without a planted test | past | `tests/test_00_gaps.py::test_planted_check_without_its_plants` |
| spec item unlisted | past | `tests/test_00_gaps.py::test_planted_spec_item_unlisted` |
| as committed | inside | `tests/test_00_gaps.py::test_planted_copy_as_it_is_is_current` |

## file_citations

no tracked file names a reference document's file, and every reason is cited by its SPEC id (files speak of the project alone). SPEC R11.1. Over: tracked files, lines.

Applied by: `tests/test_00_kit.py::test_no_file_cites_a_reference_file_or_an_issue`

| term | side | planted tests |
|---|---|---|
| reference file name | past | `tests/test_00_kit.py::test_planted_file_citation` [thesis-file-old-name, thesis-file-name] |
| issue number | past | `tests/test_00_kit.py::test_planted_file_citation` [issue-number] |
| reason given to a person | past | `tests/test_00_kit.py::test_planted_file_citation` [mended-after, wanted-by, put-by] |
| clean tree | inside | `tests/test_00_kit.py::test_planted_file_citation` [clean-copy] |

## kit_dff

the flip-flop bench beside the kit holds its own gates (outputs settled, R8 levels in every leakage state, gmin independence, setup / hold searches bracketed, the pushout criterion, every figure measured) (R5.2). SPEC R5.2, R8, R11.1. Over: templates, corners, netlists, windows, states, searches.

Applied by: `tests/test_10c_kit_dff.py::test_bench_gates`, `tests/test_10c_kit_dff.py::test_figures_measured_and_physical`

| term | side | planted tests |
|---|---|---|
| settled | past above | `tests/test_10c_kit_dff.py::test_planted_settled` [hd272-tt_025C_1v80, hd272-ss_100C_1v60, hs333-tt_025C_1v80, hs333-ss_100C_1v60] |
| settled | past below | `tests/test_10c_kit_dff.py::test_planted_settled` [hd272-tt_025C_1v80, hd272-ss_100C_1v60, hs333-tt_025C_1v80, hs333-ss_100C_1v60] |
| settled | inside | `tests/test_10c_kit_dff.py::test_planted_settled` [hd272-tt_025C_1v80, hd272-ss_100C_1v60, hs333-tt_025C_1v80, hs333-ss_100C_1v60] |
| level | past above | `tests/test_10c_kit_dff.py::test_planted_level` [hd272-tt_025C_1v80, hd272-ss_100C_1v60, hs333-tt_025C_1v80, hs333-ss_100C_1v60] |
| level | past below | `tests/test_10c_kit_dff.py::test_planted_level` [hd272-tt_025C_1v80, hd272-ss_100C_1v60, hs333-tt_025C_1v80, hs333-ss_100C_1v60] |
| level | inside | `tests/test_10c_kit_dff.py::test_planted_level` [hd272-tt_025C_1v80, hd272-ss_100C_1v60, hs333-tt_025C_1v80, hs333-ss_100C_1v60] |
| gmin | past above | `tests/test_10c_kit_dff.py::test_planted_gmin` [hd272-tt_025C_1v80, hd272-ss_100C_1v60, hs333-tt_025C_1v80, hs333-ss_100C_1v60] |
| gmin | past below | `tests/test_10c_kit_dff.py::test_planted_gmin` [hd272-tt_025C_1v80, hd272-ss_100C_1v60, hs333-tt_025C_1v80, hs333-ss_100C_1v60] |
| gmin | inside | `tests/test_10c_kit_dff.py::test_planted_gmin` [hd272-tt_025C_1v80, hd272-ss_100C_1v60, hs333-tt_025C_1v80, hs333-ss_100C_1v60] |
| search bracket | past | `tests/test_10c_kit_dff.py::test_planted_search_bracket` [hd272-tt_025C_1v80, hd272-ss_100C_1v60, hs333-tt_025C_1v80, hs333-ss_100C_1v60] |
| search bracket | inside | `tests/test_10c_kit_dff.py::test_planted_search_bracket` [hd272-tt_025C_1v80, hd272-ss_100C_1v60, hs333-tt_025C_1v80, hs333-ss_100C_1v60] |
| pushout | past | `tests/test_10c_kit_dff.py::test_planted_pushout` |
| pushout | inside | `tests/test_10c_kit_dff.py::test_planted_pushout` |
| figure | past | `tests/test_10c_kit_dff.py::test_planted_figure` [hd272-tt_025C_1v80, hd272-ss_100C_1v60, hs333-tt_025C_1v80, hs333-ss_100C_1v60] |
| figure | inside | `tests/test_10c_kit_dff.py::test_planted_figure` [hd272-tt_025C_1v80, hd272-ss_100C_1v60, hs333-tt_025C_1v80, hs333-ss_100C_1v60] |

