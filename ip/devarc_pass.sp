* devarc_pass: the regulator's output stage.
* Ports: vg     pass gate, driven by devarc_ota (the loop's dominant pole, DR-6)
*        vcore  regulated core supply
*        en, en_b  reg_en at vdda level and its complement
*        vdda vss
.subckt devarc_pass vg vcore en en_b vdda vss

* pass: sg13_hv PMOS 2000u/0.45u (200 fingers of 10 um). Sized for 5 mA (core
* oscillating at slow-cold, DR-3) with vdda - vcore = 0.42 V and the gate no lower
* than about 0.6 V, above the amplifier's output floor (vref 1.2 V - Vgs of the pair).
XMP vcore vg vdda vdda sg13_hv_pmos w=2000u l=0.45u ng=200
* gate compensation: cap_cmim from the gate to the pass source (vdda), so that the
* gate is the dominant pole with the pass's own gate capacitance (DR-6)
XCC vdda vg cap_cmim w=35u l=35u

* off: gate pulled to vdda, vcore pulled to vss
XUP vg en vdda vdda sg13_hv_pmos w=2u l=0.45u
XDN vcore en_b vss vss sg13_hv_nmos w=10u l=0.45u

* Cdec: cap_cmim 163u x 163u, about 40 pF, for the kick's load step and the core's
* 2f supply current; not a pole of the loop's design (the gate is)
XCD vcore vss cap_cmim w=163u l=163u
.ends devarc_pass
