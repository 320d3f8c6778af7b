* devarc_pass: the regulator's hv PMOS pass device, gate compensation, power-down switches and Cdec
.subckt devarc_pass vg vcore en en_b vdda vss

* pass: sg13_hv PMOS 2000u/0.45u (200 fingers of 10 um). Sized for 5 mA (core
* oscillating at slow-cold, DR-3) with vdda - vcore = 0.42 V and the gate no lower
* than about 0.6 V, above the amplifier's output floor (the pair's common source,
* vref 1.2 V - Vgs, plus the output device's Vdsat). A 100 um hv PMOS gives only
* 0.3-0.5 mA at Vsg 1.0-1.1 V and Vsd 0.42 V at ss -40 C, hence the width.
XMP vcore vg vdda vdda sg13_hv_pmos w=2000u l=0.45u ng=200
* gate compensation: cap_cmim 70u x 70u (7.4 pF) from the gate to the pass source
* (vdda), beside the pass's own 6-7 pF: the gate is the dominant pole (DR-6), and
* gm_ota / C_gate puts the loop's crossing at 4-9 MHz in the running state, well
* below the vcore pole (the core's 10-14 mS on Cdec, about 50 MHz). To vdda, so that
* vdda steps reach the gate and the pass's Vsg holds.
XCC vdda vg cap_cmim w=70u l=70u

* off: gate pulled to vdda, vcore pulled to vss
XUP vg en vdda vdda sg13_hv_pmos w=2u l=0.45u
XDN vcore en_b vss vss sg13_hv_nmos w=10u l=0.45u

* Cdec: cap_cmim 163u x 163u, about 40 pF, for the kick's load step and the core's
* 2f supply current; not a pole of the loop's design (the gate is)
XCD vcore vss cap_cmim w=163u l=163u
.ends devarc_pass
