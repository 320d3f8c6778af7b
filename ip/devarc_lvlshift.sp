* devarc_lvlshift: one enable from the vdd domain to the vdda domain, no static current
.subckt devarc_lvlshift in out outb vdd vdda vss

* input complement on vdd (lv, minimum size: it drives one hv gate)
XMIP inb in vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XMIN inb in vss vss sg13_lv_nmos w=0.3u l=0.13u

* pull-downs: hv NMOS, 4u/0.45u. At ss -40 C with a 1.08 V gate they sink about
* 50 uA, several times what the 1u/1u PMOS loads source at Vsg = 1.62 V, so the
* latch flips from the lowest vdd.
XMN1 x  in  vss vss sg13_hv_nmos w=4u l=0.45u
XMN2 xb inb vss vss sg13_hv_nmos w=4u l=0.45u
* cross-coupled loads: long and narrow, kept weak against the pull-downs
XMP1 x  xb vdda vdda sg13_hv_pmos w=1u l=1u
XMP2 xb x  vdda vdda sg13_hv_pmos w=1u l=1u

* output inverters on vdda: restore full edges and isolate the latch from the
* loads (switch gates in devarc_bias, devarc_reffilt, devarc_replica, devarc_ota, devarc_pass)
XMO1P out x vdda vdda sg13_hv_pmos w=2u l=0.45u
XMO1N out x vss  vss  sg13_hv_nmos w=1u l=0.45u
XMO2P outb xb vdda vdda sg13_hv_pmos w=2u l=0.45u
XMO2N outb xb vss  vss  sg13_hv_nmos w=1u l=0.45u
.ends devarc_lvlshift
