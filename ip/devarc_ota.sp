* devarc_ota: the regulator's error amplifier, sg13_hv five-transistor OTA, vcore on the diode side
.subckt devarc_ota inp inn out vbn vbnf tail vdda vss

* input pair: 120u/1u, WL = 120 um^2 per side: sigma(dVt) = 7 mV um / sqrt(120) =
* 0.64 mV per device, 0.9 mV for the pair (budget: 3 sigma offset <= 9 mV). Weak
* inversion at 10 uA: Vgs is low, so the tail keeps room down to vref 0.65 V at
* fast-hot; wide so that the 50 uA a side of the wake-up boost still leaves the
* tail room while vref is coming up. The tail current is set by noise: the pair
* and the mirror, all near weak inversion, put about 14 nV/rtHz on vcore at 1 MHz
* with 20 uA (.noise, typical; 19 nV/rtHz with 10 uA), against a budget of
* 15 nV/rtHz for the whole vcore noise.
XM1 d1  inp tail vss sg13_hv_nmos w=120u l=1u ng=12
XM2 out inn tail vss sg13_hv_nmos w=120u l=1u ng=12
* PMOS mirror: 80u/1u. Its Vsg must stay below vdda - vref + Vgs(pair) - Vdsat
* (about 1.1 V at slow-cold, vref 1.2 V) even at the 50 uA a side of the wake-up
* boost, or the diode-side input device leaves saturation (a systematic offset).
* sigma(dVt) = 4.5 mV um / sqrt(80) = 0.5 mV, times gm_p/gm_n below 1.
XM3 d1  d1 vdda vdda sg13_hv_pmos w=80u l=1u ng=8
XM4 out d1 vdda vdda sg13_hv_pmos w=80u l=1u ng=8
* tail: same density as the bias diode (0.1 uA per square), 20 uA, Vdsat about 4 kT/q
XM5 tail vbn  vss vss sg13_hv_nmos w=100u l=0.5u ng=10
* wake-up tail, fast only: 4 x the boost diode, 80 uA; slews the pass gate node
* (about 14 pF with the compensation) from vdda to its working level (0.6-1.0 V
* down) in about 100 ns. Not more: the boost raises the pair's gm too, and the loop
* with the oscillating core must keep its margin while fast is high (the kick
* comes in that state): about 60 deg there, against 75 deg running (ldo_loop)
XM6 tail vbnf vss vss sg13_hv_nmos w=100u l=0.5u ng=10
.ends devarc_ota
