* devarc_buffer: tank-side output buffer (one instance a tank side).
* in      tank node (DC about vcore/2, 0.25 V peak or more at 2.17-2.5 GHz)
* out     vdd-level clock to the divider input stage; held low while out_en is low
* buf_en  high: inverters powered (raised at the core phase, before out_en)
* out_en  high: output ungated
* The first inverter is AC-coupled and biased at its own trip point by a
* high-ohmic feedback resistor; the second squares the signal up; a NAND with
* out_en and a last inverter gate and drive the load. A PMOS header on the
* first two inverters removes their supply in power-down; the gate stages stay
* on vdd and hold out low, so the output is defined at all times.
.subckt devarc_buffer in out buf_en out_en vdd vss

* enable inverter, always on vdd: minimum size, it only drives the header gate
XMENP en_b buf_en vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XMENN en_b buf_en vss vss sg13_lv_nmos w=0.15u l=0.13u

* header: carries the static current of inv1 and the switching current of inv2
XMHDR vdv en_b vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2

* coupling capacitor: 4.5 x 4.5 um cap_cmim, about 30 fF, so most of the tank
* swing reaches inv1's gate (about 10 fF with Miller) while the series pair
* loads the tank well under 25 fF. PLUS (top plate) on the tank side.
XCC in g1 cap_cmim w=4.5u l=4.5u

* inv1: self-biased amplifier; sized for gain at 2.44 GHz at slow and cold,
* where its trip-point current is about a tenth of typical
XM1P o1 g1 vdv vdd sg13_lv_pmos w=2u l=0.13u
XM1N o1 g1 vss vss sg13_lv_nmos w=1u l=0.13u
* feedback: rhigh about 100 kohm (73 squares), large against Zc(2.44 GHz)*(1+A)
* and still settling the bias in about 1 ns
XRF g1 o1 vss rhigh w=0.5u l=36u

* inv2: squares the amplified sine
XM2P o2 o1 vdv vdd sg13_lv_pmos w=2u l=0.13u
XM2N o2 o1 vss vss sg13_lv_nmos w=1u l=0.13u

* gate: NAND of the clock with out_en (out_en on the lower NMOS so that a
* floating clock input in power-down draws no current)
XM3PA o3 o2 vdd vdd sg13_lv_pmos w=1.5u l=0.13u
XM3PB o3 out_en vdd vdd sg13_lv_pmos w=1.5u l=0.13u
XM3NA o3 o2 n3 vss sg13_lv_nmos w=1.5u l=0.13u
XM3NB n3 out_en vss vss sg13_lv_nmos w=1.5u l=0.13u

* output inverter: drives two sg13g2_inv_2 inputs plus wiring (about 15 fF)
XM4P out o3 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2
XM4N out o3 vss vss sg13_lv_nmos w=1.5u l=0.13u
.ends devarc_buffer
