* devarc_wires: estimated wire loads of the Devarc macro's nets, one capacitor a net
* (to vss), for schematic simulation. A block's nets leave this list once the block
* is drawn and its extraction carries them. Plain capacitors: they stand for metal,
* not for a device the kit offers.
* The core is drawn: its own wiring of tankp tankn vcore vtune code0-2 kick comes from its
* extraction. What lies outside the core stays estimated here: the tank routes from the core's
* pins to the inductor pins and the buffer and detector taps, about 100 um a side on thick
* metal at ~0.2 fF/um plus taps: 25 fF a side; vcore from the pass and Cdec to the core: 50 fF.
* Enables across the macro, ~100 um each: 10 fF; local signal nets 3-5 fF.
.subckt devarc_wires tankp tankn vcore vtune code0 code1 code2 kick reg_en fast_en
+ run_lvl det_en out_en outp outn vpk vrf ready_a vss
CWTP tankp vss 25f
CWTN tankn vss 25f
CWVC vcore vss 50f
CWRE reg_en vss 10f
CWFE fast_en vss 10f
CWRL run_lvl vss 10f
CWDE det_en vss 10f
CWOE out_en vss 10f
CWOP outp vss 5f
CWON outn vss 5f
CWPK vpk vss 3f
CWRF vrf vss 3f
CWRA ready_a vss 3f
.ends devarc_wires
