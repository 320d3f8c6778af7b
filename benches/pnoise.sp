pnoise: phase-noise estimate of the Devarc macro at one band code (ESTIMATE: impulse sensitivity function from charge injection in transient, noise densities from .noise at frozen points)
* The macro as transistors as in swing, mid vtune; signoff sets code and corner.
* Run 1: the unperturbed oscillation from the regulated DC point, kicked at 1 ns; its
*   period t0 and, at 32 phases after a rising zero crossing of tankp - tankn, the two
*   tank voltages.
* Runs 2 and 3: ibias -5 % (which moves vcore through the replica) and vtune +20 mV,
*   each source altered in place (ibias +10 % found no operating point at slow,
*   code 7); Kpush = df/dvcore and Kvco = df/dvtune against run 1.
* Run 4: 32 charge packets of 100 fC (5 % of qmax, about 2 pC) into tankp, 4.03 periods
*   apart, so that they fall at phases spread over the cycle; written to pn_tran.txt;
*   and the same run with packets of 1e-6 of that (the same time breakpoints), written
*   to pn_tran_ref.txt, against which the crossings are compared. At 1 % the phase
*   steps (about 0.01 rad) were no larger than the difference that the integration
*   error alone makes between the two runs.
* Frozen points: RFP/RFN close (1 mohm) and VFP/VFN hold the tank nodes at run 1's
*   voltages at each of the 32 phases; .noise of the current into tankp (read by HFP)
*   at f0 and at 1 MHz, and of vcore and vtune at 1 MHz at 8 of the phases.
* tools/pnoise.py (the bench's post step) turns these into l1m_dbc and its terms.
.include $ROOT/ip/wire_loads.sp
.include $ROOT/ip/devarc_reg.sp
.include $ROOT/ip/devarc.sp
.include $ROOT/benches/devarc_fixture.inc
.param vt={vdd/2} iinj=0 tinj0=1u tspace=1n
IINJ 0 tankp pulse(0 {iinj} {tinj0} 5p 5p 10p {tspace})
VFP fpv 0 dc 0
RFP tankp fpv 1e12
VFN fnv 0 dc 0
RFN tankn fnv 1e12
HFP hp 0 VFP 1
* .noise needs an input source with an AC value; this one drives nothing but 1 kohm
VNI nni 0 dc 0 ac 1
RNI nni 0 1k
.option method=trap reltol=1e-4
.control
set num_threads=1
* scalars that outlive each run live in the const plot, made before the first run:
* par = [t0, f0, vcore (run 1), kpush, kvco, vtune source (run 1), f (scratch), vcore (scratch)]
let par = vector(8)
let vfp = vector(32)
let vfn = vector(32)
let dq = 100e-15
let n_inj = 32
let n_phase = 32
let n_supply = 8
let n_nodes = 2
let df = 1e6
save v(tankp) v(tankn) v(xdut.vcore) v(vt_s)

* ---- run 1: unperturbed
* kit model fix, see doc/failures.md (varactor substrate diode above 52 C)
altermod xdut.xc.xvar1:dsubw tlevc=1
altermod xdut.xc.xvar2:dsubw tlevc=1
tran 5p 16n
let vd = v(tankp)-v(tankn)
meas tran ta when vd=0 rise=1 from=8n
meas tran tb when vd=0 rise=17 from=8n
meas tran vca avg v(xdut.vcore) from=8n to=16n
let t0x = (tb-ta)/16
let const.par[0] = t0x
let const.par[1] = 1/t0x
let const.par[2] = vca
let const.par[5] = v(vt_s)[0]
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  let tk = ta + $k*t0x/32
  meas tran xp find v(tankp) at=$&tk
  meas tran xn find v(tankn) at=$&tk
  let const.vfp[$k] = xp
  let const.vfn[$k] = xn
end
destroy all

* ---- run 2: supply pushing, ibias -5 % (vcore moves through the replica); the source
* is altered in place, so that the operating point starts from run 1's solution
alter ibias dc = 19e-6
tran 5p 16n
let vd = v(tankp)-v(tankn)
meas tran ta when vd=0 rise=1 from=8n
meas tran tb when vd=0 rise=17 from=8n
meas tran vca avg v(xdut.vcore) from=8n to=16n
let const.par[6] = 16/(tb-ta)
let const.par[7] = vca
destroy all
let par[3] = (par[6]-par[1])/(par[7]-par[2])

* ---- run 3: tuning gain, vtune +20 mV (in place, as run 2)
alter ibias dc = 20e-6
let vtx = par[5] + 0.02
alter vvt dc = $&vtx
tran 5p 16n
let vd = v(tankp)-v(tankn)
meas tran ta when vd=0 rise=1 from=8n
meas tran tb when vd=0 rise=17 from=8n
let const.par[6] = 16/(tb-ta)
destroy all
let par[4] = (par[6]-par[1])/0.02

* ---- run 4: charge packets into tankp, and the reference run with vanishing ones
let t0 = par[0]
let t_inj0 = 12e-9
let t_space = 4.03125*t0
let tstop = t_inj0 + n_inj*t_space + 3*t0
alterparam tinj0 = $&t_inj0
alterparam tspace = $&t_space
foreach run 0 1
  if $run = 0
    let iamp = dq/15e-12*1e-6
  else
    let iamp = dq/15e-12
  end
  alterparam iinj = $&iamp
  reset
  altermod xdut.xc.xvar1:dsubw tlevc=1
  altermod xdut.xc.xvar2:dsubw tlevc=1
  tran 5p $&tstop 0 5p
  let vd = v(tankp)-v(tankn)
  if $run = 0
    wrdata pn_tran_ref.txt vd
  else
    wrdata pn_tran.txt vd
  end
  destroy all
end

* ---- frozen points: .noise with the tank nodes held (injection source back at 0)
alterparam iinj = 0
reset
* every noise contribution is wanted now
delete all
altermod xdut.xc.xvar1:dsubw tlevc=1
altermod xdut.xc.xvar2:dsubw tlevc=1
alter rfp = 1e-3
alter rfn = 1e-3
let f0n = par[1]
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  let vv = vfp[$k]
  alter vfp dc = $&vv
  let vv = vfn[$k]
  alter vfn dc = $&vv
  noise v(hp) vni lin 1 $&f0n $&f0n 1
  print all > pn_nz_{$k}_p_w.txt
  destroy all
  noise v(hp) vni lin 1 1e6 1e6 1
  print all > pn_nz_{$k}_p_f.txt
  destroy all
end
foreach j 0 1 2 3 4 5 6 7
  let vv = vfp[4*$j]
  alter vfp dc = $&vv
  let vv = vfn[4*$j]
  alter vfn dc = $&vv
  noise v(xdut.vcore) vni lin 1 1e6 1e6 1
  print onoise_spectrum > pn_nz_s{$j}_vcore_f.txt
  destroy all
  noise v(vtune) vni lin 1 1e6 1e6 1
  print onoise_spectrum > pn_nz_s{$j}_vtune_f.txt
  destroy all
end
let kpush_hz_per_v = par[3]
let kvco_hz_per_v = par[4]
print t_inj0 t_space n_inj dq n_phase df t0 kpush_hz_per_v kvco_hz_per_v n_nodes n_supply > pn_meta.txt
let f0_ghz = par[1]/1e9
echo "f0_ghz = $&f0_ghz"
.endc
