tuning: band coverage of the Devarc macro, codes 0-7 at both ends of vtune
* The macro as transistors, no sequencer, as in swing: for each code the oscillation
* starts at the start-up level with a kick at 1 ns, steps to the running level at 6 ns and
* runs from 15 ns (benches/devarc_fixture.inc); the frequency is taken from 16 periods of
* tankp - tankn after 32 ns. vtune low (0.2 V)
* puts the varactor's gates furthest above its well: most capacitance, lowest
* frequency; vtune high (vdd - 0.2 V): least.
* Prints f_min_ghz (code 7, vtune low), f_max_ghz (code 0, vtune high), for each
* adjacent pair k, k+1 the overlap (f(k+1, high) - f(k, low)) / f(k, low) in percent
* (overlap_k_pct), and the least of them, overlap_min_pct.
.include $ROOT/ip/wire_loads.sp
.include $ROOT/ip/devarc_reg.sp
.include $ROOT/ip/devarc.sp
.include $ROOT/benches/devarc_fixture.inc
.param vsel=0 vt={0.2+vsel*(vdd-0.4)}
.option method=trap reltol=1e-4
.save v(tankp) v(tankn)
.control
set num_threads=1
let flo = vector(8)
let fhi = vector(8)
foreach k 0 1 2 3 4 5 6 7
  foreach side 0 1
    alterparam code = $k
    alterparam vsel = $side
    reset
*   kit model fix, see doc/failures.md (varactor substrate diode above 52 C)
    altermod xdut.xc.xvar1:dsubw tlevc=1
    altermod xdut.xc.xvar2:dsubw tlevc=1
    tran 5p 42n
    let vd = v(tankp)-v(tankn)
    meas tran ta when vd=0 rise=1 from=32n
    meas tran tb when vd=0 rise=17 from=32n
    let f = 16/(tb-ta)/1e9
    if $side = 0
      let const.flo[$k] = f
    else
      let const.fhi[$k] = f
    end
    echo "f_code{$k}_side{$side}_ghz = $&f"
    destroy all
  end
end
setplot const
let f_min_ghz = flo[7]
let f_max_ghz = fhi[0]
echo "f_min_ghz = $&f_min_ghz"
echo "f_max_ghz = $&f_max_ghz"
let omin = 100
foreach k 0 1 2 3 4 5 6
  let ov = (fhi[$k+1] - flo[$k]) / flo[$k] * 100
  let omin = (ov  lt  omin)*ov + (ov  ge  omin)*omin
  echo "overlap_{$k}_pct = $&ov"
end
echo "overlap_min_pct = $&omin"
.endc
