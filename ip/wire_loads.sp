* devarc_wires: estimated wire loads of the Devarc macro's nets, one capacitor a net
* (to vss), for schematic simulation. A block's nets leave this list once the block
* is drawn and its extraction carries them. Plain capacitors: they stand for metal,
* not for a device the kit offers.
* Estimates: tank routes on thick metal from the core to the inductor pins and the
* buffer/detector taps, about 150 um each side at ~0.2 fF/um plus taps: 40 fF a side;
* core supply strap 100 fF; enables and codes across the macro, ~100 um each: 10 fF;
* local signal nets 3-5 fF.
.subckt devarc_wires tankp tankn vcore vtune code0 code1 code2 kick reg_en fast_en
+ det_en out_en outp outn vpk vrf ready_a vss
CWTP tankp vss 40f
CWTN tankn vss 40f
CWVC vcore vss 100f
CWVT vtune vss 20f
CWC0 code0 vss 10f
CWC1 code1 vss 10f
CWC2 code2 vss 10f
CWK kick vss 10f
CWRE reg_en vss 10f
CWFE fast_en vss 10f
CWDE det_en vss 10f
CWOE out_en vss 10f
CWOP outp vss 5f
CWON outn vss 5f
CWPK vpk vss 3f
CWRF vrf vss 3f
CWRA ready_a vss 3f
.ends devarc_wires
