* devarc_core: tail-less complementary cross-coupled LC core of Devarc (IHP SG13G2).
* The pairs run from vcore, held by the replica-biased regulator near Vthn+|Vthp|,
* so each pair conducts only near the swing peaks (class-C-like) and is quiet at
* the zero crossings. No tail device and no switch sit in the supply path.
* The 2 nH tank inductor is off the core, between tankp and tankn.
*
* Ports: tankp tankn   tank nodes (to the off-core inductor)
*        vcore         core supply from the regulator (0 V in power-down)
*        vtune         fine tuning: the varactors' well (0.2 V to vdd-0.2 V, 10 kohm source)
*        code0..code2  band code, vdd logic; 0 = no bank capacitor (highest frequency)
*        kick          start pulse, vdd logic, one clk32 cycle
*        vdd vss       logic rail (bank gate drive only, no DC path), ground
.subckt devarc_core tankp tankn vcore vtune code0 code1 code2 kick vdd vss

* ---- cross-coupled pairs. L 0.13 um: longer L overruns the tank capacitance (DR-2).
* W sized at ss 85 C for gmn+gmp >= 25 mS (margin (gmn+gmp)Rp/2 >= 2.5 at Rp = 200 ohm)
* at about 1.8 mA quiescent, the replica's start-up current density; 2 um fingers keep the
* gate resistance far below Rp. Wider pairs (288u, 384u, 512u were run) lower gm/Id's
* demand but draw more current at the swing peaks once the core is voltage-limited:
* 512u drew 4.6 mA at typical against 2.3 mA for 192u at the same swing.
* NMOS and PMOS equal: the tank's mid level then sits near vcore/2.
XMN1 tankp tankn vss vss sg13_lv_nmos w=192u l=0.13u ng=96
XMN2 tankn tankp vss vss sg13_lv_nmos w=192u l=0.13u ng=96
XMP1 tankp tankn vcore vcore sg13_lv_pmos w=192u l=0.13u ng=96
XMP2 tankn tankp vcore vcore sg13_lv_pmos w=192u l=0.13u ng=96

* ---- varactor: sg13_hv_svaricap, gates on the tank (DC at vcore/2), well on vtune.
* Sized for >= 104 fF differential swing over the vtune window at ss -40 C, 1.08 V,
* cap wcs (DR-4), which covers one bank step (79 fF at wcs) with 0.5 % overlap.
XVAR1 tankp vtune tankn vss sg13_hv_svaricap w=9.74u l=0.8u Nx=10
XVAR2 tankp vtune tankn vss sg13_hv_svaricap w=9.74u l=0.8u Nx=10

* ---- fixed trim capacitance: sets the band centre (two 1.68 pF MIMs in series, 0.84 pF
* differential). Set so that code 4 at mid vtune sits near 2.44 GHz at typical with
* vcore near 1.0 V (36.1 um MIMs gave 2.358 GHz there). vtune = vdd/2 sits on the
* varactor's high-capacitance side, so code 4 at mid vtune lies low in its code's range
* and the band's lower edge at fast (cap bcs) is the tight one.
XCTP tankp trimm cap_cmim w=33.4u l=33.4u
XCTN trimm tankn cap_cmim w=33.4u l=33.4u
* the series node is a virtual ground for the differential mode; 96 kohm rhigh gives it
* a DC path (a floating node stops the operating point)
XRT trimm vss vss rhigh w=0.5u l=35u

* ---- band bank: binary, 1 / 2 / 4 units of 69 fF differential (two 137 fF MIMs in series)
XB0A tankp tankn code0 bb0 vss devarc_bank_unit
XB1A tankp tankn code1 bb1 vss devarc_bank_unit
XB1B tankp tankn code1 bb1 vss devarc_bank_unit
XB2A tankp tankn code2 bb2 vss devarc_bank_unit
XB2B tankp tankn code2 bb2 vss devarc_bank_unit
XB2C tankp tankn code2 bb2 vss devarc_bank_unit
XB2D tankp tankn code2 bb2 vss devarc_bank_unit

* bank bias, one divider a bit so that no bit's state moves another's: off, the bit's
* switch nodes sit at vcore/2, the tank's own mid level, so that with about 86 % of the
* tank swing coupled through the MIMs they stay inside 0..vcore (never above the lv
* rating); on, an NMOS pulls them to vss for the full vdd gate drive. 2 x 200 kohm rhigh
* (147 squares each): 2.3 uA a bit at 0.9 V, and only while the bit is on; nothing in
* power-down, where vcore is 0.
XRU0 vcore bb0 vss rhigh w=0.5u l=73.5u
XRD0 bb0 vss vss rhigh w=0.5u l=73.5u
XMB0 bb0 code0 vss vss sg13_lv_nmos w=0.5u l=0.13u
XRU1 vcore bb1 vss rhigh w=0.5u l=73.5u
XRD1 bb1 vss vss rhigh w=0.5u l=73.5u
XMB1 bb1 code1 vss vss sg13_lv_nmos w=0.5u l=0.13u
XRU2 vcore bb2 vss rhigh w=0.5u l=73.5u
XRD2 bb2 vss vss rhigh w=0.5u l=73.5u
XMB2 bb2 code2 vss vss sg13_lv_nmos w=0.5u l=0.13u

* ---- start kick: pulls tankp towards vss for one clk32 cycle; 1 kohm rppd limits the
* step to a few hundred mV so that the regulator rides through it (DR-7).
XMK tankp_k kick vss vss sg13_lv_nmos w=2u l=0.13u
XRK tankp tankp_k vss rppd w=1u l=3.6u

.ends devarc_core

* One bank unit: 69 fF differential (9.5 um MIMs: 9.74 um, 72 fF, left 0.46 % between
* codes 6 and 7 at slow, where the large swing flattens the varactor's swing).
* Ron of the 24 um switch (about 12 ohm at Vgs = vdd) times 69 fF gives Q > 40 at 2.4 GHz. The 10 kohm rppd bias resistors hold the switch
* nodes at the bit's bias node (vss when on, vcore/2 when off) with no Q loss to speak of.
.subckt devarc_bank_unit tankp tankn sw bias vss
XCP tankp sp cap_cmim w=9.5u l=9.5u
XCN sn tankn cap_cmim w=9.5u l=9.5u
XMS sp sw sn vss sg13_lv_nmos w=24u l=0.13u ng=12
XRP sp bias vss rppd w=0.5u l=19u
XRN sn bias vss rppd w=0.5u l=19u
.ends devarc_bank_unit
