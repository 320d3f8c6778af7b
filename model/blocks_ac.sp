blocks_ac: differential admittance of the tank's devices at rest (extracted core, buffers, detector, wires)
* The core as extracted (signoff.inc: the corner's models and the cells) with the tank's other
* loads in the macro (below), at the quiescent point:
* tankp and tankn tied at DC by 1 H (open at 2.4 GHz: 1/(omega L) = 66 pS), vcore from a replica
* stack fed i_run = 6.5 uA through a unity follower and 0.1 ohm (as model/osc_point.sp), plus dvc;
* with lvs = 1 vcore is the start-up level vstart instead. Code bits at 0 or vdd through 1 kohm,
* vtune through 10 kohm (the well clamps below vss: each point uses the well's own voltage).
* A differential test current at 2.4 GHz gives Y = -I/(v(tankp) - v(tankn)): C = Im(Y)/omega,
* G = Re(Y) (the losses of the core and the loads less the pairs' negative conductance).
* Each point echoes one line "pt KIND CODE VWELL VMID VCORE C_F G_S" into the log:
*   code    the eight codes at vtune = vdd/2, running level (printed; the fit takes codes 0 and 1)
*   cv      code 0, vtune from -0.8 V to vdd + 0.8 V in 40 mV steps (the varactor's C-V)
*   dv      code 0, vtune = vdd/2, vcore 10 mV below and above the running level (dC/dvcore)
*   start   code 4, vtune = vdd/2, the start-up level (the negative conductance there)
* point.inc (written by benches/model.sh) gives vstart, the start-up level from model/ref_op.sp.
.include signoff.inc
.include point.inc
.param code=0 vt=0.6 dvc=0 lvs=0 i_run=6.5u
.param b0={code-2*floor(code/2)} b1={floor(code/2)-2*floor(code/4)} b2={floor(code/4)}
.csparam vddc={vdd}

XDUT tankp tankn vcore vtune code0 code1 code2 kick 0 devarc_core
LDC tankp tankn 1
ITEST tankp tankn dc 0 ac 1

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

* running level: replica stack (as the running stack of devarc_replica) and its follower
IRUN 0 vr {i_run}
XRP m m vr vr sg13_lv_pmos w=4u l=0.13u ng=2
XRN m m 0 0 sg13_lv_nmos w=4u l=0.13u ng=2
BVC vcs 0 V = {lvs} * {vstart} + (1 - {lvs}) * (v(vr) + {dvc})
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
VKI kick 0 0

.control
set num_threads=1
let w = 2*pi*2.4e9
* the points: kind (0 code, 1 cv, 2 dv, 3 start), code, vtune, dvc, lvs
let npt = 8 + floor((vddc + 1.6)/0.04 + 1e-6) + 1 + 3
let p_kind = vector(npt)*0
let p_code = vector(npt)*0
let p_vt = vector(npt)*0 + vddc/2
let p_dvc = vector(npt)*0
let p_lvs = vector(npt)*0
let j = 0
while j < 8
  let p_code[j] = j
  let j = j + 1
end
while j < npt - 3
  let p_kind[j] = 1
  let p_vt[j] = -0.8 + 0.04*(j - 8)
  let j = j + 1
end
let p_kind[npt-3] = 2
let p_dvc[npt-3] = -0.01
let p_kind[npt-2] = 2
let p_dvc[npt-2] = 0.01
let p_kind[npt-1] = 3
let p_code[npt-1] = 4
let p_lvs[npt-1] = 1
let j = 0
while j < npt
  setplot const
  let a_code = p_code[j]
  let a_vt = p_vt[j]
  let a_dvc = p_dvc[j]
  let a_lvs = p_lvs[j]
  let a_kind = p_kind[j]
  set kind = code
  if a_kind = 1
    set kind = cv
  end
  if a_kind = 2
    set kind = dv
  end
  if a_kind = 3
    set kind = start
  end
  alterparam code = $&a_code
  alterparam vt = $&a_vt
  alterparam dvc = $&a_dvc
  alterparam lvs = $&a_lvs
  reset
* kit model fix, see doc/failures.md (varactor substrate diode above 52 C)
  altermod xdut.xvar1:dsubw tlevc=1
  altermod xdut.xvar2:dsubw tlevc=1
  op
  let vw = v(vtune)
  let vm = (v(tankp) + v(tankn))/2
  let vc = v(vcore)
  set s_op = "$&vw $&vm $&vc"
  ac lin 1 2.4g 2.4g
  let y = -1/(v(tankp) - v(tankn))
  let cf = imag(y)/const.w
  let gs = real(y)
  echo "pt $kind $&const.a_code $s_op $&cf $&gs"
  setplot const
  let j = j + 1
  destroy all
end
.endc
.end
