startup: regulator, replica and buffers from a dead start
* Both rails ramp from 0 to full in 100 ns (from 10 ns) through 0.5 ohm; the SoC's
* 20 uA bias sink runs throughout (10 Mohm beside it). At t_en = 120 ns kit
* buffers (sg13g2_buf_1 on vdd, inputs from pulse sources through 1 kohm, 100 ps
* edges) raise reg_en, fast_en and buf_en together; fast_en stays high (the wake-up
* state). The regulator (devarc_reg) feeds the core (code 4, vtune 0.6 V through
* 10 kohm, kick held low: the core is the regulator's quiescent load, as in the
* REG phase) with its 2 nH inductor; a devarc_buffer on each tank node drives the
* divider's input stage (two sg13g2_inv_2 and 5 fF) with out_en low.
* Prints:
*   t_vcore_ns   from reg_en rising (vdd/2 at the devarc_reg pin) until vcore is
*                within 20 mV both of the start-up replica vrs (the amplifier's
*                reference in REG) at that time and of its final value, and stays there
*   t_vfil_ns    from reg_en rising until the running level's filter node is within
*                2 mV of the running replica's final value and stays: the reference that SETTLE
*                switches to must be ready by then (REG and CORE, 300 ns or more)
*   t_buffer_ns  from buf_en rising until each buffer's self-bias node xbN.g1 is
*                within 5 % of its final value and stays; the later of the two.
*                The core may start by itself once vcore is up (its kick device
*                makes it asymmetric), so g1 carries the tank signal: its mean
*                level is read through a measurement low-pass (below).
*   vcore_max_v  the highest vcore in the whole run (DR-1: it settles at vrs and
*                never runs towards vdda)
*   vrs_v, vrr_v, vcore_v  final values
* The kit's hv varactor diode needs tlevc = 1 above about 60 C (see ldo_loop.sp).
.include $ROOT/ip/devarc_reg.sp
.param ten=120n tstop=470n
.csparam vhalf={vdd/2}

Vdda vdda_s 0 PWL(0 0 10n 0 110n {vdda})
Rdda vdda_s vdda 0.5
Vdd vdd_s 0 PWL(0 0 10n 0 110n {vdd})
Rdd vdd_s vdd 0.5
Ib ibias 0 20u
Rb ibias 0 10meg

Ven en_s 0 PULSE(0 {vdd} {ten} 100p 100p 1 2)
Rre en_s re_a 1k
Xbre reg_en re_a vdd 0 sg13g2_buf_1
Rfe en_s fe_a 1k
Xbfe fast_en fe_a vdd 0 sg13g2_buf_1
Rbe en_s be_a 1k
Xbbe buf_en be_a vdd 0 sg13g2_buf_1
Voe oe_s 0 0
Roe oe_s oe_a 1k
Xboe out_en oe_a vdd 0 sg13g2_buf_1

XR vdda vdd 0 ibias reg_en fast_en 0 vcore ib_det ib_comp devarc_reg
XPD ib_det ib_det vdd vdd sg13_lv_pmos w=1u l=1u
XPC ib_comp ib_comp vdd vdd sg13_lv_pmos w=1u l=1u

XC tp tn vcore vt c0 c1 c2 kick 0 devarc_core
XL tp tn devarc_ind
Rt vt vt_s 10k
Vt vt_s 0 0.6
Rc0 c0 0 1k
Rc1 c1 0 1k
Rc2 c2 vdd 1k
Vk k_s 0 0
Rk k_s k_a 1k
Xbk kick k_a vdd 0 sg13g2_buf_1

Xb1 tp o1 buf_en out_en vdd 0 devarc_buffer
Xb2 tn o2 buf_en out_en vdd 0 devarc_buffer
Xl1a y1a o1 vdd 0 sg13g2_inv_2
Xl1b y1b o1 vdd 0 sg13g2_inv_2
Cw1 o1 0 5f
Xl2a y2a o2 vdd 0 sg13g2_inv_2
Xl2b y2b o2 vdd 0 sg13g2_inv_2
Cw2 o2 0 5f

* measurement only (no load on the circuit): each self-bias node through two 1 ns
* RC sections, which take the tank's 2.2-2.5 GHz out of it (about 1/200) and delay
* the settling reading by about 2 ns; read as the node's mean level
Bg1 m1a 0 V={v(xb1.g1)}
Rg1a m1a m1b 1k
Cg1a m1b 0 1p
Rg1b m1b m1c 1k
Cg1b m1c 0 1p
Bg2 m2a 0 V={v(xb2.g1)}
Rg2a m2a m2b 1k
Cg2a m2b 0 1p
Rg2b m2b m2c 1k
Cg2b m2c 0 1p

.option method=gear reltol=1e-4
.control
set num_threads=1
altermod xc.xvar1:dsubw tlevc=1
altermod xc.xvar2:dsubw tlevc=1
save v(vcore) v(xr.xk.vrs) v(xr.xk.vrr) v(xr.xk.xrf.vfil) v(xr.xk.vg) v(xr.xk.vref) v(reg_en) v(buf_en) v(m1c) v(m2c) v(vdda) v(tp) v(tn)
tran 20p 470n
meas tran t_re when v(reg_en)=vhalf rise=1
meas tran t_be when v(buf_en)=vhalf rise=1
meas tran vcore_max_v max v(vcore)
meas tran vcore_v find v(vcore) at=470n
meas tran vrs_v find v(xr.xk.vrs) at=470n
meas tran vrr_v find v(xr.xk.vrr) at=470n
meas tran g1a_end find v(m1c) at=470n
meas tran g1b_end find v(m2c) at=470n
let e1 = abs(v(vcore) - v(xr.xk.vrs))
let e2 = abs(v(vcore) - vrs_v)
let e3 = abs(v(xr.xk.xrf.vfil) - vrr_v)
let b1 = abs(v(m1c) - g1a_end)/g1a_end
let b2 = abs(v(m2c) - g1b_end)/g1b_end
meas tran te1 when e1=0.02 cross=last
meas tran te2 when e2=0.02 cross=last
let tf3 = -1
meas tran tf3 when e3=0.002 cross=last
meas tran tb1 when b1=0.05 cross=last
meas tran tb2 when b2=0.05 cross=last
let t_vcore_ns = (max(te1,te2) - t_re)*1e9
let t_buffer_ns = (max(tb1,tb2) - t_be)*1e9
echo "t_vcore_ns = $&t_vcore_ns"
echo "t_buffer_ns = $&t_buffer_ns"
if tf3 gt 0
  let t_vfil_ns = (tf3 - t_re)*1e9
  echo "t_vfil_ns = $&t_vfil_ns"
else
  meas tran e3_end find e3 at=470n
  echo "startup: the running level's filter node never crossed 2 mV from the running replica's final value"
  let vfil_err_end_mv = e3_end*1000
  echo "vfil_err_end_mv = $&vfil_err_end_mv"
end
echo "vcore_max_v = $&vcore_max_v"
echo "vrs_v = $&vrs_v"
echo "vrr_v = $&vrr_v"
echo "vcore_v = $&vcore_v"
.endc
.end
