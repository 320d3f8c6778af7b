* devarc_buffer: tank-side output buffer of Devarc (one instance a tank side).
* Ports: in      tank node (DC about vcore/2, 0.25 V peak or more, 2.17-2.5 GHz)
*        out     vdd-level clock to the divider's input stage; held low while out_en is low
*        buf_en  vdd logic, high: the amplifying stages are powered (det_en, raised at CORE)
*        out_en  vdd logic, high: output ungated (raised at RUN)
*        vdd vss logic rail, ground
* The tank drives inv1 through a MIM coupling capacitor; a kit-resistor feedback holds
* inv1 at its own trip point. inv2 (two stages, a taper) squares the signal, a NAND
* with out_en gates it and an output inverter drives the divider's input stage.
* A PMOS header powers inv1 and inv2 from buf_en; the NAND and the output inverter
* stay on vdd and hold out low while out_en is low, whatever inv2's output does.
* Sizes from a sweep at tt 27 C and ss -40 C (1.08 V, 0.25 V peak input at 2.5 GHz,
* the weakest case) against the 0.25 mW a side budget at tt; benches/buffer.sp was run
* at typical, slow, fast, slow at 85 C and fast at -40 C: 0.24 mW a side at tt and
* 2.44 GHz, input 6-19 fF, output 98-108 % of vdd peak to peak, 70 nA for two buffers
* powered down at ff 85 C.
.subckt devarc_buffer in out buf_en out_en vdd vss

* enable inverter, always on vdd: minimum size, it only drives the header's gate
XMENP en_b buf_en vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XMENN en_b buf_en vss vss sg13_lv_nmos w=0.15u l=0.13u

* header: carries inv1's trip-point current (the largest part) and inv2's switching
* current; 8 um so that the drop does not starve inv1 at ss -40 C
XMHDR vdv en_b vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2

* coupling capacitor: 6 x 6 um cap_cmim, about 55 fF, large against inv1's gate and
* Miller capacitance so that most of the tank swing reaches g1; the series pair loads
* the tank with 11 fF at tt (small signal, the largest Miller gain). PLUS (top plate)
* on the tank side; the model has no bottom-plate parasitic.
XCC in g1 cap_cmim w=6u l=6u

* inv1: self-biased amplifier, W 1.5/3 um: the gain at 2.5 GHz at ss -40 C, with the
* smallest trip-point current, sets it; its trip-point current is most of the power
XM1P o1 g1 vdv vdd sg13_lv_pmos w=3u l=0.13u
XM1N o1 g1 vss vss sg13_lv_nmos w=1.5u l=0.13u
* feedback: rhigh, 78 squares, about 106 kohm: large against the input's impedance at
* 2.2 GHz; g1 settles within 5 % in 2.5-6 ns from buf_en (bench)
XRF g1 o1 vss rhigh w=0.5u l=36u

* inv2, first part: small, so that inv1's output is loaded lightly
XM2P o2a o1 vdv vdd sg13_lv_pmos w=1u l=0.13u
XM2N o2a o1 vss vss sg13_lv_nmos w=0.5u l=0.13u
* inv2, second part: x2 taper towards the NAND
XM5P o2 o2a vdv vdd sg13_lv_pmos w=2u l=0.13u
XM5N o2 o2a vss vss sg13_lv_nmos w=1u l=0.13u

* gate: NAND of the clock with out_en; out_en on the lower NMOS, so that with out_en
* low no path conducts whatever level o2 takes in power-down
XM3PA o3 o2 vdd vdd sg13_lv_pmos w=1u l=0.13u
XM3PB o3 out_en vdd vdd sg13_lv_pmos w=1u l=0.13u
XM3NA o3 o2 n3 vss sg13_lv_nmos w=2u l=0.13u
XM3NB n3 out_en vss vss sg13_lv_nmos w=2u l=0.13u

* output inverter: drives two sg13g2_inv_2 inputs plus wiring (about 15 fF) rail to
* rail at 2.5 GHz at ss -40 C
XM4P out o3 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2
XM4N out o3 vss vss sg13_lv_nmos w=1.5u l=0.13u
.ends devarc_buffer
