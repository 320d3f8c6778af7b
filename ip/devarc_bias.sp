* devarc_bias: the regulator's currents, mirrored from the 20 uA that the SoC sinks from ibias
.subckt devarc_bias ibias irs irr vbn vbnf ib_det ib_comp en en_b fast fast_b lvl_b vdda vss

* pin switch and clamp
* series NMOS: the diode node sits at vdda - Vsg (about 0.6 V at slow-cold), where a PMOS
* switch would not turn on
XMSW vbp en ibias vss sg13_hv_nmos w=4u l=0.45u
* while en is low the SoC's sink keeps pulling: the clamp feeds it from vss and holds the
* pin within about 30 mV of vss, so the series switch never turns on from its source side
XMCL ibias en_b vss vss sg13_hv_nmos w=4u l=0.45u

* PMOS mirrors, l = 1 um at 2 uA/um
* Vsg about 0.85 V typical, 1.05 V slow-cold: each output keeps Vsd above its Vdsat with
* vdda 1.62 V and a replica at 1.2 V
XMP0 vbp  vbp vdda vdda sg13_hv_pmos w=10u l=1u
* running replica, 26 uA: sets the running level (quiescent core K x 26 uA); 26 uA, not
* 6.5, so that the running stack is large enough to match (devarc_replica)
XMP1 irr  vbp vdda vdda sg13_hv_pmos w=13u l=1u
XMP2 vbn  vbp vdda vdda sg13_hv_pmos w=5u l=1u
* switched mirrors: gates switched between vbp and vdda, no switch in series with an output
* start-up replica 44 uA while the start-up level is selected (lvl low: REG, CORE, FAULT);
* quiescent core 2.1 mA, the start-up margin at ss 85 C
XMP3 irs  vbps vdda vdda sg13_hv_pmos w=22u l=1u ng=2
XSPS vbp lvl_b vbps vss sg13_hv_nmos w=2u l=0.45u
XUPS vbps lvl_b vdda vdda sg13_hv_pmos w=1u l=0.45u
* and held off in power-down, where the NMOS switch alone leaves the gate a threshold below vdda
XUPE vbps en vdda vdda sg13_hv_pmos w=1u l=0.45u
* while fast: the running replica's wake-up units 78 uA (three times the running stack, same
* density, so that the level holds while the filter capacitor charges; 26 uA left the 6 pF
* 7.1 mV short of the replica 350 ns after reg_en at slow); the wake-up tail diode 20 uA
XMP4 irr  vbpf vdda vdda sg13_hv_pmos w=39u l=1u ng=3
XMP5 vbnf vbpf vdda vdda sg13_hv_pmos w=10u l=1u
XSPF vbp fast vbpf vss sg13_hv_nmos w=2u l=0.45u
XUPF vbpf fast vdda vdda sg13_hv_pmos w=1u l=0.45u

* power-down: mirror gates to their off rails
XUP vbp en vdda vdda sg13_hv_pmos w=1u l=0.45u
XDN vbn en_b vss vss sg13_hv_nmos w=1u l=0.45u

* NMOS mirrors at 0.1 uA per square, l = 0.5 um
* weak inversion: the amplifier's tail (same density) keeps Vdsat near 4 kT/q; short l keeps
* the gate area on vbn small for the wake-up
XMN0 vbn vbn vss vss sg13_hv_nmos w=50u l=0.5u ng=5
XMN1 ib_det  vbn vss vss sg13_hv_nmos w=25u l=0.5u ng=3
XMN2 ib_comp vbn vss vss sg13_hv_nmos w=25u l=0.5u ng=3
* wake-up tail diode, 20 uA at 0.4 uA per square; held at vss while fast is low
XMN3 vbnf vbnf vss vss sg13_hv_nmos w=25u l=0.5u ng=3
XDNF vbnf fast_b vss vss sg13_hv_nmos w=1u l=0.45u
.ends devarc_bias
