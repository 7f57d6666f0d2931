# dorow spine block constraints: exactly the sign-off values of SPEC R6.3 (a test reads them
# back from OpenSTA and compares them with the table, tests/fixtures/spec_r63_timing.md).
# The spine is registered: clk is the clock port of its flip-flops; the inputs are launched
# 0.6 ns after clk and the outputs captured 0.6 ns before the next clk edge.
# Units are the Liberty's: ns, pF.
create_clock -name clk -period 3.0 [get_ports clk]
set_clock_transition 0.10 [get_clocks clk]
set_clock_uncertainty 0.05 [get_clocks clk]

# every input but clk (all_inputs -no_clocks), every output
set_input_delay 0.6 -clock clk [all_inputs -no_clocks]
set_output_delay 0.6 -clock clk [all_outputs]
set_input_transition 0.10 [all_inputs -no_clocks]
set_load 0.010 [all_outputs]

# on-chip variation: early paths 5 % fast, late paths 5 % slow, cell and net delays alike
set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -late -net_delay 1.05

# design limits; max_capacitance is each Liberty output pin's own (not set here)
set_max_transition 1.5 [current_design]
set_max_fanout 16 [current_design]
