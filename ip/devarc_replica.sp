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

* running stack: 4 um a type (K = 96), fed 6.5 uA, 0.62 mA in the resting core, near
* Vthn + |Vthp|
XMPR mr mr vrr vrr sg13_lv_pmos w=4u l=0.13u ng=2
XMNR mr mr vss vss sg13_lv_nmos w=4u l=0.13u ng=2
* wake-up units: twelve more at the same density while fast (78 uA more), which charge the
* reference filter's 6 pF to the running level within REG (within 2 mV 192 ns after reg_en at
* slow, startup); their sources reach vss through a wide hv switch (about 6 mV at slow-cold,
* which leaves the level 0.7 mV lower than with the running stack alone), floating while fast
* is low
XMPB mb mb vrr vrr sg13_lv_pmos w=48u l=0.13u ng=24
XMNB mb mb sb  vss sg13_lv_nmos w=48u l=0.13u ng=24
XMSB sb fast vss vss sg13_hv_nmos w=120u l=0.45u ng=12
.ends devarc_replica
