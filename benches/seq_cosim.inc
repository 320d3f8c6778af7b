* devarc_seq_ds: the sequencer in Icarus inside ngspice (d_cosim), with kit buffers on its outputs
.subckt devarc_seq_ds clk32 rst_n en ready_a reg_en fast_en run_lvl kick det_en out_en ready fault
+ vdd vss
* XSPICE delays default to 1 ns
Ain [clk32 rst_n en ready_a] [d_clk32 d_rst_n_pin d_en d_ready_a] seq_adc
.model seq_adc adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
* the shim starts every input at 0, so a rst_n low from t = 0 is no edge: a 1 ns pulse OR-ed in
Apor [d_por] seq_por
.model seq_por d_source input_file="$ROOT/benches/seq_cosim_por.txt"
Aporor [d_rst_n_pin d_por] d_rst_n seq_or
.model seq_or d_or rise_delay=1p fall_delay=1p
* ports in the Verilog order, inputs then outputs; the vvp and the shim from `make seq-vvp`
Aseq [d_clk32 d_rst_n d_en d_ready_a]
+ [d_reg_en d_fast_en d_run_lvl d_kick d_det_en d_out_en d_ready d_fault] seq_ivl
.model seq_ivl d_cosim simulation="$ROOT/build/seq/ivlng.so"
+ sim_args=["$ROOT/build/seq/devarc_seq.vvp"]
+ lib_args=["$ROOT/build/seq/libvvp.so" "$ROOT/build/seq/ivlng"] delay=10p
Aout [d_reg_en d_fast_en d_run_lvl d_kick d_det_en d_out_en d_ready d_fault]
+ [a_reg_en a_fast_en a_run_lvl a_kick a_det_en a_out_en a_ready a_fault] seq_dac
.model seq_dac dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=50p t_fall=50p
* the analog blocks see transistors, never a bridge
Xb_reg_en  reg_en  a_reg_en  vdd vss sg13g2_buf_1
Xb_fast_en fast_en a_fast_en vdd vss sg13g2_buf_1
Xb_run_lvl run_lvl a_run_lvl vdd vss sg13g2_buf_1
Xb_kick    kick    a_kick    vdd vss sg13g2_buf_1
Xb_det_en  det_en  a_det_en  vdd vss sg13g2_buf_1
Xb_out_en  out_en  a_out_en  vdd vss sg13g2_buf_1
Xb_ready   ready   a_ready   vdd vss sg13g2_buf_1
Xb_fault   fault   a_fault   vdd vss sg13g2_buf_1
.ends devarc_seq_ds
