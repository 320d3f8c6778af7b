pdown: power-down current of the Devarc macro with its gate-level sequencer as kit-cell transistors, clock and bias source running
* The whole macro as transistors with the sequencer as its yosys netlist of kit cells
* (build/seq/devarc_seq_gl.sp, `make seq-gl`), on the macro's vdd (DR-5). Run at fast
* (ff, 1.32/1.98 V, 85 C) for the powerdown_current row.
* Stimulus: clk32 32 MHz through 50 ohm with 100 ps edges throughout, except (iv);
* rst_n pulse at the start; en through 1 kohm; ibias 20 uA sink with 10 Mohm (running);
* code 4 and vtune vdd/2 from bench sources.
*   0-20 ns          rst_n low, en low
*   (i)   en low;    1500-2000 ns: i_total_ua, the row's figure (the last 500 ns, 16 clk32
*                    periods, of 2 us in power-down)
*   (ii)  en high 2000.3-2900.3 ns: a full wake-up to RUN, then en low; STOP, OFF;
*         3406.25-3906.25 ns: i_after_run_ua
*   (iii) en 10 ns inside one clk32 high phase (3940.5 ns) and 10 ns across the rising
*         edge at 4093.75 ns (the synchroniser sees it: REG, STOP, OFF);
*         4406.25-4906.25 ns: i_after_pulse_ua
*   (iv)  clk32 stopped low after 4906 ns; 4950-5450 ns: i_noclk_ua
* Every window holds whole clk32 periods, so the charge that clk32 pushes through the pin
* gate cancels. Currents are transient averages of vdda + vdd (never .op).
* Prints i_total_ua, i_after_run_ua, i_after_pulse_ua, i_noclk_ua, di_clk_ua (largest
* difference to i_noclk_ua; DR-5 wants < 0.05 uA), t_ready_ns (the full run reached
* RUN), seq_ok (ready rose and fell in (ii), nothing rose in (iii)).
.include $ROOT/ip/wire_loads.sp
.include $ROOT/ip/devarc_reg.sp
.include $ROOT/ip/devarc.sp
.include $ROOT/build/seq/devarc_seq_gl.sp
.param code=4 vt={vdd/2} tck=31.25n
.param b0={code-2*floor(code/2)} b1={floor(code/2)-2*floor(code/4)} b2={floor(code/4)}

VVDDA vdda 0 {vdda}
VVDD vdd 0 {vdd}
VVDV vdd_div 0 {vdd}
IBIAS ibias 0 20u
RBIAS ibias 0 10meg
VVT vt_s 0 {vt}
RVT vt_s vtune 10k
VC0 c0_s 0 {b0*vdd}
RC0 c0_s code0 1k
VC1 c1_s 0 {b1*vdd}
RC1 c1_s code1 1k
VC2 c2_s 0 {b2*vdd}
RC2 c2_s code2 1k

VCLK clk_s 0 pulse(0 {vdd} 0 100p 100p 15.525n {tck} 157)
RCLK clk_s clk32 50
VRST rst_s 0 pwl(0 0 20n 0 20.1n {vdd})
RRST rst_s rst_n 1k
VEN en_s 0 pwl(0 0 2000.3n 0 2000.4n {vdd} 2900.3n {vdd} 2900.4n 0
+ 3940.5n 0 3940.6n {vdd} 3950.5n {vdd} 3950.6n 0
+ 4088.75n 0 4088.85n {vdd} 4098.75n {vdd} 4098.85n 0)
REN en_s en 1k

XSEQ clk32 rst_n en ready_a s_reg_en s_fast_en s_boost s_kick s_det_en s_out_en ready fault
+ vdd 0 devarc_seq_gl
CRDY ready 0 10f
CFLT fault 0 10f
XL tankp tankn devarc_ind
XDUT vdda vdd 0 ibias vtune code0 code1 code2 tankp tankn outp outn
+ s_reg_en s_fast_en s_boost s_kick s_det_en s_out_en ready_a devarc
XLP1 dp1 outp vdd_div 0 sg13g2_inv_2
XLP2 dp2 outp vdd_div 0 sg13g2_inv_2
XLN1 dn1 outn vdd_div 0 sg13g2_inv_2
XLN2 dn2 outn vdd_div 0 sg13g2_inv_2

.option method=gear reltol=1e-4
.control
set num_threads=1
save v(vdd) i(VVDDA) i(VVDD) v(en) v(ready) v(s_reg_en) v(xseq.gclk)
* kit model fix, see doc/failures.md (varactor substrate diode above 52 C)
altermod xdut.xc.xvar1:dsubw tlevc=1
altermod xdut.xc.xvar2:dsubw tlevc=1
* tmax 1 ns: the kit cells stop with 'timestep too small' at a clk32 edge after a quiet
* stretch with the default maximum step
tran 10p 5450n 0 1n
let vh = v(vdd)[0] / 2
foreach m ia1 id1 ia2 id2 ia3 id3 ia4 id4 t_en t_rdy t_rdyf g1 g2 g3 g4 o3 o3r
  let $m = -1
end
meas tran ia1 avg i(VVDDA) from=1500n to=2000n
meas tran id1 avg i(VVDD)  from=1500n to=2000n
meas tran ia2 avg i(VVDDA) from=3406.25n to=3906.25n
meas tran id2 avg i(VVDD)  from=3406.25n to=3906.25n
meas tran ia3 avg i(VVDDA) from=4406.25n to=4906.25n
meas tran id3 avg i(VVDD)  from=4406.25n to=4906.25n
meas tran ia4 avg i(VVDDA) from=4950n to=5450n
meas tran id4 avg i(VVDD)  from=4950n to=5450n
meas tran t_en    when v(en)=$&vh rise=1 from=1900n
meas tran t_rdy   when v(ready)=$&vh rise=1
meas tran t_rdyf  when v(ready)=$&vh fall=1
meas tran g1      max v(xseq.gclk) from=1500n to=2000n
meas tran g2      max v(xseq.gclk) from=3406.25n to=3906.25n
meas tran g3      max v(xseq.gclk) from=4406.25n to=4906.25n
meas tran g4      max v(xseq.gclk) from=4950n to=5450n
meas tran o3      max v(s_reg_en) from=3930n to=5450n
meas tran o3r     max v(ready) from=3930n to=5450n
* the sources' currents are negative when they deliver
let i_total_ua = -(ia1 + id1) * 1e6
let i_after_run_ua = -(ia2 + id2) * 1e6
let i_after_pulse_ua = -(ia3 + id3) * 1e6
let i_noclk_ua = -(ia4 + id4) * 1e6
let ok = 1
if (ia1 eq -1) or (ia2 eq -1) or (ia3 eq -1) or (ia4 eq -1)
  let ok = 0
  echo "pdown: a current window was not measured"
end
if (t_rdy < 0) or (t_rdyf < t_rdy) or (t_rdyf > 3100e-9)
  let ok = 0
  echo "pdown: ready did not rise and fall in the full run"
end
if (g1 > vh) or (g2 > vh) or (g3 > vh) or (g4 > vh) or (g1 < -0.9)
  let ok = 0
  echo "pdown: gclk toggled in an idle window"
end
if (o3 < vh) or (o3r > vh) or (o3r < -0.9)
  let ok = 0
  echo "pdown: the pulse across the edge did not run REG, or ready rose"
end
let d1 = abs(i_total_ua - i_noclk_ua)
let d2 = abs(i_after_run_ua - i_noclk_ua)
let d3 = abs(i_after_pulse_ua - i_noclk_ua)
let di_clk_ua = (d1  gt  d2)*d1 + (d1  le  d2)*d2
let di_clk_ua = (di_clk_ua  gt  d3)*di_clk_ua + (di_clk_ua  le  d3)*d3
let t_ready_ns = (t_rdy - t_en) * 1e9
echo "i_total_ua = $&i_total_ua"
echo "i_after_run_ua = $&i_after_run_ua"
echo "i_after_pulse_ua = $&i_after_pulse_ua"
echo "i_noclk_ua = $&i_noclk_ua"
echo "di_clk_ua = $&di_clk_ua"
echo "t_ready_ns = $&t_ready_ns"
echo "seq_ok = $&ok"
.endc
