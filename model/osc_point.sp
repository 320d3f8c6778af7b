osc_point: the extracted devarc_core and the tank's other loads oscillating with the 2 nH inductor model
* At one code and vtune. As benches/core_osc.sp, with the buffers, detector and wires of the
* macro on the tank (below): vcore from a replica stack fed i_run = 6.5 uA (the running level)
* through a unity follower and 0.1 ohm with 40 pF; code bits at 0 or vdd through 1 kohm, vtune
* through 10 kohm; the kick pulls tankp down through the core's own kick device, its gate
* driven from 1 ns for 2 ns with 100 ps edges. point.inc (benches/model.sh) gives code, vt,
* dvc (an offset of vcore from the replica's level) and rpar (a resistor across the tank: a
* lower Rp for the swing's law; 1e12 ohm leaves the tank as it is).
* From tmeas (point.inc; 20 ns, well after the start about 2 ns after the kick): the frequency
* from 16 zero crossings of tankp - tankn (8 periods), the differential peak amplitude, the mean
* vcore and the tanks' mean level over that window, and the amplitude over the 4 ns before it.
* Prints f_hz, amp_v, amp_prev_v, vcore_v, vmid_v.
.include signoff.inc
.include point.inc
.param i_run=6.5u
.param b0={code-2*floor(code/2)} b1={floor(code/2)-2*floor(code/4)} b2={floor(code/4)}

XDUT tankp tankn vcore vtune code0 code1 code2 kick 0 devarc_core
XL tankp tankn devarc_ind
RPAR tankp tankn {rpar}

* the tank's other loads in the macro (ip/devarc.sp): both buffers enabled and ungated and the
* peak detector on, all on vdd, the detector's bias a 5 uA sink (as devarc_bias gives it); the
* estimated wires outside the core (ip/wire_loads.sp). The divider's input stage on outp/outn is
* left out: each buffer's second inverter stands between it and the tank.
VDD vdd 0 {vdd}
XBP tankp outp vdd vdd vdd 0 devarc_buffer
XBN tankn outn vdd vdd vdd 0 devarc_buffer
XPD tankp tankn vpk vrf vdd ibd vdd 0 devarc_peakdet
IBD ibd 0 5u
XW tankp tankn vcore vtune code0 code1 code2 kick vdd vdd vdd vdd vdd outp outn vpk vrf 0 0
+ devarc_wires

IRUN 0 vr {i_run}
XRP m m vr vr sg13_lv_pmos w=4u l=0.13u ng=2
XRN m m 0 0 sg13_lv_nmos w=4u l=0.13u ng=2
EVC vcs vof vr 0 1
VOF vof 0 {dvc}
* 0.1 ohm: the oscillating core's 4-5 mA leave vcore within 0.5 mV of the replica's level
RVC vcs vcore 0.1
CVC vcore 0 40p

VVT vts 0 {vt}
RVT vts vtune 10k
VC0 c0s 0 {b0*vdd}
RC0 c0s code0 1k
VC1 c1s 0 {b1*vdd}
RC1 c1s code1 1k
VC2 c2s 0 {b2*vdd}
RC2 c2s code2 1k
VKI kick 0 pulse(0 {vdd} 1n 100p 100p 2n 1)

.csparam tmeas={tmeas}
.option method=gear
.save v(tankp) v(tankn) v(vcore)
.control
set num_threads=1
* kit model fix, see doc/failures.md (varactor substrate diode above 52 C)
altermod xdut.xvar1:dsubw tlevc=1
altermod xdut.xvar2:dsubw tlevc=1
let t_a = tmeas - 4e-9
let t_b = tmeas + 4e-9
tran 5p $&t_b
let vd = v(tankp) - v(tankn)
let vmid = (v(tankp) + v(tankn))/2
meas tran t0 when vd=0 rise=1 td=$&tmeas
meas tran t16 when vd=0 rise=9 td=$&tmeas
let f_hz = 8/(t16 - t0)
meas tran vdmax max vd from=$&t0 to=$&t16
meas tran vdmin min vd from=$&t0 to=$&t16
let amp_v = (vdmax - vdmin)/2
* the 4 ns before the window: the swing must have settled there already
meas tran vamax max vd from=$&t_a to=$&tmeas
meas tran vamin min vd from=$&t_a to=$&tmeas
let amp_prev_v = (vamax - vamin)/2
meas tran vcore_v avg v(vcore) from=$&t0 to=$&t16
meas tran vmid_v avg vmid from=$&t0 to=$&t16
echo "f_hz = $&f_hz"
echo "amp_v = $&amp_v"
echo "amp_prev_v = $&amp_prev_v"
echo "vcore_v = $&vcore_v"
echo "vmid_v = $&vmid_v"
.endc
.end
