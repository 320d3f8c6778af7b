* devarc_reffilt: reference low-pass of the running level, and the amplifier's reference select
.subckt devarc_reffilt vrr vrs vref fast fast_b lvl lvl_b vdda vss

* low-pass of the running replica, corner about 26 kHz
* rhigh 0.5 x 368 um, about 1 Mohm; cap_cmim 63 x 63 um, about 6.0 pF. The resistor's own
* noise at 1 MHz, sqrt(4kT/R)/(2 pi f C), is 3.4 nV/rtHz (265 kohm rppd gave 6.0, .noise)
XR vrr vfil vss rhigh w=0.5u l=368u
XC vfil vss cap_cmim w=63u l=63u

* bypass while fast: the capacitor follows the running replica from REG on
* hv transmission gate: the NMOS conducts at fast-hot (0.8 V, gate 1.98 V), the PMOS alone at
* slow-cold (1.1 V, gate at 0, only 0.2-0.3 V of overdrive), hence 60u: 30u slowed the
* capacitor's last 100 mV there. Equal widths: their overlap charges cancel when the gate
* opens (60u PMOS against 20u NMOS left the capacitor 6.5 mV above the replica; 60u/60u moves
* it 0.3 mV at slow)
XSN vrr fast   vfil vss  sg13_hv_nmos w=60u l=0.45u ng=6
XSP vrr fast_b vfil vdda sg13_hv_pmos w=60u l=0.45u ng=6

* reference select: the start-up replica while lvl is low, the filtered running level after.
* The running gate's channel is in series with the amplifier's input, after the filter: its
* thermal noise reaches vcore whole, so it is wide (2u gave 12 nV/rtHz at 1 MHz, .noise)
XS1N vrs lvl_b vref vss  sg13_hv_nmos w=2u l=0.45u
XS1P vrs lvl   vref vdda sg13_hv_pmos w=6u l=0.45u
XS2N vfil lvl   vref vss  sg13_hv_nmos w=24u l=0.45u ng=2
XS2P vfil lvl_b vref vdda sg13_hv_pmos w=24u l=0.45u ng=2
.ends devarc_reffilt
