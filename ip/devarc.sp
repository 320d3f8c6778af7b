* devarc: the Devarc macro (upper level, not a cell): LC core, regulator, buffers and ready detector
* The 2 nH tank inductor is off the macro, between tankp and tankn; the sequencer drives the
* s_* inputs. Each sequencer output and code bit reaches the analog blocks through one kit
* cell, so the analog side always sees transistor edges and a defined drive.
.subckt devarc vdda vdd vss ibias vtune code0 code1 code2 tankp tankn outp outn
+ s_reg_en s_fast_en s_run_lvl s_kick s_det_en s_out_en ready_a

* enable drivers
* buf_2 for det_en, which drives both buffers' headers, the detector and the comparator
XDRE reg_en s_reg_en vdd vss sg13g2_buf_1
XDFE fast_en s_fast_en vdd vss sg13g2_buf_1
XDRL run_lvl s_run_lvl vdd vss sg13g2_buf_1
XDKI kick s_kick vdd vss sg13g2_buf_1
XDDE det_en s_det_en vdd vss sg13g2_buf_2
XDOE out_en s_out_en vdd vss sg13g2_buf_1
* code drivers: bit 2 gates four 24 um switches (about 0.1 pF), bit 1 two, bit 0 one
XDC0 c0 code0 vdd vss sg13g2_buf_1
XDC1 c1 code1 vdd vss sg13g2_buf_1
XDC2 c2 code2 vdd vss sg13g2_buf_2

XREG vdda vdd vss ibias reg_en fast_en run_lvl vcore ib_det ib_comp devarc_reg
XC tankp tankn vcore vtune c0 c1 c2 kick vss devarc_core
XBP tankp outp det_en out_en vdd vss devarc_buffer
XBN tankn outn det_en out_en vdd vss devarc_buffer
XPD tankp tankn vpk vrf det_en ib_det vdd vss devarc_peakdet
XCMP vpk vrf ready_a det_en ib_comp vdd vss devarc_comp
XW tankp tankn vcore vtune c0 c1 c2 kick reg_en fast_en run_lvl det_en out_en outp outn
+ vpk vrf ready_a vss devarc_wires
.ends devarc
