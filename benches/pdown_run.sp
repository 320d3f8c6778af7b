pdown_run: the gate-level sequencer as kit-cell transistors through a full wake-up and shutdown, then power-down with clk32 running
.include $ROOT/build/seq/devarc_seq_gl.sp
.param tck=31.25n

* the logic alone on VLOG; loads and the ready_a driver on a bench supply
VLOG vlog 0 {vdd}
VLD vld 0 {vdd}

VCLK clk_s 0 pulse(0 {vdd} 0 100p 100p 15.525n {tck})
RCLK clk_s clk32 50
VRST rst_s 0 pwl(0 0 20n 0 20.1n {vdd})
RRST rst_s rst_n 1k
VEN en_s 0 pwl(0 0 100.3n 0 100.4n {vdd} 900.3n {vdd} 900.4n 0)
REN en_s en 1k
* ready_a: the comparator's kit cell, high 60 ns after det_en (kick and start 20, detect 40)
* and low again after det_en falls
VRA ra_s 0 pwl(0 0 466n 0 466.1n {vdd} 1000n {vdd} 1000.1n 0)
XRA ready_a ra_s vld 0 sg13g2_buf_1
CRA ready_a 0 3f

XSEQ clk32 rst_n en ready_a reg_en fast_en run_lvl kick det_en out_en ready fault vlog 0
+ devarc_seq_gl
* loads as in the macro: its kit drivers (outputs on 10 fF wires); ready and fault 10 fF
XDRE b_re reg_en vld 0 sg13g2_buf_1
XDFE b_fe fast_en vld 0 sg13g2_buf_1
XDRL b_rl run_lvl vld 0 sg13g2_buf_1
XDKI b_ki kick vld 0 sg13g2_buf_1
XDDE b_de det_en vld 0 sg13g2_buf_2
XDOE b_oe out_en vld 0 sg13g2_buf_1
CBRE b_re 0 10f
CBFE b_fe 0 10f
CBRL b_rl 0 10f
CBKI b_ki 0 10f
CBDE b_de 0 10f
CBOE b_oe 0 10f
CRDY ready 0 10f
CFLT fault 0 10f

.option method=gear reltol=1e-4
.control
set num_threads=1
save v(vlog) i(VLOG) v(en) v(ready_a) v(reg_en) v(fast_en) v(run_lvl) v(kick) v(det_en) v(out_en) v(ready) v(fault) v(xseq.gclk)
* tmax 1 ns: the default stops the kit cells at a clk32 edge after a quiet stretch (200 ps
* gives the same figures within 0.2 % in 1.5 times the time)
tran 10p 1648.4375n 0 1n
let vh = v(vlog)[0] / 2
let tc = 31.25e-9
let near = 0.3e-9
* a failed meas keeps its old value
foreach m ir iw io1 io2 gmax fmax t_en t_reg t_det t_kickf t_lvl t_rdy t_out t_fastf t_enf t_rdyf t_detf t_lvlf t_regf
  let $m = -1
end
* windows start in the low phase of clk32 and hold whole periods
meas tran ir   avg i(VLOG) from=648.4375n to=898.4375n
meas tran iw   integ i(VLOG) from=85.9375n to=617.1875n
meas tran io1  avg i(VLOG) from=1148.4375n to=1398.4375n
meas tran io2  avg i(VLOG) from=1398.4375n to=1648.4375n
meas tran gmax max v(xseq.gclk) from=1148.4375n to=1648.4375n
meas tran fmax max v(fault)
meas tran t_en    when v(en)=$&vh rise=1
meas tran t_reg   when v(reg_en)=$&vh rise=1
meas tran t_det   when v(det_en)=$&vh rise=1
meas tran t_kickf when v(kick)=$&vh fall=1
meas tran t_lvl   when v(run_lvl)=$&vh rise=1
meas tran t_rdy   when v(ready)=$&vh rise=1
meas tran t_out   when v(out_en)=$&vh rise=1
meas tran t_fastf when v(fast_en)=$&vh fall=1
meas tran t_enf   when v(en)=$&vh fall=1
meas tran t_rdyf  when v(ready)=$&vh fall=1
meas tran t_detf  when v(det_en)=$&vh fall=1
meas tran t_lvlf  when v(run_lvl)=$&vh fall=1
meas tran t_regf  when v(reg_en)=$&vh fall=1
let ok = 1
foreach m t_en t_reg t_det t_kickf t_lvl t_rdy t_out t_fastf t_enf t_rdyf t_detf t_lvlf t_regf gmax fmax
  if $m < 0
    let ok = 0
    echo "pdown_run: $m not measured"
  end
end
if (ir eq -1) or (iw eq -1) or (io1 eq -1) or (io2 eq -1)
  let ok = 0
  echo "pdown_run: a current window was not measured"
end
* the run: REG 8 cycles, kick one, SETTLE 2, shutdown one edge apart
if abs(t_det - t_reg - 8 * tc) > near
  let ok = 0
  echo "pdown_run: REG is not 8 cycles"
end
if abs(t_kickf - t_det - tc) > near
  let ok = 0
  echo "pdown_run: kick is not one cycle"
end
if (abs(t_rdy - t_lvl - 2 * tc) > near) or (abs(t_out - t_rdy) > near) or (abs(t_fastf - t_rdy) > near)
  let ok = 0
  echo "pdown_run: SETTLE is not 2 cycles, or out_en, ready and fast_en apart"
end
if (t_rdy gt 617.1875e-9) or (t_rdyf lt t_enf) or (abs(t_detf - t_rdyf - tc) > near)
  let ok = 0
  echo "pdown_run: ready late, or the shutdown out of order"
end
if (abs(t_lvlf - t_detf) > near) or (abs(t_regf - t_detf - tc) > near)
  let ok = 0
  echo "pdown_run: run_lvl not with det_en, or reg_en not one cycle later"
end
if (fmax gt vh) or (gmax gt vh)
  let ok = 0
  echo "pdown_run: fault rose, or gclk toggled in power-down"
end
* the logic's own source: after the run (16 periods; di_off_ua, its two halves apart), in RUN
* (8 periods) and over the wake-up; the sources' currents are negative when they deliver
let i_logic_off_ua = -(io1 + io2) / 2 * 1e6
let di_off_ua = abs(io1 - io2) * 1e6
let p_run_mw = -ir * v(vlog)[0] * 1e3
let e_wake_pj = -iw * v(vlog)[0] * 1e12
let t_ready_ns = (t_rdy - t_en) * 1e9
echo "i_logic_off_ua = $&i_logic_off_ua"
echo "di_off_ua = $&di_off_ua"
echo "p_run_mw = $&p_run_mw"
echo "e_wake_pj = $&e_wake_pj"
echo "t_ready_ns = $&t_ready_ns"
echo "seq_ok = $&ok"
.endc
.end
