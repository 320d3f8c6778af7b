core_osc: differential swing of the drawn devarc_core alone with the 2 nH inductor model, at one band code
* The core as extracted, the off-core inductor between tankp and tankn, and no regulator: vcore
* comes from a bench replica stack (the regulator's reference, PMOS and NMOS diodes in series fed
* by i_run, the running replica's 6.5 uA) through a unity-gain E source and 1 ohm, with 40 pF of decoupling, so that the level
* follows the corner. vtune mid through 10 kohm, the code bits through 1 kohm, the kick from a kit
* buffer at 1 ns for 2 ns. signoff sets code (0..7). Prints vdiff_pp_mv, the peak-to-peak of
* tankp - tankn over 35-40 ns, and vcore_v.
.param code=0 i_run=6.5u
.param b0={code-2*floor(code/2)} b1={floor(code/2)-2*floor(code/4)} b2={floor(code/4)}
XDUT tankp tankn vcore vtune code0 code1 code2 kick 0 devarc_core
XL tankp tankn devarc_ind

* running level: replica stack and its follower
IRUN 0 vr {i_run}
XRP m m vr vr sg13_lv_pmos w=4u l=0.13u ng=2
XRN m m 0 0 sg13_lv_nmos w=4u l=0.13u ng=2
EVC vcs 0 vr 0 1
RVC vcs vcore 1
CVC vcore 0 40p

* fine tuning, band code and kick
VVT vts 0 {vdd/2}
RVT vts vtune 10k
VC0 c0s 0 {b0*vdd}
RC0 c0s code0 1k
VC1 c1s 0 {b1*vdd}
RC1 c1s code1 1k
VC2 c2s 0 {b2*vdd}
RC2 c2s code2 1k
VDDL vddl 0 {vdd}
VKI kis 0 pulse(0 {vdd} 1n 100p 100p 2n 1)
RKI kis kin 1k
XKB kick kin vddl 0 sg13g2_buf_1

.option method=gear
.save v(tankp) v(tankn) v(vcore)
.control
set num_threads=1
* kit model fix, see doc/failures.md (varactor substrate diode above 52 C)
altermod xdut.xvar1:dsubw tlevc=1
altermod xdut.xvar2:dsubw tlevc=1
tran 5p 40n
let vd = v(tankp)-v(tankn)
meas tran vdpp pp vd from=35n to=40n
meas tran vcore_v avg v(vcore) from=35n to=40n
let vdiff_pp_mv = vdpp*1000
echo "vdiff_pp_mv = $&vdiff_pp_mv"
echo "vcore_v = $&vcore_v"
.endc
