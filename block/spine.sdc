# dorow spine block constraint: combinational paths from A, B, C through two PTL XOR2
# layers to Y (four inverters) and Y_N, checked against a virtual clock of 2.0 ns with
# 0.5 ns input and output delays (so the logic has 1.0 ns), 50 ps input transition and
# 5 fF output load. (The registered SEC-DED block and its SPEC R6.3 constraints come later.)
create_clock -name vclk -period 2.0
set_input_delay 0.5 -clock vclk [get_ports {A B C}]
set_output_delay 0.5 -clock vclk [get_ports {Y Y_N}]
set_input_transition 0.05 [get_ports {A B C}]
set_load 0.005 [get_ports {Y Y_N}]
