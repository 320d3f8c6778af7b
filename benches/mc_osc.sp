mc_osc: regulator, replica and core oscillating at the highest capacitance
* The regulator (devarc_reg) feeds the core at
* code 7 (every band capacitor in) with vtune at its maximum-capacitance end,
* 0.2 V through 10 kohm (the varactor's well is on vtune and its gates on the
* tank, so the lowest vtune gives the largest gate-to-well voltage and the most
* capacitance), and its 2 nH inductor. The run follows the wake-up: it starts at the
* regulated DC point of the wake-up state (fast_en high) with the core at
* rest; a kit buffer kicks it at 1 ns for 2 ns; run_lvl rises at 10 ns (SETTLE) and fast_en
* falls 62.5 ns later (RUN: SETTLE's two clk32 cycles; with 10 ns the filter still held the
* reference select's charge, +11 mV at slow 85 C); the figures come from the running state
* at the end, 67.5 ns after fast_en falls, when the regulator has settled from the step of
* the wake-up tail (-28 mV 5 ns after it, +2.1 mV from 65 ns on, slow 85 C).
* Prints, over the last 5 ns:
*   vcore_err_mv      mean of |vcore - vrep|
*   osc_pp_mv         peak-to-peak of v(tankp) - v(tankn)
*   pass_headroom_mv  the pass gate's height above the error amplifier's output
*                     floor: v(vg) - v(tail) - 4 kT/q, where v(tail) is the input
*                     pair's common source and 4 kT/q the saturation voltage of the
*                     output-side input device (weak inversion). Below zero the
*                     amplifier's output device leaves saturation and the loop
*                     gain collapses: the pass has run out of gate drive (DR-3).
*   vcore_v, vrr_v, vg_v, icore_ma (mean current into the core from vcore)
* The kit's hv varactor diode needs tlevc = 1 above about 60 C (see ldo_loop.sp).
.include $ROOT/ip/devarc_reg.sp
.param tstop=145n t0={tstop-5n}
.csparam tstop={tstop} t0={t0}

Vdda vdda_s 0 {vdda}
Rdda vdda_s vdda 0.1
Vdd vdd_s 0 {vdd}
Rdd vdd_s vdd 0.1
Ib ibias 0 20u
Rb ibias 0 10meg
Vre re_s 0 {vdd}
Rre re_s re_a 1k
Xbre reg_en re_a vdd 0 sg13g2_buf_1
Vfe fe_s 0 PWL(0 {vdd} 72.5n {vdd} 72.6n 0)
Rfe fe_s fe_a 1k
Xbfe fast_en fe_a vdd 0 sg13g2_buf_1
Vrl rl_s 0 PWL(0 0 10n 0 10.1n {vdd})
Rrl rl_s rl_a 1k
Xbrl run_lvl rl_a vdd 0 sg13g2_buf_1
XR vdda vdd 0 ibias reg_en fast_en run_lvl vcore_r ib_det ib_comp devarc_reg
* ammeter between the regulator and the core (0 V)
Vim vcore_r vcore 0
XPD ib_det ib_det vdd vdd sg13_lv_pmos w=1u l=1u
XPC ib_comp ib_comp vdd vdd sg13_lv_pmos w=1u l=1u

XC tp tn vcore vt c0 c1 c2 kick 0 devarc_core
XL tp tn devarc_ind
Rt vt vt_s 10k
Vt vt_s 0 0.2
Rc0 c0 vdd 1k
Rc1 c1 vdd 1k
Rc2 c2 vdd 1k
Vk k_s 0 PULSE(0 {vdd} 1n 100p 100p 2n 1)
Rk k_s k_a 1k
Xbk kick k_a vdd 0 sg13g2_buf_1

* measurement only: the headroom expression, into 1 ohm
Bhr hr 0 V={v(xr.xk.vg) - v(xr.xk.tail) - 4*8.617e-5*(temper+273.15)}
Rhr hr 0 1

.option method=trap reltol=1e-4
.control
set num_threads=1
altermod xc.xvar1:dsubw tlevc=1
altermod xc.xvar2:dsubw tlevc=1
save v(vcore) v(xr.xk.vrr) v(xr.xk.vg) v(xr.xk.tail) v(tp) v(tn) v(hr) i(vim)
* steps under 20 ps, set by the truncation error
tran 5p $&tstop 0 20p
let err = abs(v(vcore) - v(xr.xk.vrr))
let vd = v(tp) - v(tn)
meas tran err_avg avg err from=$&t0 to=$&tstop
meas tran vd_pp pp vd from=$&t0 to=$&tstop
meas tran hr_avg avg v(hr) from=$&t0 to=$&tstop
meas tran vcore_v avg v(vcore) from=$&t0 to=$&tstop
meas tran vrr_v avg v(xr.xk.vrr) from=$&t0 to=$&tstop
meas tran vg_v avg v(xr.xk.vg) from=$&t0 to=$&tstop
meas tran icore avg i(vim) from=$&t0 to=$&tstop
let icore_ma = icore*1000
echo "icore_ma = $&icore_ma"
let vcore_err_mv = err_avg*1000
let osc_pp_mv = vd_pp*1000
let pass_headroom_mv = hr_avg*1000
echo "vcore_err_mv = $&vcore_err_mv"
echo "osc_pp_mv = $&osc_pp_mv"
echo "pass_headroom_mv = $&pass_headroom_mv"
.endc
.end
