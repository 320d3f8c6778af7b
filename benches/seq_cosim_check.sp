seq_cosim_check: the sequencer in d_cosim (Icarus) through its bridges and kit buffers
* Checks benches/seq_cosim.inc (devarc_seq_ds): build first with `make seq-vvp`.
* Stimulus: clk32 32 MHz from a pulse with 100 ps edges through 50 ohm; rst_n and en from
* pulses with 100 ps edges through 50 ohm (reset released at 20 ns, en high from 100.3 ns to
* 900 ns); ready_a from a kit sg13g2_buf_1 fed by det_en through 10 kohm and 2 pF (rises
* about 14 ns after det_en, a stand-in for the detector and comparator). Each output is
* loaded by 10 fF.
* Prints: t_ready_ns  en (50 %) rising to ready (50 %) rising
*         states_ok   1 when the outputs follow the plan (architecture.md 3, N_REG 8, N_SET 2):
*                     reg_en and fast_en rise together; det_en and kick 8 cycles
*                     later; kick one cycle; ready_a; then out_en,
*                     ready together with fast_en falling, 3 to 5 cycles after ready_a; en low: out_en and ready fall together,
*                     det_en one cycle later, reg_en one more; fault never rises

.param tck=31.25n
.include $ROOT/benches/seq_cosim.inc

Vdd vdd 0 {vdd}

Vclk clk_src 0 PULSE(0 {vdd} 0 100p 100p {tck/2-100p} {tck})
Rclk clk_src clk32 50
Vrst rst_src 0 PWL(0 0 20n 0 20.1n {vdd})
Rrst rst_src rst_n 50
Ven en_src 0 PWL(0 0 100.3n 0 100.4n {vdd} 900n {vdd} 900.1n 0)
Ren en_src en 50

* ready_a: det_en delayed by an RC, squared by a kit buffer
Rdly det_en rdy_rc 10k
Cdly rdy_rc 0 2p
Xrdy ready_a rdy_rc vdd 0 sg13g2_buf_1

Xseq clk32 rst_n en ready_a reg_en fast_en kick det_en out_en ready fault vdd 0 devarc_seq_ds
Creg reg_en 0 10f
Cfast fast_en 0 10f
Ckick kick 0 10f
Cdet det_en 0 10f
Cout out_en 0 10f
Crdy ready 0 10f
Cflt fault 0 10f

.control
set num_threads=1
save v(vdd) v(en) v(reg_en) v(fast_en) v(kick) v(det_en) v(ready_a) v(out_en) v(ready) v(fault) v(clk32)
* tmax 100 ps: with the default (span/50) the kit cells stop with 'timestep too small' at a
* clk32 edge that follows a quiet stretch
tran 10p 1100n 0 100p
let vh = v(vdd)[0] / 2
* a failed meas leaves its old value: start each at -1 and check it
foreach m t_en t_reg t_fast t_det t_kick t_kickf t_rdya t_out t_rdy t_fastf t_enf t_outf t_rdyf t_detf t_regf
  let $m = -1
end
meas tran t_en     when v(en)=$&vh rise=1
meas tran t_reg    when v(reg_en)=$&vh rise=1
meas tran t_fast   when v(fast_en)=$&vh rise=1
meas tran t_det    when v(det_en)=$&vh rise=1
meas tran t_kick   when v(kick)=$&vh rise=1
meas tran t_kickf  when v(kick)=$&vh fall=1
meas tran t_rdya   when v(ready_a)=$&vh rise=1
meas tran t_out    when v(out_en)=$&vh rise=1
meas tran t_rdy    when v(ready)=$&vh rise=1
meas tran t_fastf  when v(fast_en)=$&vh fall=1
meas tran t_enf    when v(en)=$&vh fall=1
meas tran t_outf   when v(out_en)=$&vh fall=1
meas tran t_rdyf   when v(ready)=$&vh fall=1
meas tran t_detf   when v(det_en)=$&vh fall=1
meas tran t_regf   when v(reg_en)=$&vh fall=1
meas tran v_fault  max v(fault)
let tc = 31.25e-9
let near = 0.3e-9
let ok = 1
foreach m t_en t_reg t_fast t_det t_kick t_kickf t_rdya t_out t_rdy t_fastf t_enf t_outf t_rdyf t_detf t_regf
  if $m < 0
    let ok = 0
    echo "states: $m not measured"
  end
end
* rise order and cycle counts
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
if (t_out - t_rdya < 3 * tc) or (t_out - t_rdya > 5 * tc)
  let ok = 0
  echo "states: ready_a to out_en not 3-5 cycles"
end
if (abs(t_rdy - t_out) > near) or (abs(t_fastf - t_out) > near)
  let ok = 0
  echo "states: out_en, ready, fast_en low apart"
end
* shutdown order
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
if abs(t_regf - t_detf - tc) > near
  let ok = 0
  echo "states: reg_en not one cycle after det_en"
end
if v_fault > vh
  let ok = 0
  echo "states: fault rose"
end
if (t_rdy > 0) and (t_en > 0)
  let t_ready_ns = (t_rdy - t_en) * 1e9
  echo "t_ready_ns = $&t_ready_ns"
end
echo "states_ok = $&ok"
.endc
.end
