swing: differential tank swing of the Devarc macro at one band code, and the peak voltages on its sg13_lv devices
* The macro as transistors, no sequencer (benches/devarc_fixture.inc): kicked at 1 ns at the
* start-up level, stepped to the running level at 6 ns, running state from 15 ns; output
* ungated. Mid vtune. signoff sets code (0..7) and the corner.
* Prints vdiff_pp_mv (peak-to-peak of tankp - tankn over 35-45 ns, running level), vcore_v
* (its mean there), vcore_s_v (the start-up level, mean over 4-6 ns), and the highest and
* lowest voltage that any terminal of the core's sg13_lv devices sees against another or
* against vss over 3-45 ns, both levels: pairs (tank nodes, vcore - tank, tank to tank) and
* one bank switch of each bit (both switch nodes, drain to source), in v_lv_max_v and
* v_lv_min_v.
* Runs on the extracted core only: the switch nodes are probed by the names that the layout's
* labels give them there (xb0a_sp ...); the schematic's are xb0a.sp, so --schematic fails.
.include $ROOT/ip/wire_loads.sp
.include $ROOT/ip/devarc_reg.sp
.include $ROOT/ip/devarc.sp
.include $ROOT/benches/devarc_fixture.inc
.param vt={vdd/2}
.option method=trap reltol=1e-4
.save v(tankp) v(tankn) v(xdut.vcore) v(xdut.xc.xb0a_sp) v(xdut.xc.xb0a_sn)
+ v(xdut.xc.xb1a_sp) v(xdut.xc.xb1a_sn) v(xdut.xc.xb2a_sp) v(xdut.xc.xb2a_sn)
.control
set num_threads=1
* kit model fix, see doc/failures.md (varactor substrate diode above 52 C)
altermod xdut.xc.xvar1:dsubw tlevc=1
altermod xdut.xc.xvar2:dsubw tlevc=1
tran 5p 45n
let vd = v(tankp)-v(tankn)
meas tran vdpp pp vd from=35n to=45n
meas tran vcore_v avg v(xdut.vcore) from=35n to=45n
meas tran vcore_s_v avg v(xdut.vcore) from=4n to=6n
let vdiff_pp_mv = vdpp*1000
let vcr = v(xdut.vcore)
let s0 = v(xdut.xc.xb0a_sp)-v(xdut.xc.xb0a_sn)
let s1 = v(xdut.xc.xb1a_sp)-v(xdut.xc.xb1a_sn)
let s2 = v(xdut.xc.xb2a_sp)-v(xdut.xc.xb2a_sn)
let psp = vcr-v(tankp)
let psn = vcr-v(tankn)
let hi = 0
let lo = 0
* node voltages against vss (junctions to the substrate; gates at 0 or vdd)
foreach nd v(tankp) v(tankn) v(xdut.xc.xb0a_sp) v(xdut.xc.xb0a_sn) v(xdut.xc.xb1a_sp) v(xdut.xc.xb1a_sn) v(xdut.xc.xb2a_sp) v(xdut.xc.xb2a_sn)
  meas tran xmax max $nd from=3n to=45n
  meas tran xmin min $nd from=3n to=45n
  let hi = (xmax  gt  hi)*xmax + (xmax  le  hi)*hi
  let lo = (xmin  lt  lo)*xmin + (xmin  ge  lo)*lo
end
* differences across devices: pair gate to drain, PMOS source to drain, switch drain to source
foreach nd vd psp psn s0 s1 s2
  meas tran xmax max $nd from=3n to=45n
  meas tran xmin min $nd from=3n to=45n
  let hi = (xmax  gt  hi)*xmax + (xmax  le  hi)*hi
  let hi = (-xmin  gt  hi)*(-xmin) + (-xmin  le  hi)*hi
end
echo "vdiff_pp_mv = $&vdiff_pp_mv"
echo "vcore_v = $&vcore_v"
echo "vcore_s_v = $&vcore_s_v"
echo "v_lv_max_v = $&hi"
echo "v_lv_min_v = $&lo"
.endc
