* devarc_reffilt: low-pass between the replica and the error amplifier's
* reference input. It filters the replica's noise (corner about 100 kHz) and is
* bypassed while fast is high, so that the wake-up is not slowed.
* Ports: vin   from the replica (vrep)
*        vout  to the error amplifier (vref)
*        fast, fast_b  vdda-level bypass control (high, low: bypassed)
*        vdda vss
.subckt devarc_reffilt vin vout fast fast_b vdda vss

* R: rppd 0.5u x 510u, about 1020 squares x 260 ohm = 265 kohm (typical); its
* thermal noise, 66 nV/rtHz, is divided by 10 at 1 MHz by the pole itself.
XR vin vout vss rppd w=0.5u l=510u
* C: cap_cmim 63u x 63u, about 6.0 pF; 1/(2 pi 265k 6.0p) = 100 kHz
XC vout vss cap_cmim w=63u l=63u

* bypass: hv transmission gate. The NMOS conducts at fast-hot (vref 0.8 V, gate
* 1.98 V), the PMOS at slow-cold (vref 1.2 V, gate at 0); at 1.0-1.2 V the NMOS
* (body at vss) is weak, so the PMOS is the wide one; at slow-cold both are weak
* while vref is low, which sets the width: the filter follows the replica within
* tens of ns while bypassed. Wider would put more charge on vref when it opens.
XSN vin fast   vout vss  sg13_hv_nmos w=20u l=0.45u ng=2
XSP vin fast_b vout vdda sg13_hv_pmos w=60u l=0.45u ng=6
.ends devarc_reffilt
