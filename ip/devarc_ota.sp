* devarc_ota: the regulator's error amplifier, sg13_hv five-transistor OTA.
* Ports: inp   non-inverting input, the mirror's diode side: vcore (sensed)
*        inn   inverting input, the output side: vref
*        out   drives the pass gate (the loop's dominant pole)
*        vbn   tail gate from devarc_bias (10 uA)
*        vbnf  boost tail gate (vbn while fast, 80 uA more; vss otherwise)
*        tail  the pair's common source, brought out only to be probed (headroom)
*        vdda vss
* Sign (DR-1): vcore up -> more current on the diode side -> out up -> the PMOS
* pass conducts less -> vcore down: negative feedback.
* NMOS input because vref reaches 1.2 V at slow-cold with vdda 1.62 V.
.subckt devarc_ota inp inn out vbn vbnf tail vdda vss

* input pair: 120u/1u, WL = 120 um^2 per side: sigma(dVt) = 7 mV um / sqrt(120) =
* 0.64 mV per device, 0.9 mV for the pair (budget: 3 sigma offset <= 9 mV). Weak
* inversion at 5 uA: Vgs is low, so the tail keeps room down to vref 0.65 V at
* fast-hot; wide so that the 45 uA a side of the wake-up boost still leaves the
* tail room while vref is coming up.
XM1 d1  inp tail vss sg13_hv_nmos w=120u l=1u ng=12
XM2 out inn tail vss sg13_hv_nmos w=120u l=1u ng=12
* PMOS mirror: 40u/1u. Its Vsg must stay below vdda - vref + Vgs(pair) - Vdsat
* (about 1.1 V at slow-cold, vref 1.2 V) even at the 45 uA a side of the wake-up
* boost, or the diode-side input device leaves saturation (a systematic offset).
* sigma(dVt) = 4.5 mV um / sqrt(40) = 0.7 mV, times gm_p/gm_n below 1.
XM3 d1  d1 vdda vdda sg13_hv_pmos w=40u l=1u ng=4
XM4 out d1 vdda vdda sg13_hv_pmos w=40u l=1u ng=4
* tail: same density as the bias diode (0.1 uA per square), 10 uA, Vdsat about 4 kT/q
XM5 tail vbn  vss vss sg13_hv_nmos w=50u l=0.5u ng=5
* boost tail, fast only: 4 x the boost diode, 80 uA; slews the pass gate (about
* 6 pF) from vdda to its working level (0.6-0.9 V down) in about 60 ns
XM6 tail vbnf vss vss sg13_hv_nmos w=100u l=0.5u ng=10
.ends devarc_ota
