# dorow spine block constraint: a combinational path A -> Y through 12 inverters,
# checked against a virtual clock of 2.0 ns with 0.5 ns input and output delays
# (so the chain has 1.0 ns), 50 ps input transition and 5 fF output load.
create_clock -name vclk -period 2.0
set_input_delay 0.5 -clock vclk [get_ports A]
set_output_delay 0.5 -clock vclk [get_ports Y]
set_input_transition 0.05 [get_ports A]
set_load 0.005 [get_ports Y]
