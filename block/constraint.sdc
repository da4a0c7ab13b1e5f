# Umkeep block constraints

current_design umkeep_block

# The block has no clock, and its enable loops are combinational. We time the ports
# against a 10 ns virtual clock, well above the 3.7 ns longest path that STA finds once
# it has broken the loops, so timing repair always sees slack and leaves the stages alone.
create_clock -name virtual -period 10

set_input_delay 0 -clock virtual [all_inputs]
set_output_delay 0 -clock virtual [all_outputs]
