pdown: power-down current of the Devarc macro with its gate-level sequencer as kit-cell transistors, clock and bias source running
* The whole macro as transistors with the sequencer as its yosys netlist of kit cells
* (build/seq/devarc_seq_gl.sp, `make seq-gl`), on its own source at vdd. Run at fast
* (ff, 1.32/1.98 V, 85 C) for the powerdown_current row.
* Stimulus: clk32 32 MHz through 50 ohm with 100 ps edges throughout, except (iv);
* rst_n pulse at the start; en through 1 kohm; ibias 20 uA sink with 10 Mohm (running);
* code 4 and vtune vdd/2 from bench sources.
*   0-20 ns          rst_n low, en low
*   (i)   en low;    1500-2000 ns: i_total_ua, the row's figure (the last 500 ns, 16 clk32
*                    periods, of 2 us in power-down)
*   (iii) en 10 ns inside one clk32 high phase (2003.0 ns) and 10 ns across the rising
*         edge at 2156.25 ns (the synchroniser sees it: REG, STOP, OFF);
*         2468.75-2968.75 ns: i_after_pulse_ua
*   (iv)  clk32 stopped low after 2968.75 ns; 3000-3500 ns: i_noclk_ua
* The current after a full wake-up and shutdown (ii) is the bench pdown_run's.
* Every window holds whole clk32 periods, so the charge that clk32 pushes through the pin
* gate cancels. Currents are transient averages of vdda + vdd (never .op).
* Prints i_total_ua (macro and sequencer; i_analog_ua the macro alone, i_logic_ua the sequencer's
* own source), i_after_pulse_ua, i_noclk_ua, di_clk_ua (largest difference to
* i_noclk_ua; DR-5 wants < 0.05 uA), seq_ok (the pulse across an edge ran REG, ready
* never rose, gclk still in every window).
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

VCLK clk_s 0 pulse(0 {vdd} 0 100p 100p 15.525n {tck} 95)
RCLK clk_s clk32 50
VRST rst_s 0 pwl(0 0 20n 0 20.1n {vdd})
RRST rst_s rst_n 1k
VEN en_s 0 pwl(0 0 2003.0n 0 2003.1n {vdd} 2013.0n {vdd} 2013.1n 0
+ 2151.25n 0 2151.35n {vdd} 2161.25n {vdd} 2161.35n 0)
REN en_s en 1k

* the sequencer on its own source at vdd, so that its current reads apart from the macro's
VVDL vdd_l 0 {vdd}
XSEQ clk32 rst_n en ready_a s_reg_en s_fast_en s_run_lvl s_kick s_det_en s_out_en ready fault
+ vdd_l 0 devarc_seq_gl
CRDY ready 0 10f
CFLT fault 0 10f
XL tankp tankn devarc_ind
XDUT vdda vdd 0 ibias vtune code0 code1 code2 tankp tankn outp outn
+ s_reg_en s_fast_en s_run_lvl s_kick s_det_en s_out_en ready_a devarc
XLP1 dp1 outp vdd_div 0 sg13g2_inv_2
XLP2 dp2 outp vdd_div 0 sg13g2_inv_2
XLN1 dn1 outn vdd_div 0 sg13g2_inv_2
XLN2 dn2 outn vdd_div 0 sg13g2_inv_2

.option method=gear reltol=1e-4
.control
set num_threads=1
save v(vdd) i(VVDDA) i(VVDD) i(VVDL) v(en) v(ready) v(s_reg_en) v(xseq.gclk)
* kit model fix, see doc/failures.md (varactor substrate diode above 52 C)
altermod xdut.xc.xvar1:dsubw tlevc=1
altermod xdut.xc.xvar2:dsubw tlevc=1
* tmax 1 ns: the kit cells stop with 'timestep too small' at a clk32 edge after a quiet
* stretch with the default maximum step
tran 10p 3500n 0 1n
let vh = v(vdd)[0] / 2
foreach m ia1 id1 il1 ia3 id3 il3 ia4 id4 il4 g1 g3 g4 o3 o3r
  let $m = -1
end
meas tran ia1 avg i(VVDDA) from=1500n to=2000n
meas tran id1 avg i(VVDD)  from=1500n to=2000n
meas tran il1 avg i(VVDL)  from=1500n to=2000n
meas tran ia3 avg i(VVDDA) from=2468.75n to=2968.75n
meas tran id3 avg i(VVDD)  from=2468.75n to=2968.75n
meas tran il3 avg i(VVDL)  from=2468.75n to=2968.75n
meas tran ia4 avg i(VVDDA) from=3000n to=3500n
meas tran id4 avg i(VVDD)  from=3000n to=3500n
meas tran il4 avg i(VVDL)  from=3000n to=3500n
meas tran g1      max v(xseq.gclk) from=1500n to=2000n
meas tran g3      max v(xseq.gclk) from=2468.75n to=2968.75n
meas tran g4      max v(xseq.gclk) from=3000n to=3500n
meas tran o3      max v(s_reg_en) from=2000n to=3500n
meas tran o3r     max v(ready) from=2000n to=3500n
* the sources' currents are negative when they deliver
let i_total_ua = -(ia1 + id1 + il1) * 1e6
let i_analog_ua = -(ia1 + id1) * 1e6
let i_logic_ua = -il1 * 1e6
let i_after_pulse_ua = -(ia3 + id3 + il3) * 1e6
let i_noclk_ua = -(ia4 + id4 + il4) * 1e6
let ok = 1
if (ia1 eq -1) or (id1 eq -1) or (il1 eq -1) or (ia3 eq -1) or (id3 eq -1) or (il3 eq -1) or (ia4 eq -1) or (id4 eq -1) or (il4 eq -1)
  let ok = 0
  echo "pdown: a current window was not measured"
end
if (g1 gt vh) or (g3 gt vh) or (g4 gt vh) or (g1 lt -0.9)
  let ok = 0
  echo "pdown: gclk toggled in an idle window"
end
if (o3 lt vh) or (o3r gt vh) or (o3r lt -0.9)
  let ok = 0
  echo "pdown: the pulse across the edge did not run REG, or ready rose"
end
let d1 = abs(i_total_ua - i_noclk_ua)
let d3 = abs(i_after_pulse_ua - i_noclk_ua)
let di_clk_ua = (d1 gt d3)*d1 + (d1 le d3)*d3
echo "i_total_ua = $&i_total_ua"
echo "i_analog_ua = $&i_analog_ua"
echo "i_logic_ua = $&i_logic_ua"
echo "i_after_pulse_ua = $&i_after_pulse_ua"
echo "i_noclk_ua = $&i_noclk_ua"
echo "di_clk_ua = $&di_clk_ua"
echo "seq_ok = $&ok"
.endc
