ldo_loop: regulator loop gain with the core as its load, quiescent (.ac) and oscillating (transient)
* The regulator (devarc_reg_k: devarc_reg with its sense input brought out) feeds
* the core (code 4, vtune 0.6 V through 10 kohm) and the 2 nH tank inductor.
* The loop is broken at the amplifier's sense input (vsns), between vcore and the
* input gate: there the driving side (vcore: pass, Cdec and core, tens of ohms) is
* far lower in impedance than the driven side (an hv gate, about 0.1 pF), so both a
* large-L/large-C break and a series voltage injection read the loop gain truly.
* T = -v(vcore)/v(vsns).
* (a) .ac: Lbrk (1 H) closes the loop at DC, so the operating point is the regulated
*     one with the core quiescent; Cbrk (1 F) feeds the ac test signal to vsns.
* (b) transient: Lbrk shorted, Cbrk removed; three tones in series between vcore and
*     vsns (Middlebrook voltage injection) while the core oscillates after a kick
*     at 1 ns; T at each tone from the Fourier components of v(vcore) and v(vsns)
*     over a window of whole periods; |T| = 1 and its phase interpolated in log f.
*     Check of this reading (run once at typical, not part of this deck): with the
*     core replaced by a linear load (71.4 ohm, 12.23 mA and 1 pF: 1.9 mA and 14 mS
*     at 1.009 V) the tones gave |T| within 2 % and its phase within 1.1 deg of the
*     .ac values at 5, 10 and 15 MHz. kickon = 0 leaves the kick out (the core then
*     still starts by itself within the run: its kick device makes it asymmetric).
* The regulator's states and levels are measured in turn, as the sequencer visits them:
*   run     fast_en low, running level (RUN)
*   wake    fast_en high, start-up level (REG, CORE: the amplifier's wake-up tail is on, and
*           the kick comes in this state)
*   settle  fast_en high, running level (SETTLE)
*   fault   fast_en low, start-up level (FAULT), .ac only: the core is at rest there
* For .ac each state is held from DC. For the transient each run starts in the wake state,
* kicked at 1 ns, and steps as the sequencer does: run_lvl at 20 ns (settle, run), fast_en
* falls at 40 ns (run); the tones' window starts 120 ns after the last step: the level
* step and the kick's load step ring on vcore for tens of ns (about 12 mV), which a window
* begun 40 ns after them reads as loop gain (at slow 85 C, 1.08/1.62 V the settle state's
* tone phases then came out non-monotonic, -143/-138/-116 deg, 38.8 deg; from 160 ns
* and from 260 ns they read 52.9 and 53.8 deg).
* Prints pm_ac_<state>_deg, ugf_ac_<state>_mhz, pm_osc_<state>_deg, ugf_osc_<state>_mhz,
* and pm_deg, the worst of all the margins, with ugf_mhz, its crossing.
* The kit's hv varactor diode (dsubw, vj = 0.1 V) has a junction potential that
* turns negative above about 60 C with tlevc = 0; the deck selects tlevc = 1 for
* it (bench-level model option, recorded), as the core's benches do.
.include $ROOT/ip/devarc_reg.sp
.param fast=0 lvl=1 fast0=1 lvl0=0
.param ainj=4m kickon=1
* tones: 5, 10, 15 MHz (running state; window 110-310 ns, whole periods of each);
* three times higher in the wake-up states (fast_en high), whose crossing is higher
* (window 160-226.7 ns, whole periods of each, after the level step has settled)
.param f1={5meg*(1+2*fast)} f2={10meg*(1+2*fast)} f3={15meg*(1+2*fast)}
.csparam f1={f1} f2={f2} f3={f3}

Vdda vdda_s 0 {vdda}
Rdda vdda_s vdda 0.1
Vdd vdd_s 0 {vdd}
Rdd vdd_s vdd 0.1
* the SoC's bias sink: 20 uA with 10 Mohm
Ib ibias 0 20u
Rb ibias 0 10meg
* enables from kit buffers on vdd, inputs through 1 kohm (static here)
Vre re_s 0 {vdd}
Rre re_s re_a 1k
Xbre reg_en re_a vdd 0 sg13g2_buf_1
Vfe fe_s 0 pwl(0 {fast0*vdd} 40n {fast0*vdd} 40.1n {fast*vdd})
Rfe fe_s fe_a 1k
Xbfe fast_en fe_a vdd 0 sg13g2_buf_1
Vrl rl_s 0 pwl(0 {lvl0*vdd} 20n {lvl0*vdd} 20.1n {lvl*vdd})
Rrl rl_s rl_a 1k
Xbrl run_lvl rl_a vdd 0 sg13g2_buf_1
XR vdda vdd 0 ibias reg_en fast_en run_lvl vcore ib_det ib_comp vsns devarc_reg_k
* detector and comparator bias inputs: diode PMOS from vdd
XPD ib_det ib_det vdd vdd sg13_lv_pmos w=1u l=1u
XPC ib_comp ib_comp vdd vdd sg13_lv_pmos w=1u l=1u

* core at code 4 (code2 high), vtune 0.6 V through 10 kohm, tank inductor
XC tp tn vcore vt c0 c1 c2 kick 0 devarc_core
XL tp tn devarc_ind
Rt vt vt_s 10k
Vt vt_s 0 0.6
Rc0 c0 0 1k
Rc1 c1 0 1k
Rc2 c2 vdd 1k
* kick from a kit buffer: input pulse through 1 kohm, 100 ps edges, 2 ns at 1 ns
Vk k_s 0 PULSE(0 {kickon*vdd} 1n 100p 100p 2n 1)
Rk k_s k_a 1k
Xbk kick k_a vdd 0 sg13g2_buf_1

* loop break
Btone vcore n1 V={ainj*(sin(2*pi*f1*time)+sin(2*pi*f2*time)+sin(2*pi*f3*time))}
Lbrk n1 vsns 1
Cbrk vsns vinj 1
Vinj vinj 0 dc 0 ac 1

* Fourier products for the transient (measurement only: outputs into 1 ohm)
Bx1c x1c 0 V={v(vsns)*cos(2*pi*f1*time)}
Bx1s x1s 0 V={v(vsns)*sin(2*pi*f1*time)}
By1c y1c 0 V={v(vcore)*cos(2*pi*f1*time)}
By1s y1s 0 V={v(vcore)*sin(2*pi*f1*time)}
Bx2c x2c 0 V={v(vsns)*cos(2*pi*f2*time)}
Bx2s x2s 0 V={v(vsns)*sin(2*pi*f2*time)}
By2c y2c 0 V={v(vcore)*cos(2*pi*f2*time)}
By2s y2s 0 V={v(vcore)*sin(2*pi*f2*time)}
Bx3c x3c 0 V={v(vsns)*cos(2*pi*f3*time)}
Bx3s x3s 0 V={v(vsns)*sin(2*pi*f3*time)}
By3c y3c 0 V={v(vcore)*cos(2*pi*f3*time)}
By3s y3s 0 V={v(vcore)*sin(2*pi*f3*time)}

.option method=gear reltol=1e-4
.control
set num_threads=1
set pmw = 1000
set nobracket = 0
foreach st 0 1 2 3
if $st = 0
  set sfx = "_run"
  set fv = 0
  set lv = 1
  set tw0 = 110n
  set tw1 = 310n
end
if $st = 1
  set sfx = "_wake"
  set fv = 1
  set lv = 0
  set tw0 = 160n
  set tw1 = 226.6667n
end
if $st = 2
  set sfx = "_settle"
  set fv = 1
  set lv = 1
  set tw0 = 160n
  set tw1 = 226.6667n
end
if $st = 3
  set sfx = "_fault"
  set fv = 0
  set lv = 0
end
* .ac: the state held from DC
alterparam fast = $fv
alterparam lvl = $lv
alterparam fast0 = $fv
alterparam lvl0 = $lv
reset
altermod xc.xvar1:dsubw tlevc=1
altermod xc.xvar2:dsubw tlevc=1
* ---- (a) quiescent core, .ac through the L/C break (the kick stays low: no transient)
op
let vcore_q = v(vcore)
let vref_q = v(xr.vref)
echo "vcore_q{$sfx}_v = $&vcore_q"
echo "vref_q{$sfx}_v = $&vref_q"
ac dec 40 10k 1g
let tl = -v(vcore)/v(vsns)
let mag = db(tl)
let ph = 180/pi*cphase(tl)
meas ac ugf_ac when mag=0 fall=1
meas ac ph_ac find ph at=ugf_ac
let pm_ac = 180 + ph_ac
let ugf_ac_m = ugf_ac/1e6
echo "pm_ac{$sfx}_deg = $&pm_ac"
echo "ugf_ac{$sfx}_mhz = $&ugf_ac_m"
if pm_ac < $pmw
  set pmw = "$&pm_ac"
  set ugfw = "$&ugf_ac_m"
end
if $st = 3
  destroy all
  continue
end
* ---- (b) oscillating core, transient with series injection, from the wake state
alterparam fast0 = 1
alterparam lvl0 = 0
reset
altermod xc.xvar1:dsubw tlevc=1
altermod xc.xvar2:dsubw tlevc=1
alter lbrk = 1e-15
alter cbrk = 1e-18
save v(vcore) v(vsns) v(tp) v(tn) v(x1c) v(x1s) v(y1c) v(y1s) v(x2c) v(x2s) v(y2c) v(y2s) v(x3c) v(x3s) v(y3c) v(y3s)
tran 4p $tw1 0 8p
meas tran ax1c integ v(x1c) from=$tw0 to=$tw1
meas tran ax1s integ v(x1s) from=$tw0 to=$tw1
meas tran ay1c integ v(y1c) from=$tw0 to=$tw1
meas tran ay1s integ v(y1s) from=$tw0 to=$tw1
meas tran ax2c integ v(x2c) from=$tw0 to=$tw1
meas tran ax2s integ v(x2s) from=$tw0 to=$tw1
meas tran ay2c integ v(y2c) from=$tw0 to=$tw1
meas tran ay2s integ v(y2s) from=$tw0 to=$tw1
meas tran ax3c integ v(x3c) from=$tw0 to=$tw1
meas tran ax3s integ v(x3s) from=$tw0 to=$tw1
meas tran ay3c integ v(y3c) from=$tw0 to=$tw1
meas tran ay3s integ v(y3s) from=$tw0 to=$tw1
meas tran osc_pp pp v(tp) from=$tw0 to=$tw1
meas tran vcore_osc avg v(vcore) from=$tw0 to=$tw1
* T = -Y/X; a phasor is (cos part) - j (sin part)
let tc1 = -(ay1c - j(ay1s))/(ax1c - j(ax1s))
let tc2 = -(ay2c - j(ay2s))/(ax2c - j(ax2s))
let tc3 = -(ay3c - j(ay3s))/(ax3c - j(ax3s))
let m1 = mag(tc1)
let m2 = mag(tc2)
let m3 = mag(tc3)
let p1 = 180/pi*ph(tc1)
let p2 = 180/pi*ph(tc2)
let p3 = 180/pi*ph(tc3)
* unwrap: each tone's phase within 180 deg of the one below it, so that the
* interpolation never runs across the +-180 deg cut
let p2 = p2 + 360*floor((p1 - p2)/360 + 0.5)
let p3 = p3 + 360*floor((p2 - p3)/360 + 0.5)
echo "tone1{$sfx}_mag = $&m1"
echo "tone1{$sfx}_deg = $&p1"
echo "tone2{$sfx}_mag = $&m2"
echo "tone2{$sfx}_deg = $&p2"
echo "tone3{$sfx}_mag = $&m3"
echo "tone3{$sfx}_deg = $&p3"
* crossing: the bracketing pair, interpolated in log f and log |T|
let ok = 0
if m1 >= 1
  if m2 < 1
    let u = -log10(m1)/(log10(m2)-log10(m1))
    let fu = 10^(log10(f1) + u*(log10(f2)-log10(f1)))
    let pu = p1 + u*(p2-p1)
    let ok = 1
  end
end
if m2 >= 1
  if m3 < 1
    let u = -log10(m2)/(log10(m3)-log10(m2))
    let fu = 10^(log10(f2) + u*(log10(f3)-log10(f2)))
    let pu = p2 + u*(p3-p2)
    let ok = 1
  end
end
if ok = 1
  let pm_osc = 180 + pu
  let ugf_osc_m = fu/1e6
  echo "pm_osc{$sfx}_deg = $&pm_osc"
  echo "ugf_osc{$sfx}_mhz = $&ugf_osc_m"
  if pm_osc < $pmw
    set pmw = "$&pm_osc"
    set ugfw = "$&ugf_osc_m"
  end
else
  echo "no tone pair brackets |T| = 1: no margin printed for this state (the run fails)"
  set nobracket = 1
end
end
if $nobracket = 1
  echo "pm_deg not printed"
else
  echo "pm_deg = $pmw"
  echo "ugf_mhz = $ugfw"
end
.endc
.end
