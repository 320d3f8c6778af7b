ref_op: the regulator's levels with the core at rest, in the wake-up, settle and running states
* devarc_bias, devarc_replica, devarc_reffilt, devarc_ota and devarc_pass as in devarc_reg_k, with
* the level shifters' outputs as ideal levels (0 or vdda): a latch has no defined .op. The core
* at rest (code 4, vtune vdd/2 through 10 kohm, kick low) and its 2 nH inductor are the load;
* the SoC's 20 uA bias sink; detector and comparator bias inputs as diode PMOS from vdd.
* States (fast, lvl): wake (1, 0) = REG and CORE; settle (1, 1) = SETTLE; run (0, 1) = RUN.
* Prints, for each state S: vrs_S, vrr_S (the start-up and running replica), vfil_S (the
* filter's capacitor), vref_S (the amplifier's reference) and vcore_S; in the running state also
* tau_fil_ns, the filter's time constant: the bias sink carries a small ac current, which moves
* vrr, and at 20 kHz (near the filter's corner) H = v(vfil)/v(vrr) = 1/(1 + j omega tau).
.include signoff.inc
.param fast=1 lvl=0
.csparam vddac={vdda}

Vdda vdda 0 {vdda}
Vdd vdd 0 {vdd}
Ib ibias 0 dc 20u ac 1u
Rb ibias 0 10meg
* level shifters' outputs: en high; fast and lvl per state
Ven en 0 {vdda}
Venb en_b 0 0
Vfa fast 0 {fast*vdda}
Vfb fast_b 0 {(1-fast)*vdda}
Vla lvl 0 {lvl*vdda}
Vlb lvl_b 0 {(1-lvl)*vdda}
XBI ibias vrs vrr vbn vbnf ib_det ib_comp en en_b fast fast_b lvl_b vdda 0 devarc_bias
XRP vrs vrr fast 0 devarc_replica
XRF vrr vrs vref fast fast_b lvl lvl_b vdda 0 devarc_reffilt
XOT vcore vref vg vbn vbnf tail vdda 0 devarc_ota
XPS vg vcore en en_b vdda 0 devarc_pass
XPD ib_det ib_det vdd vdd sg13_lv_pmos w=1u l=1u
XPC ib_comp ib_comp vdd vdd sg13_lv_pmos w=1u l=1u

* the core at rest, code 4
XC tp tn vcore vt 0 0 c2 0 0 devarc_core
XL tp tn devarc_ind
Rt vt vt_s 10k
Vt vt_s 0 {vdd/2}
Rc2 c2 vdd 1k

.control
set num_threads=1
set states = ( wake settle run )
set fv = ( 1 1 0 )
set lv = ( 0 1 1 )
let k = 1
foreach s $states
  alterparam fast = $fv[$&k]
  alterparam lvl = $lv[$&k]
  reset
* kit model fix, see doc/failures.md (varactor substrate diode above 52 C)
  altermod xc.xvar1:dsubw tlevc=1
  altermod xc.xvar2:dsubw tlevc=1
  op
  echo "vrs_$s = $&v(vrs)"
  echo "vrr_$s = $&v(vrr)"
  echo "vfil_$s = $&v(xrf.vfil)"
  echo "vref_$s = $&v(vref)"
  echo "vcore_$s = $&v(vcore)"
  if k = 3
    ac lin 1 20k 20k
    let h = v(xrf.vfil)/v(vrr)
    let tau_fil_ns = imag(1/h)/(2*pi*20e3)*1e9
    echo "tau_fil_ns = $&tau_fil_ns"
  end
  setplot const
  let k = k + 1
  destroy all
end
.endc
.end
