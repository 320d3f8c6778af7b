top: the Devarc macro woken by its sequencer (Icarus in d_cosim) at code 4, mid vtune, buffers loaded by the divider input
* The whole macro as transistors from power-down; the sequencer (rtl/devarc_seq.sv) runs
* in Icarus through d_cosim (benches/seq_cosim.inc, built by `make seq-vvp`), each of its
* outputs through a kit buffer, then through the macro's own kit drivers.
* Stimulus: clk32 32 MHz through 50 ohm with 100 ps edges; rst_n released at 3 ns; en
* rises at 20 ns through 1 kohm; code 4 and vtune vdd/2 (10 kohm) from bench sources;
* ibias 20 uA sink with 10 Mohm. Outputs each load two sg13g2_inv_2 inputs (the divider)
* on their own supply.
* Prints:
*   t_on_ns          en (vdd/2) to out_en at the buffers (vdd/2): enable to ungated output
*   amp_err_pct      |A(ungating) - A(final)| / A(final): A is tankp - tankn peak-to-peak
*                    over 2 ns after ungating, against the last 10 ns
*   f_out_ghz        frequency at outp, 20 rising edges in the last 10 ns (of 640 ns)
*   out_swing_pct    the smaller of outp's and outn's peak-to-peak in the last 10 ns, % of vdd
*   p_total_mw       vdda and vdd power of the macro averaged over the last 20 ns (RUN);
*                    the sequencer runs in Icarus and draws nothing here: its running power
*                    as kit-cell transistors is pdown_run's, added by a goal
*   i_vdda_osc_ma    vdda current in RUN: the oscillating core plus about 0.1 mA of bias,
*                    replica and amplifier (DR-3)
*   t_start_ns       the kick (vdd/2 at the core) to the start of the first 1 ns window
*                    from which on tankp - tankn oscillates (two rising zero crossings
*                    a window) at 90 % of its final peak-to-peak or more (DR-7)
*   t_ready_ns       en to ready
* Writes top_wave.txt in its run folder (en, vcore, tankp - tankn, ready, out_en against time)
* for the datasheet's wake-up plot (tools/datasheet.py).
.include $ROOT/ip/wire_loads.sp
.include $ROOT/ip/devarc_reg.sp
.include $ROOT/ip/devarc.sp
.include $ROOT/benches/seq_cosim.inc
.param code=4 vt={vdd/2}
.param b0={code-2*floor(code/2)} b1={floor(code/2)-2*floor(code/4)} b2={floor(code/4)}

VVDDA vdda 0 {vdda}
VVDD vdd 0 {vdd}
VVDL vdd_l 0 {vdd}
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

VCLK clk_s 0 pulse(0 {vdd} 0 100p 100p 15.525n 31.25n)
RCLK clk_s clk32 50
VRST rst_s 0 pwl(0 0 3n 0 3.1n {vdd})
RRST rst_s rst_n 1k
VEN en_s 0 pwl(0 0 20n 0 20.1n {vdd})
REN en_s en 1k

XSEQ clk32 rst_n en ready_a s_reg_en s_fast_en s_run_lvl s_kick s_det_en s_out_en ready fault
+ vdd_l 0 devarc_seq_ds
XL tankp tankn devarc_ind
XDUT vdda vdd 0 ibias vtune code0 code1 code2 tankp tankn outp outn
+ s_reg_en s_fast_en s_run_lvl s_kick s_det_en s_out_en ready_a devarc
XLP1 dp1 outp vdd_div 0 sg13g2_inv_2
XLP2 dp2 outp vdd_div 0 sg13g2_inv_2
XLN1 dn1 outn vdd_div 0 sg13g2_inv_2
XLN2 dn2 outn vdd_div 0 sg13g2_inv_2

.option method=trap reltol=1e-4
.save v(vdd) v(vdda) v(tankp) v(tankn) v(outp) v(outn) v(en) v(ready) v(xdut.out_en) v(xdut.kick) v(xdut.vcore)
+ i(VVDDA) i(VVDD)
.control
set num_threads=1
* kit model fix, see doc/failures.md (varactor substrate diode above 52 C)
altermod xdut.xc.xvar1:dsubw tlevc=1
altermod xdut.xc.xvar2:dsubw tlevc=1
* steps under 20 ps, set by the truncation error: the core rests for the first 350 ns,
* where a fixed 5 ps step cost most of the run; oscillating, the steps fall to a few ps
* (f within 0.1 % of a fixed 5 ps step, swing bench at typical)
tran 5p 640n 0 20p
let vdd = v(vdd)[0]
let vdda = v(vdda)[0]
let vh = vdd/2
let vd = v(tankp)-v(tankn)
let tend = 640e-9
set wr_singlescale
set wr_vecnames
wrdata top_wave.txt v(en) v(xdut.vcore) vd v(ready) v(xdut.out_en)
meas tran t_en when v(en)=$&vh rise=1
meas tran t_oe when v(xdut.out_en)=$&vh rise=1
meas tran t_rdy when v(ready)=$&vh rise=1
meas tran t_k when v(xdut.kick)=$&vh rise=1
let tu1 = t_oe
let tu2 = t_oe + 2n
let tf1 = tend - 10n
let tf2 = tend - 20n
meas tran a_u pp vd from=$&tu1 to=$&tu2
meas tran a_f pp vd from=$&tf1 to=$&tend
meas tran po pp v(outp) from=$&tf1 to=$&tend
meas tran pn pp v(outn) from=$&tf1 to=$&tend
meas tran ta when v(outp)=$&vh rise=1 from=$&tf1
meas tran tb when v(outp)=$&vh rise=21 from=$&tf1
meas tran ia avg i(VVDDA) from=$&tf2 to=$&tend
meas tran id avg i(VVDD) from=$&tf2 to=$&tend
* start: the first 1 ns window after the kick from which on every window holds two
* rising zero crossings of tankp - tankn (it oscillates, rather than being pulled by the
* kick) and a peak-to-peak of 90 % of the final one or more (40 windows)
let a90 = 0.9*a_f
let t_sw = -1
let k = 0
while k lt 40
  let w1 = t_k + k*1e-9
  let w2 = w1 + 1e-9
  let tz = -1
  meas tran tz when vd=0 rise=2 from=$&w1 to=$&w2
  meas tran wpp pp vd from=$&w1 to=$&w2
  if (wpp lt a90) or (tz lt 0)
    let t_sw = -1
  else
    if t_sw lt 0
      let t_sw = w1
    end
  end
  let k = k + 1
end
let t_on_ns = (t_oe - t_en)*1e9
let amp_err_pct = abs(a_u - a_f)/a_f*100
let f_out_ghz = 20/(tb-ta)/1e9
let out_swing_pct = ((po  lt  pn)*po + (po  ge  pn)*pn)/vdd*100
let p_total_mw = -(ia*vdda + id*vdd)*1000
let i_vdda_osc_ma = -ia*1000
let t_start_ns = (t_sw - t_k)*1e9
let t_ready_ns = (t_rdy - t_en)*1e9
echo "t_on_ns = $&t_on_ns"
echo "amp_err_pct = $&amp_err_pct"
echo "f_out_ghz = $&f_out_ghz"
echo "out_swing_pct = $&out_swing_pct"
echo "p_total_mw = $&p_total_mw"
echo "i_vdda_osc_ma = $&i_vdda_osc_ma"
echo "t_start_ns = $&t_start_ns"
echo "t_ready_ns = $&t_ready_ns"
.endc
