* devarc_replica: the core's DC operating point in miniature, at the start-up and the running level
.subckt devarc_replica vrs vrr fast vss

* each stack copies a core device pair at rest: diode PMOS from the supply node (the core's
* PMOS sources sit at vcore) over diode NMOS to vss (body at source, as in the core), same
* L and finger width

* start-up stack: 8 um a type (K = 48), fed 44 uA while selected, 2.1 mA in the core. Its
* mismatch sets the spread of the start-up margin: 4 um at 20 uA gave 2.42 to 3.33 over
* 2 x 30 samples at slow (3 under 2.5)
XMPS ms ms vrs vrs sg13_lv_pmos w=8u l=0.13u ng=4
XMNS ms ms vss vss sg13_lv_nmos w=8u l=0.13u ng=4

* running stack: 16 um a type (K = 24), fed 26 uA, 0.62 mA in the resting core, near
* Vthn + |Vthp|. Its mismatch against the wake-up units is the step that the filter holds
* when fast falls (vcore against the replica, mc_osc at slow 85 C): with 4 um its spread was
* 6.0 mV (sd, 213 samples, 30 mV at most), with 16 um 3.6 mV (60 samples)
XMPR mr mr vrr vrr sg13_lv_pmos w=16u l=0.13u ng=8
XMNR mr mr vss vss sg13_lv_nmos w=16u l=0.13u ng=8
* wake-up units: three running stacks more at the same density while fast (78 uA more),
* which charge the reference filter's 6 pF to the running level within REG (within 2 mV
* 170 ns after reg_en at slow, startup); their sources reach vss through a wide hv switch
* (about 6 mV at slow-cold), so the level sits a few mV higher while fast (3.4 mV at slow
* 85 C, mc_osc), floating while fast is low
XMPB mb mb vrr vrr sg13_lv_pmos w=48u l=0.13u ng=24
XMNB mb mb sb  vss sg13_lv_nmos w=48u l=0.13u ng=24
XMSB sb fast vss vss sg13_hv_nmos w=120u l=0.45u ng=12
.ends devarc_replica
