seq_cosim_check: the sequencer in d_cosim (Icarus) through its bridges and kit buffers

.param tck=31.25n
.include $ROOT/benches/seq_cosim.inc

Vdd vdd 0 {vdd}

Vclk clk_src 0 PULSE(0 {vdd} 0 100p 100p {tck/2-100p} {tck})
Rclk clk_src clk32 50
Vrst rst_src 0 PWL(0 0 20n 0 20.1n {vdd})
Rrst rst_src rst_n 50
Ven en_src 0 PWL(0 0 100.3n 0 100.4n {vdd} 900n {vdd} 900.1n 0)
Ren en_src en 50

* ready_a: det_en delayed about 14 ns by an RC and squared by a kit buffer, as the detector
Rdly det_en rdy_rc 10k
Cdly rdy_rc 0 2p
Xrdy ready_a rdy_rc vdd 0 sg13g2_buf_1

Xseq clk32 rst_n en ready_a reg_en fast_en run_lvl kick det_en out_en ready fault vdd 0
+ devarc_seq_ds
Creg reg_en 0 10f
Cfast fast_en 0 10f
Clvl run_lvl 0 10f
Ckick kick 0 10f
Cdet det_en 0 10f
Cout out_en 0 10f
Crdy ready 0 10f
Cflt fault 0 10f

.control
set num_threads=1
save v(vdd) v(en) v(reg_en) v(fast_en) v(run_lvl) v(kick) v(det_en) v(ready_a) v(out_en) v(ready) v(fault) v(clk32)
* tmax 100 ps: the default stops the kit cells at a clk32 edge after a quiet stretch
tran 10p 1100n 0 100p
let vh = v(vdd)[0] / 2
* a failed meas keeps its old value
foreach m t_en t_reg t_fast t_det t_kick t_kickf t_rdya t_lvl t_out t_rdy t_fastf t_enf t_outf t_rdyf t_detf t_lvlf t_regf a_lvl
  let $m = -1
end
meas tran t_en     when v(en)=$&vh rise=1
meas tran t_reg    when v(reg_en)=$&vh rise=1
meas tran t_fast   when v(fast_en)=$&vh rise=1
meas tran t_det    when v(det_en)=$&vh rise=1
meas tran t_kick   when v(kick)=$&vh rise=1
meas tran t_kickf  when v(kick)=$&vh fall=1
meas tran t_rdya   when v(ready_a)=$&vh rise=1
meas tran t_lvl    when v(run_lvl)=$&vh rise=1
meas tran t_out    when v(out_en)=$&vh rise=1
meas tran t_rdy    when v(ready)=$&vh rise=1
meas tran t_fastf  when v(fast_en)=$&vh fall=1
meas tran t_enf    when v(en)=$&vh fall=1
meas tran t_outf   when v(out_en)=$&vh fall=1
meas tran t_rdyf   when v(ready)=$&vh fall=1
meas tran t_detf   when v(det_en)=$&vh fall=1
meas tran t_lvlf   when v(run_lvl)=$&vh fall=1
meas tran t_regf   when v(reg_en)=$&vh fall=1
meas tran a_lvl    integ v(run_lvl) from=0 to=1100n
meas tran v_fault  max v(fault)
let tc = 31.25e-9
let near = 0.3e-9
let ok = 1
foreach m t_en t_reg t_fast t_det t_kick t_kickf t_rdya t_lvl t_out t_rdy t_fastf t_enf t_outf t_rdyf t_detf t_lvlf t_regf a_lvl
  if $m < 0
    let ok = 0
    echo "states: $m not measured"
  end
end
* wake-up
if abs(t_reg - t_fast) > near
  let ok = 0
  echo "states: reg_en and fast_en apart"
end
if t_reg < t_en
  let ok = 0
  echo "states: reg_en before en"
end
if abs(t_det - t_reg - 8 * tc) > near
  let ok = 0
  echo "states: REG is not 8 cycles"
end
if abs(t_kick - t_det) > near
  let ok = 0
  echo "states: kick and det_en apart"
end
if abs(t_kickf - t_kick - tc) > near
  let ok = 0
  echo "states: kick is not one cycle"
end
if t_rdya < t_det
  let ok = 0
  echo "states: ready_a before det_en"
end
* SETTLE entry: two synchroniser edges after ready_a, then the edge that leaves CORE
if (t_lvl - t_rdya < 2 * tc) or (t_lvl - t_rdya > 3 * tc + near)
  let ok = 0
  echo "states: ready_a to run_lvl not 2-3 cycles"
end
if abs(t_out - t_lvl - 2 * tc) > near
  let ok = 0
  echo "states: run_lvl to out_en not N_SET = 2 cycles"
end
if (abs(t_rdy - t_out) > near) or (abs(t_fastf - t_out) > near)
  let ok = 0
  echo "states: out_en, ready, fast_en low apart"
end
* shutdown
if t_outf < t_enf
  let ok = 0
  echo "states: out_en fell before en"
end
if abs(t_rdyf - t_outf) > near
  let ok = 0
  echo "states: out_en and ready fall apart"
end
if abs(t_detf - t_outf - tc) > near
  let ok = 0
  echo "states: det_en not one cycle after out_en"
end
if abs(t_lvlf - t_detf) > near
  let ok = 0
  echo "states: run_lvl and det_en fall apart"
end
if abs(t_regf - t_detf - tc) > near
  let ok = 0
  echo "states: reg_en not one cycle after det_en"
end
* run_lvl high once, from t_lvl to t_lvlf
if abs(a_lvl / v(vdd)[0] - (t_lvlf - t_lvl)) > 1e-9
  let ok = 0
  echo "states: run_lvl high outside SETTLE and RUN"
end
if v_fault > vh
  let ok = 0
  echo "states: fault rose"
end
* states_ok: the outputs follow the state table with N_REG 8 and N_SET 2
if (t_rdy > 0) and (t_en > 0)
  let t_ready_ns = (t_rdy - t_en) * 1e9
  echo "t_ready_ns = $&t_ready_ns"
end
echo "states_ok = $&ok"
.endc
.end
