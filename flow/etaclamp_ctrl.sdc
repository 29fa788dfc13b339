# etaclamp_ctrl constraints

current_design etaclamp_ctrl

# Pin-to-pin budget
# Every path from en and ready_b must settle within 3 ns, against 200 ns for bias up and ready.
create_clock -name budget -period 3.0
set_input_delay 0 -clock budget [all_inputs]
set_output_delay 0 -clock budget [all_outputs]

# Edges
# ready_b gets a slow edge to cover the minimum inverter that drives it from the bias block.
set_input_transition 0.5 [get_ports en]
set_input_transition 1.0 [get_ports ready_b]

# Loads
# Switch gates take 0.41 pF on en_i and 1.0 pF on en_n in ngspice at tt, and the
# wire estimate adds 60 fF to each. ready drives the input of an output pad cell.
set_load 0.6 [get_ports en_i]
set_load 1.2 [get_ports en_n]
set_load 0.05 [get_ports ready]
