* devarc_bias: the regulator's currents from the 20 uA that the SoC sinks from
* the ibias pin.
* Ports: ibias    pin; the SoC sinks 20 uA from it (blocked here in power-down)
*         irep     sources i_rep into the replica: 20 uA, 100 uA while fast (the
*                  replica's fast units, same density)
*         vbn      gate of the error amplifier's NMOS tail (10 uA diode; 20 uA tail)
*         vbnf     gate of the amplifier's boost tail (20 uA diode; 80 uA tail) while
*                  fast; held at vss otherwise
*         ib_det   sinks 5 uA from the detector's PMOS diode (0 in power-down)
*         ib_comp  sinks 5 uA from the comparator's PMOS diode (0 in power-down)
*         en, en_b     reg_en at vdda level and its complement
*         fast, fast_b fast_en at vdda level and its complement
*         vdda vss
* Replica current: the core's quiescent current is K x i_rep (K = 96), 1.92 mA, which
* the start-up margin at ss 85 C needs. Oscillating, the voltage-limited core then draws
* about 3.9 mA at typical, over the power budget (the power row stands open: see
* doc/failures.md for the start-up boost that was tried).
.subckt devarc_bias ibias irep vbn vbnf ib_det ib_comp en en_b fast fast_b vdda vss

* series switch: the pin reaches the PMOS diode only while en is high. An NMOS,
* because the diode node sits at vdda - Vsg (about 0.6 V at slow-cold), where a
* PMOS switch would not turn on.
XMSW vbp en ibias vss sg13_hv_nmos w=4u l=0.45u
* pin clamp while en is low: the SoC's sink keeps pulling; left alone it drags the
* pin below vss (-0.5 V at fast-hot), which turns the series switch on from its
* source side (Vgs = +0.5 V) and takes the 20 uA from vdda. The clamp gives the
* sink its current from vss and holds the pin within about 30 mV of vss.
XMCL ibias en_b vss vss sg13_hv_nmos w=4u l=0.45u

* PMOS reference diode and mirrors, l = 1 um, 2 uA/um: Vsg about 0.85 V typical,
* 1.05 V slow-cold, so the i_rep output keeps Vsd >= 0.42 V above its Vdsat at
* slow-cold (vdda 1.62 V, vrep 1.2 V). 62 um^2 of gate in all on vbp.
XMP0 vbp  vbp vdda vdda sg13_hv_pmos w=10u l=1u
* i_rep: 20 uA, so that the core's quiescent current K x i_rep is 1.92 mA: the
* start-up margin at ss 85 C (DR-2)
XMP1 irep vbp vdda vdda sg13_hv_pmos w=10u l=1u
XMP2 vbn  vbp vdda vdda sg13_hv_pmos w=5u l=1u
* while fast: 4 x i_rep for the replica's fast units (same density: vrep unchanged)
* and 20 uA for the boost tail's diode. Their gates are switched between vbp and
* vdda, so that no switch sits in series with an output.
XMP3 irep vbpf vdda vdda sg13_hv_pmos w=40u l=1u ng=4
XMP4 vbnf vbpf vdda vdda sg13_hv_pmos w=10u l=1u
XSPF vbp fast vbpf vss sg13_hv_nmos w=2u l=0.45u
XUPF vbpf fast vdda vdda sg13_hv_pmos w=1u l=0.45u

* power-down: mirrors' gates to their off rails
XUP vbp en vdda vdda sg13_hv_pmos w=1u l=0.45u
XDN vbn en_b vss vss sg13_hv_nmos w=1u l=0.45u

* NMOS diode and mirrors at 0.1 uA per square (W/L = 100 for 10 uA), l = 0.5 um:
* weak inversion, so the amplifier's tail (same density) keeps Vdsat near 4 kT/q,
* under 80 mV; the short l keeps the gate area on vbn (75 um^2) small for wake-up.
XMN0 vbn vbn vss vss sg13_hv_nmos w=50u l=0.5u ng=5
XMN1 ib_det  vbn vss vss sg13_hv_nmos w=25u l=0.5u ng=3
XMN2 ib_comp vbn vss vss sg13_hv_nmos w=25u l=0.5u ng=3
* boost tail's diode: 20 uA at 0.4 uA per square (W/L = 50); the boost tail in
* devarc_ota is 4 x this (80 uA). Held at vss while fast is low.
XMN3 vbnf vbnf vss vss sg13_hv_nmos w=25u l=0.5u ng=3
XDNF vbnf fast_b vss vss sg13_hv_nmos w=1u l=0.45u
.ends devarc_bias
