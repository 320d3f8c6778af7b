seq_pdown_unit: idle current of the gate-level sequencer as kit-cell transistors (DR-5)
* The synthesised netlist devarc_seq_gl (build/seq/devarc_seq_gl.sp, `make seq-gl`) alone on
* its own supply vdd; one transient, run at fast (ff, 1.32 V, 85 C) for the power-down row.
* Stimulus: clk32 32 MHz from a pulse with 100 ps edges through 50 ohm, 85 pulses, then
* stopped low; rst_n and en from pulses with 100 ps edges through 50 ohm; ready_a from a kit
* sg13g2_buf_1 on the driver supply vdd_drv, fed by det_en through 10 kohm and 2 pF (low while
* det_en is, high about 16 ns after it). Each output is loaded by 10 fF.
*   0-20 ns        rst_n low (reset pulse), en low
*   (i)   en low throughout; 125-375 ns: i_idle_ua
*   (ii)  en high 400.3-1400.3 ns (a full run to RUN), then low; 1656.25-1906.25 ns:
*         i_after_run_ua
*   (iii) en 10 ns inside one clk32 high phase (from 1940.5 ns) and 10 ns across the rising
*         edge at 2093.75 ns (the synchroniser sees it: REG, STOP, OFF);
*         2406.25-2656.25 ns: i_after_pulse_ua
*   (iv)  clk32 stopped low after 2641 ns; 2700-2950 ns: i_noclk_ua
* Every window is 8 whole clk32 periods, so the gate charge that clk32 pushes into vdd through
* the pin gate cancels. Currents are vdd's transient averages (never .op).
* Prints: i_idle_ua, i_after_run_ua, i_after_pulse_ua, i_noclk_ua
*         di_clk_ua   the largest of |i_idle|, |i_after_run|, |i_after_pulse| - i_noclk (DR-5:
*                     below 0.05 uA)
*         t_ready_ns  en to ready in (ii) (the netlist works)
*         seq_ok      1 when ready rose and fell in (ii), no output rose in (iii), and gclk
*                     stayed low in all four windows

.param tck=31.25n
.include $ROOT/build/seq/devarc_seq_gl.sp

Vseq vdd 0 {vdd}
Vdrv vdd_drv 0 {vdd}

Vclk clk_src 0 PULSE(0 {vdd} 0 100p 100p 15.525n {tck} 85)
Rclk clk_src clk32 50
Vrst rst_src 0 PWL(0 0 20n 0 20.1n {vdd})
Rrst rst_src rst_n 50
Ven en_src 0 PWL(0 0 400.3n 0 400.4n {vdd} 1400.3n {vdd} 1400.4n 0
+ 1940.5n 0 1940.6n {vdd} 1950.5n {vdd} 1950.6n 0
+ 2088.75n 0 2088.85n {vdd} 2098.75n {vdd} 2098.85n 0)
Ren en_src en 50

* ready_a: det_en delayed by an RC, squared by a kit buffer on the driver supply
Rdly det_en rdy_rc 10k
Cdly rdy_rc 0 2p
Xrdy ready_a rdy_rc vdd_drv 0 sg13g2_buf_1

Xseq clk32 rst_n en ready_a reg_en fast_en boost kick det_en out_en ready fault vdd 0 devarc_seq_gl
Cboost boost 0 10f
Creg reg_en 0 10f
Cfast fast_en 0 10f
Ckick kick 0 10f
Cdet det_en 0 10f
Cout out_en 0 10f
Crdy ready 0 10f
Cflt fault 0 10f

.control
set num_threads=1
save v(vdd) i(Vseq) v(en) v(ready) v(reg_en) v(det_en) v(fault) v(xseq.gclk)
* tmax 1 ns: with the default (span/50) the kit cells stop with 'timestep too small' at a
* clk32 edge that follows a quiet stretch
tran 10p 2950n 0 1n
let vh = v(vdd)[0] / 2
foreach m i_idle i_run i_pulse i_noclk t_en t_rdy t_rdyf g1 g2 g3 g4 o3 o3r
  let $m = -1
end
meas tran i_idle  avg i(Vseq) from=125n to=375n
meas tran i_run   avg i(Vseq) from=1656.25n to=1906.25n
meas tran i_pulse avg i(Vseq) from=2406.25n to=2656.25n
meas tran i_noclk avg i(Vseq) from=2700n to=2950n
meas tran t_en    when v(en)=$&vh rise=1
meas tran t_rdy   when v(ready)=$&vh rise=1
meas tran t_rdyf  when v(ready)=$&vh fall=1
meas tran g1      max v(xseq.gclk) from=125n to=375n
meas tran g2      max v(xseq.gclk) from=1656.25n to=1906.25n
meas tran g3      max v(xseq.gclk) from=2406.25n to=2656.25n
meas tran g4      max v(xseq.gclk) from=2700n to=2950n
meas tran o3      max v(reg_en) from=1930n to=2950n
meas tran o3r     max v(ready) from=1930n to=2950n
* the source current is negative when vdd delivers
let i_idle_ua = -i_idle * 1e6
let i_after_run_ua = -i_run * 1e6
let i_after_pulse_ua = -i_pulse * 1e6
let i_noclk_ua = -i_noclk * 1e6
let ok = 1
if (i_idle eq -1) or (i_run eq -1) or (i_pulse eq -1) or (i_noclk eq -1)
  let ok = 0
  echo "seq: a current window was not measured"
end
if (t_rdy < 0) or (t_rdyf < t_rdy) or (t_rdyf > 1500e-9)
  let ok = 0
  echo "seq: ready did not rise and fall in the full run"
end
if (g1 > vh) or (g2 > vh) or (g3 > vh) or (g4 > vh) or (g1 < -0.9)
  let ok = 0
  echo "seq: gclk toggled in an idle window"
end
if (o3 < vh) or (o3r > vh) or (o3r < -0.9)
  let ok = 0
  echo "seq: the pulse across the edge did not run REG, or ready rose"
end
let d1 = abs(i_idle_ua - i_noclk_ua)
let d2 = abs(i_after_run_ua - i_noclk_ua)
let d3 = abs(i_after_pulse_ua - i_noclk_ua)
let di_clk_ua = d1
if d2 > di_clk_ua
  let di_clk_ua = d2
end
if d3 > di_clk_ua
  let di_clk_ua = d3
end
echo "i_idle_ua = $&i_idle_ua"
echo "i_after_run_ua = $&i_after_run_ua"
echo "i_after_pulse_ua = $&i_after_pulse_ua"
echo "i_noclk_ua = $&i_noclk_ua"
echo "di_clk_ua = $&di_clk_ua"
if (t_rdy > 0) and (t_en > 0)
  let t_ready_ns = (t_rdy - t_en) * 1e9
  echo "t_ready_ns = $&t_ready_ns"
end
echo "seq_ok = $&ok"
.endc
.end
