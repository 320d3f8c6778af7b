pdown_run: power-down current of the Devarc macro after a full wake-up and shutdown, gate-level sequencer as kit-cell transistors
* The whole macro as transistors with the sequencer as its yosys netlist of kit cells
* (build/seq/devarc_seq_gl.sp, `make seq-gl`), on the macro's vdd (DR-5). Run at fast
* (ff, 1.32/1.98 V, 85 C) for the powerdown_current row.
* Stimulus as in pdown (clk32 through 50 ohm with 100 ps edges, ibias running, code 4,
* vtune vdd/2): rst_n pulse at the start; en high 100.3-800.3 ns, a full wake-up to RUN
* (the core oscillates), then low: STOP, OFF, clock stopped by the sequencer itself.
* Prints i_after_run_ua (vdda + vdd, 1218.75-1718.75 ns, 16 clk32 periods well after
* OFF), t_ready_ns (en to ready), seq_ok (ready rose and fell, gclk still in the window).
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

VCLK clk_s 0 pulse(0 {vdd} 0 100p 100p 15.525n {tck} 56)
RCLK clk_s clk32 50
VRST rst_s 0 pwl(0 0 20n 0 20.1n {vdd})
RRST rst_s rst_n 1k
VEN en_s 0 pwl(0 0 100.3n 0 100.4n {vdd} 800.3n {vdd} 800.4n 0)
REN en_s en 1k

XSEQ clk32 rst_n en ready_a s_reg_en s_fast_en s_kick s_det_en s_out_en ready fault
+ vdd 0 devarc_seq_gl
CRDY ready 0 10f
CFLT fault 0 10f
XL tankp tankn devarc_ind
XDUT vdda vdd 0 ibias vtune code0 code1 code2 tankp tankn outp outn
+ s_reg_en s_fast_en s_kick s_det_en s_out_en ready_a devarc
XLP1 dp1 outp vdd_div 0 sg13g2_inv_2
XLP2 dp2 outp vdd_div 0 sg13g2_inv_2
XLN1 dn1 outn vdd_div 0 sg13g2_inv_2
XLN2 dn2 outn vdd_div 0 sg13g2_inv_2

.option method=trap reltol=1e-4
.control
set num_threads=1
save v(vdd) i(VVDDA) i(VVDD) v(en) v(ready) v(s_reg_en) v(xseq.gclk)
* kit model fix, see doc/failures.md (varactor substrate diode above 52 C)
altermod xdut.xc.xvar1:dsubw tlevc=1
altermod xdut.xc.xvar2:dsubw tlevc=1
* trapezoidal, tmax 20 ps: the oscillation only has to run (its figures are top's); the
* default maximum step stops the kit cells at a clk32 edge after a quiet stretch
tran 10p 1718.75n 0 20p
let vh = v(vdd)[0] / 2
foreach m ia2 id2 t_en t_rdy t_rdyf g2
  let $m = -1
end
meas tran ia2 avg i(VVDDA) from=1218.75n to=1718.75n
meas tran id2 avg i(VVDD)  from=1218.75n to=1718.75n
meas tran t_en    when v(en)=$&vh rise=1
meas tran t_rdy   when v(ready)=$&vh rise=1
meas tran t_rdyf  when v(ready)=$&vh fall=1
meas tran g2      max v(xseq.gclk) from=1218.75n to=1718.75n
let i_after_run_ua = -(ia2 + id2) * 1e6
let ok = 1
if (ia2 eq -1) or (t_rdy lt 0) or (t_rdyf lt t_rdy) or (g2 gt vh) or (g2 lt -0.9)
  let ok = 0
  echo "pdown_run: no full run, or gclk toggled after it"
end
let t_ready_ns = (t_rdy - t_en) * 1e9
echo "i_after_run_ua = $&i_after_run_ua"
echo "t_ready_ns = $&t_ready_ns"
echo "seq_ok = $&ok"
.endc
