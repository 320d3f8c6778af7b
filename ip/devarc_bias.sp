* devarc_bias: the regulator's currents from the 20 uA that the SoC sinks from
* the ibias pin.
* Ports: ibias    pin; the SoC sinks 20 uA from it (blocked here in power-down)
*         irep     sources i_rep into the replica: 20 uA, 100 uA while fast
*         vbn      gate of the error amplifier's NMOS tail (10 uA diode; 10 uA tail)
*         vbnf     gate of the amplifier's boost tail (20 uA diode; 80 uA tail) while
*                  fast; held at vss otherwise
*         ib_det   sinks 5 uA from the detector's PMOS diode (0 in power-down)
*         ib_comp  sinks 5 uA from the comparator's PMOS diode (0 in power-down)
*         en, en_b     reg_en at vdda level and its complement
*         fast, fast_b fast_en at vdda level and its complement
*         vdda vss
* All devices sg13_hv (vdda reaches 1.98 V). Static current from vdda with en
* high and fast low: 20 (ibias) + 20 (i_rep) + 10 (NMOS diode) = 50 uA, plus the
* 10 uA tail in devarc_ota; 10 uA more on vdd through ib_det and ib_comp.
* Wake-up: every gate node here is small enough that its own current settles it
* in tens of ns (vbp is pulled down from vdda by the 20 uA pin current alone).
.subckt devarc_bias ibias irep vbn vbnf ib_det ib_comp en en_b fast fast_b vdda vss

* series switch: the pin reaches the PMOS diode only while en is high. An NMOS,
* because the diode node sits at vdda - Vsg (about 0.6 V at slow-cold), where a
* PMOS switch would not turn on. With en low the SoC's sink pulls the pin down
* until the switch's source junction clamps it; nothing flows from vdda.
XMSW vbp en ibias vss sg13_hv_nmos w=4u l=0.45u

* PMOS reference diode and mirrors, l = 1 um, 2 uA/um: Vsg about 0.85 V typical,
* 1.05 V slow-cold, so the i_rep output keeps Vsd >= 0.42 V above its Vdsat at
* slow-cold (vdda 1.62 V, vrep 1.2 V). 62 um^2 of gate in all on vbp.
XMP0 vbp  vbp vdda vdda sg13_hv_pmos w=10u l=1u
XMP1 irep vbp vdda vdda sg13_hv_pmos w=10u l=1u
XMP2 vbn  vbp vdda vdda sg13_hv_pmos w=5u l=1u
* boost while fast: 4 x i_rep for the replica (same density: vrep unchanged) and
* 20 uA for the boost tail's diode. Their gates are switched between vbp and vdda,
* so that no switch sits in series with an output.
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
