devarc_peakdet and devarc_comp: ready flag from a tank-like differential sine
* Stimulus: a 2.44 GHz differential sine around the tank's mid level vcore/2 (0.45 V at
* typical, 0.6 V at slow where vcore is up to 1.2 V, 0.375 V at fast; chosen from the
* corner's vdd), each side through 10 ohm; its amplitude a side follows the envelope env:
*     0 to 100 ns      no signal (det_en rises at 5 ns)            -> ready_false
*     100 ns           step to 0.25 V, the smallest final amplitude -> t_detect_ns
*     160 ns           step back to 0 (ready_a must fall)
*     200 to 500 ns    ramp 0 to 0.3 V, 1 mV/ns                    -> thr_mv
*     500 to 560 ns    0.6 V (peaks at vcm + 0.6 V: 1.2 V at slow)  -> ready_big
* det_en comes from a kit sg13g2_buf_1 on its own supply, driven through 1 kohm with 100 ps
* edges. Each block's ib is a 5 uA sink from its port to vss beside 10 Mohm, zero before
* det_en rises (the regulator's bias is off in power-down). ready_a loads the first flop
* of the synchroniser (sg13g2_dfrbpq_1, clocked at 32 MHz) on its own supply.
* Prints: ready_false   1 if ready_a is ever above vdd/2 before the signal (0-100 ns)
*         t_detect_ns   from the amplitude's step (its end) to ready_a rising through vdd/2
*         t_clear_ns    from the step back to 0 to ready_a falling through vdd/2
*         thr_mv        amplitude a side at which ready_a rises during the ramp
*         ready_big     1 if ready_a is high at the end of the 0.6 V segment
*         i_det_ua      vdd current of detector and comparator, 0.25 V signal, 120-160 ns
*         p_det_mw      the same as power from vdd
*         i_det_off_na  vdd current of both with det_en low and ib zero, 1-4 ns
*         c_det_in_ff   detector's input capacitance on one tank node at 2.44 GHz, small
*                       signal at its biased point (.ac after the transient)
.param vcm={vdd < 1.1 ? 0.6 : (vdd > 1.3 ? 0.375 : 0.45)}
.param fsig=2.44g
.param afin=0.25
* 1 only for the .ac: det_en high and ib flowing at the operating point
.param acop=0

Vdd vdd 0 {vdd}
Vdrv vdd_drv 0 {vdd}
Vlog vdd_log 0 {vdd}

* envelope (a stimulus, not part of the circuit) and the tank-like sine through 10 ohm
Venv env 0 PWL(0 0 100n 0 100.1n {afin} 160n {afin} 160.1n 0 200n 0 500n 0.3 500.1n 0.6 560n 0.6)
Bsp sp 0 V={vcm + v(env)*sin(2*pi*fsig*time)}
Bsn sn 0 V={vcm - v(env)*sin(2*pi*fsig*time)}
Vac sp sp2 DC 0 AC 1
Rsp sp2 tankp 10
Rsn sn tankn 10

* det_en: pulse through 1 kohm, 100 ps edges, into a kit buffer
Ven en0 0 DC {acop*vdd} PULSE(0 {vdd} 5n 100p 100p 1 2)
Ren en0 en1 1k
Xen det_en en1 vdd_drv 0 sg13g2_buf_1

* bias currents from the regulator, on from det_en
Ibd ibd 0 DC {acop*5u} PWL(0 0 5n 0 5.1n 5u)
Rbd ibd 0 10meg
Ibc ibc 0 DC {acop*5u} PWL(0 0 5n 0 5.1n 5u)
Rbc ibc 0 10meg

Xpd tankp tankn vpk vrf det_en ibd vdd 0 devarc_peakdet
Xcp vpk vrf ready_a det_en ibc vdd 0 devarc_comp

* synchroniser's first flop, 32 MHz clock through 1 kohm into a kit buffer
Vck ck0 0 PULSE(0 {vdd} 10n 100p 100p 15.525n 31.25n)
Rck ck0 ck1 1k
Xck clk ck1 vdd_log 0 sg13g2_buf_1
Xff q1 clk ready_a rstn vdd_log 0 sg13g2_dfrbpq_1
Vrst rstn 0 {vdd}

.option method=gear reltol=1e-4
.save v(ready_a) v(vpk) v(vrf) v(env) i(Vdd) v(sp2) v(tankp)
.csparam vddc={vdd}
.control
set num_threads=1
tran 4p 560n 0 4p
let half = vddc/2
meas tran rmax0 max v(ready_a) from=0 to=100n
let ready_false = rmax0 gt half
meas tran trise when v(ready_a)=$&half rise=1 td=100n
let t_detect_ns = (trise - 100.1e-9)*1e9
meas tran tfall when v(ready_a)=$&half fall=1 td=160n
let t_clear_ns = (tfall - 160.1e-9)*1e9
meas tran tthr when v(ready_a)=$&half rise=1 td=200n
meas tran athr find v(env) at=$&tthr
let thr_mv = athr*1000
meas tran rend find v(ready_a) at=559n
let ready_big = rend gt half
meas tran irun avg i(Vdd) from=120n to=160n
let i_det_ua = -irun*1e6
meas tran ioff avg i(Vdd) from=1n to=4n
let i_det_off_na = -ioff*1e9
meas tran vrf0 find v(vrf) at=99n
meas tran vpk0 find v(vpk) at=99n
let p_det_mw = i_det_ua*vddc*1e-3
set keep1 = "$&ready_false"
set keep2 = "$&t_detect_ns"
set keep3 = "$&t_clear_ns"
set keep4 = "$&thr_mv"
set keep5 = "$&ready_big"
set keep6 = "$&i_det_ua"
set keep7 = "$&i_det_off_na"
set keep8 = "$&p_det_mw"
* input capacitance of the detector on one tank node, small signal about its biased point
alterparam acop=1
reset
ac lin 1 2.44g 2.44g
let yin = (v(sp2)-v(tankp))/10/v(tankp)
let c_det_in_ff = imag(yin)/(2*pi*2.44e9)*1e15
let ready_false = $keep1
let t_detect_ns = $keep2
let t_clear_ns = $keep3
let thr_mv = $keep4
let ready_big = $keep5
let i_det_ua = $keep6
let i_det_off_na = $keep7
let p_det_mw = $keep8
echo "ready_false = $&ready_false"
echo "t_detect_ns = $&t_detect_ns"
echo "t_clear_ns = $&t_clear_ns"
echo "thr_mv = $&thr_mv"
echo "ready_big = $&ready_big"
echo "i_det_ua = $&i_det_ua"
echo "i_det_off_na = $&i_det_off_na"
echo "p_det_mw = $&p_det_mw"
echo "c_det_in_ff = $&c_det_in_ff"
.endc
.end
