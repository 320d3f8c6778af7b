margin: start-up margin (gmn+gmp)Rp/2 of the Devarc core at code 7, vtune low, at its regulated start-up point
* The macro as transistors in its CORE state (regulator at the start-up level, wake-up state,
* detector on, output gated), code 7 and vtune 0.2 V: the most tank capacitance and the
* lowest frequency, so the lowest Rp. At the DC operating point that the regulator
* sets, an .ac sweep drives a differential test current into the tank; at the
* frequency f0 where the tank admittance Y = -I/(v(tankp)-v(tankn)) is real, its real
* part is G_loss - g, with g = (gmn+gmp)/2 the pairs' negative conductance
* (the mean of the four devices' gm from the same operating point). Then
* Rp = 1/(Re Y + g), which holds every loss: inductor, capacitors, bank switches,
* varactor wells, the pairs' gds, buffers and detector, and gm_rp = g Rp.
.include $ROOT/ip/wire_loads.sp
.include $ROOT/ip/devarc_reg.sp
.include $ROOT/ip/devarc.sp
.include $ROOT/benches/devarc_fixture.inc
.param code=7 vt=0.2 e_fast=1 e_out=0
ITEST tankp tankn dc 0 ac 1
.control
set num_threads=1
* kit model fix, see doc/failures.md (varactor substrate diode above 52 C)
altermod xdut.xc.xvar1:dsubw tlevc=1
altermod xdut.xc.xvar2:dsubw tlevc=1
op
let vcore_v = v(xdut.vcore)
ac lin 801 1.6g 3.2g
let g = (@n.xdut.xc.xmn1.nsg13_lv_nmos[gm]+@n.xdut.xc.xmn2.nsg13_lv_nmos[gm]+@n.xdut.xc.xmp1.nsg13_lv_pmos[gm]+@n.xdut.xc.xmp2.nsg13_lv_pmos[gm])/2
let y = -1/(v(tankp)-v(tankn))
let yi = imag(y)
let yr = real(y)
meas ac f0 when yi=0 cross=1
meas ac gr find yr at=f0
let rp_ohm = 1/(gr + g/2)
let gm_rp = g*rp_ohm/2
let gsum_ms = g*1000
let f0_ghz = f0/1e9
echo "f0_ghz = $&f0_ghz"
echo "gsum_ms = $&gsum_ms"
echo "rp_ohm = $&rp_ohm"
echo "vcore_v = $&op1.vcore_v"
echo "gm_rp = $&gm_rp"
.endc
