codestep: the band code stepped from 0 to 7 and back while the Devarc macro runs at its running level
* The macro as transistors, no sequencer (benches/devarc_fixture.inc): code 0, kicked at 1 ns
* at the start-up level, running level from 6 ns, running state from 15 ns; the code pins
* step (100 ps edges through 1 kohm) to 7 at 50 ns and back to 0 at 90 ns. Mid vtune.
* A level near Vthn + |Vthp| keeps a large oscillation going that it could not start: each
* step must leave it running.
* Prints the peak-to-peak of tankp - tankn over the last 5 ns before each step and at the
* end (pp0_mv, pp7_mv, pp0b_mv), and vdiff_pp_min_mv, the least peak-to-peak of any 1 ns
* window from 30 ns to the end (the dip after a step).
.include $ROOT/ip/wire_loads.sp
.include $ROOT/ip/devarc_reg.sp
.include $ROOT/ip/devarc.sp
.include $ROOT/benches/devarc_fixture.inc
.param vt={vdd/2} code=0 code_b=7 t_cs1=50n t_cs2=90n
.option method=trap reltol=1e-4
.save v(tankp) v(tankn) v(xdut.vcore)
.control
set num_threads=1
* kit model fix, see doc/failures.md (varactor substrate diode above 52 C)
altermod xdut.xc.xvar1:dsubw tlevc=1
altermod xdut.xc.xvar2:dsubw tlevc=1
tran 5p 130n
let vd = v(tankp)-v(tankn)
foreach m pa pb pc
  let $m = -1
end
meas tran pa pp vd from=45n to=50n
meas tran pb pp vd from=85n to=90n
meas tran pc pp vd from=125n to=130n
let pmin = 10
let k = 0
while k lt 100
  let w1 = 30e-9 + k*1e-9
  let w2 = w1 + 1e-9
  let wpp = -1
  meas tran wpp pp vd from=$&w1 to=$&w2
  if wpp lt 0
    echo "codestep: window $&k not measured"
    let pmin = -1
    break
  end
  let pmin = (wpp lt pmin)*wpp + (wpp ge pmin)*pmin
  let k = k + 1
end
let pp0_mv = pa*1000
let pp7_mv = pb*1000
let pp0b_mv = pc*1000
let vdiff_pp_min_mv = pmin*1000
echo "pp0_mv = $&pp0_mv"
echo "pp7_mv = $&pp7_mv"
echo "pp0b_mv = $&pp0b_mv"
echo "vdiff_pp_min_mv = $&vdiff_pp_min_mv"
.endc
