* devarc_replica: the core's DC operating point in miniature. The regulator
* holds vcore at vrep, so the core's quiescent current is K x i_rep.
* Ports: vrep   replica top, fed by i_rep from devarc_bias (20 uA; 100 uA while fast)
*        fast   vdda-level: high connects the four boost units (wake-up only)
*        vss
* The stack copies the core at rest: the PMOS from vrep (the core's PMOS sources
* sit at vcore) over the NMOS to vss (the core's NMOS sources sit at vss), both
* diode-connected, as the cross-coupled pairs are at DC where the inductor ties
* tankp to tankn. The middle node is the tank's mid level. Same L (0.13 um) and
* finger width (2 um) as the core; W is 1/K of a core pair's total width:
* core 2 x 192 um per type, replica 4 um per type, K = 96, so 20 uA gives
* 1.92 mA in the core.
* NMOS body: at its source, which is vss, exactly as in the core, whose NMOS
* sources sit at vss. Stacking in this order (PMOS on top) copies Vgs, Vds and
* Vbs of both core devices with no body effect and needs no isolated p-well.
* The PMOS n-well sits at its source (vrep), as the core's sits at vcore.
.subckt devarc_replica vrep fast vss

* main unit: always on while i_rep flows
XMP mid mid vrep vrep sg13_lv_pmos w=4u l=0.13u ng=2
XMN mid mid vss  vss  sg13_lv_nmos w=4u l=0.13u ng=2

* boost: four more units in parallel while fast is high, fed with 4 x i_rep, so
* the replica's current density (and so vrep) is nearly unchanged while its drive
* into the reference filter capacitor is five times stronger. Their NMOS sources
* reach vss through a wide hv switch, whose drop and the boost mirror's error lift
* vrep by about 4 mV during wake-up only (1.012 V against 1.008 V, typical). With
* fast low the units float and carry only the switch's leakage.
XMPB midb midb vrep vrep sg13_lv_pmos w=16u l=0.13u ng=8
XMNB midb midb sb   vss  sg13_lv_nmos w=16u l=0.13u ng=8
XMSB sb fast vss vss sg13_hv_nmos w=40u l=0.45u ng=4
.ends devarc_replica
