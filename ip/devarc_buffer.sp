* devarc_buffer: AC-coupled self-biased inverter buffer from one tank node to the divider input, gated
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
