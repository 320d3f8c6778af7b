# constraint: timing constraints of devarc_seq for the OpenROAD flow and its slack readout
current_design devarc_seq

# clk32 from the radio's crystal oscillator, 32 MHz; the platform's synthesis reads clk_period
set clk_period 31.25
create_clock -name clk32 -period $clk_period [get_ports clk32]
# crystal jitter is tens of ps; 0.3 ns setup covers it and the tree's mismatch left after
# extraction, 0.1 ns hold the skew between the extracted and the sign-off RC
set_clock_uncertainty -setup 0.30 [get_clocks clk32]
set_clock_uncertainty -hold 0.10 [get_clocks clk32]
# once the tree is built (post_cts.tcl sets this before it sources this file again) the
# latencies are the tree's, and the port budgets below count from the real edges
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [get_clocks clk32]
}

# on-chip variation: 5 % on every cell and wire delay, early paths faster, late slower
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# ports: driven by a kit buffer, loaded by a level shifter's gate and some 100 um of wire
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [all_inputs]
set_load 0.020 [all_outputs]

# en, ready_a and rst_n are asynchronous to clk32 (en from the radio's controller, ready_a from
# the comparator, rst_n the macro's reset): en and ready_a go to two-flop synchronisers, en
# also to the clear of the clock gate's two flops, rst_n to every flop's clear and to the
# gate. Their edges have no phase to clk32, so the input delay is 0: the setup and recovery
# checks then give the pin-to-first-flop path the whole cycle and bound its delay only, since
# the synchronisers take the metastability. A hold or removal check on an edge with no phase
# means nothing, and the flow would pad a synchroniser's input to meet it: those are cut.
set async_inputs [get_ports {en ready_a rst_n}]
set_input_delay 0 -clock clk32 $async_inputs
set_false_path -hold -from $async_inputs

# outputs: reg_en, fast_en, run_lvl, kick, det_en and out_en drive the analog blocks' level
# shifters, ready and fault the radio's logic on clk32. 20 % of the cycle is left outside
# for the level shifters or the radio's flop; min 0: they may change at once after the edge.
set_output_delay -max [expr {0.20 * $clk_period}] -clock clk32 [all_outputs]
set_output_delay -min 0 -clock clk32 [all_outputs]
