* devarc_peakdet: tank peak detector with a matched no-signal reference branch
.subckt devarc_peakdet tankp tankn vpk vrf det_en ib vdd vss

* enable inverter, minimum size
XMENP en_b det_en vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XMENN en_b det_en vss vss sg13_lv_nmos w=0.15u l=0.13u

* ---- bias: PMOS diode at ib (5 units of 1/0.5 um), switched into a diode by MSW.
* L 0.5 um keeps the gate line small, so that it settles in a few ns from det_en at
* 5 uA (estimate; 1 um made the wake-up slower than the comparator's, a false ready).
XM0 ib pb vdd vdd sg13_lv_pmos w=5u l=0.5u ng=5
XMSW ib en_b pb vdd sg13_lv_pmos w=0.5u l=0.13u
XMPU pb det_en vdd vdd sg13_lv_pmos w=0.3u l=0.13u
* two units: 2 uA into the NMOS diode (two units of 1/0.5 um)
XMP1 nb pb vdd vdd sg13_lv_pmos w=2u l=0.5u ng=2
XMN0 nb nb vss vss sg13_lv_nmos w=2u l=0.5u ng=2
XMND nb en_b vss vss sg13_lv_nmos w=0.3u l=0.13u

* ---- header on the followers' drains: no current while det_en is low, also while the
* regulator already holds the tank at its mid level; 4 um for the followers' charging
* peaks at wake-up
XMH vdf en_b vdd vdd sg13_lv_pmos w=4u l=0.13u

* ---- mid level: 2 x 154 kohm rhigh (113 squares) from the tank nodes, no DC current;
* with CM the 77 kohm source makes a pole of about 4 ns (estimate), far below 2f and
* fast against the kick
XRMP tankp vmid vss rhigh w=0.5u l=52u
XRMN tankn vmid vss rhigh w=0.5u l=52u
XCM vmid vss cap_cmim w=6u l=6u

* ---- signal branch: max of the two tank sides
* followers 2/0.5 um: weak inversion at 1 uA; with the mid-level resistor the detector
* loads each tank node with about 7 fF (bench, small signal at 2.44 GHz)
XMA vdf tankp vs vss sg13_lv_nmos w=2u l=0.5u
XMB vdf tankn vs vss sg13_lv_nmos w=2u l=0.5u
* hold capacitor, about 200 fF: ripple about 2 mV at 2 uA and 2f, decay 10 mV/ns (estimates)
XCH vs vss cap_cmim w=11.5u l=11.5u
* threshold offset: 17.5 kohm rhigh (about 13 squares) at 2 uA, about 35 mV. Set by
* simulation at tt 27 C: vpk = vrf at A = 120 mV, and with the comparator's rising
* hysteresis ready_a rises at A = 130 mV
XRTA vs vpk vss rhigh w=0.5u l=6.1u
* sink 2 uA: two units matched to the NMOS diode
XMSA vpk nb vss vss sg13_lv_nmos w=2u l=0.5u ng=2
* vpk held at vss while det_en is low
XMPD vpk en_b vss vss sg13_lv_nmos w=0.3u l=0.13u

* ---- reference branch: the same followers, offset resistor and sink; vrf taken above the
* resistor. Its capacitor is a quarter of CH: at wake-up both branches charge from vss and
* vrf leads vpk, so the comparator starts on the side of "not ready".
XMR1 vdf vmid vrf vss sg13_lv_nmos w=2u l=0.5u
XMR2 vdf vmid vrf vss sg13_lv_nmos w=2u l=0.5u
XCR vrf vss cap_cmim w=6u l=6u
XRTR vrf vrb vss rhigh w=0.5u l=6.1u
XMSR vrb nb vss vss sg13_lv_nmos w=2u l=0.5u ng=2
XMRD vrf en_b vss vss sg13_lv_nmos w=0.3u l=0.13u
.ends devarc_peakdet
