# devarc_seq_synth: yosys synthesis of devarc_seq onto the SG13G2 standard cells
yosys -import

set lib $::env(SEQ_LIB)
set rtl $::env(SEQ_RTL)
set out $::env(SEQ_OUT)
# no logic gates, or cells that the flow keeps out (clock-gate latches, delay, tri-states)
set dont_use {sg13g2_lgcp_1 sg13g2_slgcp_1 sg13g2_sighold sg13g2_antennanp
              sg13g2_dlygate4sd1_1 sg13g2_dlygate4sd2_1 sg13g2_dlygate4sd3_1
              sg13g2_ebufn_2 sg13g2_ebufn_4 sg13g2_ebufn_8
              sg13g2_einvn_2 sg13g2_einvn_4 sg13g2_einvn_8 sg13g2_sdfbbp_1}

read_liberty -lib $lib
read_slang $rtl --top devarc_seq
# u_pin_gate is a kit cell in the RTL and stays as it is
hierarchy -check -top devarc_seq
synth -top devarc_seq -flatten
# flops: async-reset D flops of the kit (a negative-edge flop gets an inverter on its clock)
set dfl {}
foreach c $dont_use { lappend dfl -dont_use $c }
dfflibmap -liberty $lib {*}$dfl
abc -liberty $lib {*}$dfl
opt_clean -purge
# constants from tie cells, never from a rail straight to a gate
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
splitnets -ports
opt_clean
# out_en and ready come from one merged flop: a kit buffer for the second port, no bare assign
insbuf -buf sg13g2_buf_1 A X
opt_clean
check -assert
stat -liberty $lib
write_verilog -noattr -noexpr -nohex -nodec $out
