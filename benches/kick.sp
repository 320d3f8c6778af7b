kick: the Devarc macro at rest at its start-up level, with the start kick and with it held low
* The macro as transistors, no sequencer (benches/devarc_fixture.inc) in its CORE state (start-up
* level, wake-up state, detector on, output gated), from its regulated DC point, code 7 (the
* most capacitance), mid vtune. Run 1: the kit buffer kicks at 1 ns for 2 ns; run 2: the kick
* is held low. At rest the core is balanced at an unstable point; without the kick only the
* integration's own error moves it, and the start comes late and at a time set by the solver.
* Prints:
*   t_start_ns      run 1: from the kick to the start of the first 1 ns window (windows 0.25 ns
*                   apart) that swings half the final peak-to-peak (over 25-30 ns) or more
*   kick_pp_mv      run 1: peak-to-peak of tankp - tankn over 25-30 ns
*   nokick_pp_mv    run 2: peak-to-peak over that same window: the kick is what starts the
*                   core by then
*   nokick_late_pp_mv  run 2: peak-to-peak over 25-30 ns (a late start of the solver's making)
.include $ROOT/ip/wire_loads.sp
.include $ROOT/ip/devarc_reg.sp
.include $ROOT/ip/devarc.sp
.include $ROOT/benches/devarc_fixture.inc
.param vt={vdd/2} code=7 e_out=0 t_lvl=1 t_run=1 e_kick=1
.option method=trap reltol=1e-4
.save v(tankp) v(tankn)
.control
set num_threads=1
* res = [kick_pp, t_sw, nokick_pp, nokick_late_pp]
let res = vector(4)
let res[1] = -1
foreach kon 1 0
  alterparam e_kick = $kon
  reset
* kit model fix, see doc/failures.md (varactor substrate diode above 52 C)
  altermod xdut.xc.xvar1:dsubw tlevc=1
  altermod xdut.xc.xvar2:dsubw tlevc=1
  tran 5p 30n
  let vd = v(tankp)-v(tankn)
  let p = -1
  meas tran p pp vd from=25n to=30n
  if $kon = 1
    let const.res[0] = p
    let a50 = 0.5*p
    let t_sw = -1
    let k = 0
    while k lt 96
      let w1 = 1e-9 + k*0.25e-9
      let w2 = w1 + 1e-9
      let wpp = -1
      meas tran wpp pp vd from=$&w1 to=$&w2
      if wpp ge a50
        let t_sw = w1
        break
      end
      let k = k + 1
    end
    let const.res[1] = t_sw
  else
    let const.res[3] = p
    let w1 = res[1]
    let w2 = w1 + 1e-9
    let q = -1
    if w1 gt 0
      meas tran q pp vd from=$&w1 to=$&w2
    end
    let const.res[2] = q
  end
  destroy all
end
setplot const
if res[1] lt 0
  echo "kick: the kicked run never swung half its final swing"
else
  let t_start_ns = (res[1] - 1e-9)*1e9
  let kick_pp_mv = res[0]*1000
  let nokick_pp_mv = res[2]*1000
  let nokick_late_pp_mv = res[3]*1000
  echo "t_start_ns = $&t_start_ns"
  echo "kick_pp_mv = $&kick_pp_mv"
  echo "nokick_pp_mv = $&nokick_pp_mv"
  echo "nokick_late_pp_mv = $&nokick_late_pp_mv"
end
.endc
