# dont_touch: the pin clock gate u_pin_gate stays the RTL's sg13g2_and3_1 with clk32 on A
# rst_n fans out to every flop's clear, and the resizer cannot buffer a net with a dont_touch
# load (RSZ-3006): the gate's B gets its own net through one kit buffer, which the resizer may size
insert_buffer -buffer_cell sg13g2_buf_1 -load_pins [get_pins u_pin_gate/B] \
  -buffer_name u_pin_gate_rst_buf -net_name pin_gate_rst_n
# the grid's global_connect skips a dont_touch cell (ODB-0383): its supplies are joined here,
# by the platform's pdn.tcl patterns, before it is marked
add_global_connection -net VDD -pin_pattern {^VDD$} -power
add_global_connection -net VSS -pin_pattern {^VSS$} -ground
global_connect
set_dont_touch [get_cells u_pin_gate]
