# Umkeep block constraints

current_design umkeep_block

# The pipeline has no clock, and its enable loops are combinational. We time its ports
# against a 10 ns virtual clock, well above the 4.3 ns longest path (reset_b to r_f) that
# STA finds once it has broken the loops, so timing repair always sees slack and leaves
# the stages alone.
create_clock -name virtual -period 10

set_input_delay 0 -clock virtual [get_ports {reset_b l_t l_f r_a accept}]
set_output_delay 0 -clock virtual [get_ports {l_e r_t r_f}]

# voter part
create_clock -name clock -period 10 [get_ports clock]

set_input_delay 0 -clock clock [get_ports vote_d]
set_output_delay 0 -clock clock [get_ports {vote_q vote_flag}]
